* zupitch bitline disturb, a row of {{ bits }} {{ cell }} at {{ corner }}, word lines {{ "from ideal sources" if ideal else "held by the driver" }}
* ----------------------------------------------------------------------------------------------
* wbl_disturb.sp: storage node move while the write bitlines switch
* ----------------------------------------------------------------------------------------------

* Models and netlist
{% for line in header %}
{{ line }}
{% endfor %}

Vdd   vdd 0 {{ vdd }}
{% if not ideal %}
Vlow  low 0 0
{% endif %}

* ----------------------------------------------------------------------------------------------
* One row per stored value and bitline direction
* ----------------------------------------------------------------------------------------------

* Every row holds its data with WL low and WLB high. All its bitlines move together from
* {{ edge_start_ns }} ns, rail to rail in {{ full_ramp_ps }} ps, which is {{ ramp_ps }} ps from 10 to 90%.
{% if not ideal %}
* Each word line is an inverter of drive x1 with its input held, then {{ bits }} Metal3 sections of
* one bit pitch ({{ pitch_um }} um, {{ section_ohm }} Ohm and {{ section_ff }} fF), a latch at the end of each.
{% endif %}
{% for row in rows %}

* {{ row.label }}
{% if ideal %}
{% for bit in range(1, bits + 1) %}
V{{ row.index }}_wl{{ bit }}  {{ row.index }}_wl{{ bit }}  0 0
V{{ row.index }}_wlb{{ bit }} {{ row.index }}_wlb{{ bit }} 0 {{ vdd }}
{% endfor %}
{% else %}
XN{{ row.index }}_wl  {{ row.index }}_wl0  vdd low low {{ nmos }} w={{ wn_um }}u l={{ l_um }}u ng=1 m=1
XP{{ row.index }}_wl  {{ row.index }}_wl0  vdd vdd vdd {{ pmos }} w={{ wp_um }}u l={{ l_um }}u ng=1 m=1
XN{{ row.index }}_wlb {{ row.index }}_wlb0 low low low {{ nmos }} w={{ wn_um }}u l={{ l_um }}u ng=1 m=1
XP{{ row.index }}_wlb {{ row.index }}_wlb0 low vdd vdd {{ pmos }} w={{ wp_um }}u l={{ l_um }}u ng=1 m=1
{% for bit in range(1, bits + 1) %}
R{{ row.index }}_wl{{ bit }}  {{ row.index }}_wl{{ bit - 1 }}  {{ row.index }}_wl{{ bit }}  {{ section_ohm }}
C{{ row.index }}_wl{{ bit }}  {{ row.index }}_wl{{ bit }}  0 {{ section_ff }}f
R{{ row.index }}_wlb{{ bit }} {{ row.index }}_wlb{{ bit - 1 }} {{ row.index }}_wlb{{ bit }} {{ section_ohm }}
C{{ row.index }}_wlb{{ bit }} {{ row.index }}_wlb{{ bit }} 0 {{ section_ff }}f
{% endfor %}
{% endif %}
{% for bit in range(1, bits + 1) %}
V{{ row.index }}_d{{ bit }} {{ row.index }}_d{{ bit }} 0 PWL(0 {{ row.start }} {{ edge_start_ns }}n {{ row.start }} {{ edge_end_ns }}n {{ row.end }})
X{{ row.index }}_{{ bit }} {{ row.nodes[bit - 1] | join(" ") }} {{ cell }}
{% endfor %}

* Stored value, held by the operating point and let go at the start
{% for bit in range(1, bits + 1) %}
.ic v(x{{ row.index }}_{{ bit }}.{{ storage }})={{ row.x }} v({{ row.index }}_qn{{ bit }})={{ row.qn }}
{% endfor %}
{% endfor %}

.tran 1p {{ stop_ns }}n 0 {{ max_step_ps }}p

* ----------------------------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------------------------

* Storage node before the edge, its extremes after it, both outputs at the end, and the far end of
* each word line
{% for row in rows %}
{% for bit in range(1, bits + 1) %}
.meas tran held_{{ row.index }}_{{ bit }}  find v(x{{ row.index }}_{{ bit }}.{{ storage }}) at={{ held_ns }}n
.meas tran high_{{ row.index }}_{{ bit }}  max  v(x{{ row.index }}_{{ bit }}.{{ storage }}) from={{ edge_start_ns }}n to={{ stop_ns }}n
.meas tran low_{{ row.index }}_{{ bit }}   min  v(x{{ row.index }}_{{ bit }}.{{ storage }}) from={{ edge_start_ns }}n to={{ stop_ns }}n
.meas tran endx_{{ row.index }}_{{ bit }}  find v(x{{ row.index }}_{{ bit }}.{{ storage }}) at={{ end_ns }}n
.meas tran endqn_{{ row.index }}_{{ bit }} find v({{ row.index }}_qn{{ bit }}) at={{ end_ns }}n
{% endfor %}
.meas tran wlhigh_{{ row.index }}  max v({{ row.index }}_wl{{ bits }}) from={{ edge_start_ns }}n to={{ stop_ns }}n
.meas tran wllow_{{ row.index }}   min v({{ row.index }}_wl{{ bits }}) from={{ edge_start_ns }}n to={{ stop_ns }}n
.meas tran wlbhigh_{{ row.index }} max v({{ row.index }}_wlb{{ bits }}) from={{ edge_start_ns }}n to={{ stop_ns }}n
.meas tran wlblow_{{ row.index }}  min v({{ row.index }}_wlb{{ bits }}) from={{ edge_start_ns }}n to={{ stop_ns }}n
{% endfor %}

.control
set num_threads=1
run
quit
.endc

.end
