* zupitch worst path, {{ cell }} at {{ corner }}, every sensitising input state
* ----------------------------------------------------------------------------------------------
* worst_path.sp: pull-down and pull-up path resistance of one gate
* ----------------------------------------------------------------------------------------------

* Models and netlist
{% for line in header %}
{{ line }}
{% endfor %}

Vdd   vdd 0 {{ vdd }}

* ----------------------------------------------------------------------------------------------
* One instance per input state
* ----------------------------------------------------------------------------------------------

* The switching input rises first and falls after the output has settled. Held inputs sit at a
* rail for the whole run.
{% for case in cases %}

* {{ case.label }}
{% for pin, level in case.held %}
V{{ case.index }}_{{ pin }} {{ case.index }}_{{ pin }} 0 {{ level }}
{% endfor %}
V{{ case.index }}_in {{ case.index }}_in 0 PULSE(0 {{ vdd }} {{ rise_at_ns }}n {{ full_ramp_ps }}p {{ full_ramp_ps }}p {{ width_ns }}n {{ period_ns }}n)
X{{ case.index }} {{ case.nodes | join(" ") }} {{ cell }}
C{{ case.index }} {{ case.index }}_y 0 {{ load_ff }}f
{% endfor %}

.tran 1p {{ stop_ns }}n 0 {{ max_step_ps }}p

* ----------------------------------------------------------------------------------------------
* Delays at the 50% points
* ----------------------------------------------------------------------------------------------

{% for case in cases %}
.meas tran first_{{ case.index }}  trig v({{ case.index }}_in) val={{ half_vdd }} rise=1 targ v({{ case.index }}_y) val={{ half_vdd }} {{ case.first }}=1
.meas tran second_{{ case.index }} trig v({{ case.index }}_in) val={{ half_vdd }} fall=1 targ v({{ case.index }}_y) val={{ half_vdd }} {{ case.second }}=1
.meas tran before_{{ case.index }} find v({{ case.index }}_y) at={{ before_ns }}n
.meas tran after_{{ case.index }}  find v({{ case.index }}_y) at={{ after_ns }}n
{% endfor %}

.control
set num_threads=1
run
quit
.endc

.end
