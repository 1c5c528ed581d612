* zupitch clock gate glitch, {{ cell }} at {{ corner }}, GATE {{ edges }} around the falling edge of CLK
* ----------------------------------------------------------------------------------------------
* glitch.sp: rise of GCLK while GATE switches near the falling edge of CLK
* ----------------------------------------------------------------------------------------------

* Models and netlist
{% for line in header %}
{{ line }}
{% endfor %}

Vdd   vdd 0 {{ vdd }}

* ----------------------------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------------------------

* CLK of the block's {{ period_ns }} ns period starts low, so that the latch is open at the operating
* point, rises at {{ rise_ns }} ns to close it, falls at {{ fall_ns }} ns and rises again at {{ next_ns }} ns.
* CLK and GATE edges take {{ slew_ps }} ps from 20 to 80% ({{ ramp_ps }} ps rail to rail) and each GCLK
* carries {{ load_ff }} fF, the least slew and the least load of the characterisation grid, as they
* make the fastest and so the worst glitch.
Vclk  clk 0 PWL(0 0 {{ rise_ns }}n 0 {{ rise_end_ns }}n {{ vdd }} {{ fall_ns }}n {{ vdd }} {{ fall_end_ns }}n 0 {{ next_ns }}n 0 {{ next_end_ns }}n {{ vdd }})

* ----------------------------------------------------------------------------------------------
* One clock gate per GATE edge and offset
* ----------------------------------------------------------------------------------------------

* GATE holds its first level through the rising edge of CLK, so a rising GATE follows a cycle in
* which GCLK stayed low and a falling GATE follows an enabled cycle. Its edge starts at the offset
* from the start of the falling edge of CLK, so that the 50% points lie the offset apart.
{% for case in cases %}

* {{ case.label }}
V{{ case.index }}_gate {{ case.index }}_gate 0 PWL(0 {{ case.start }} {{ case.edge_ns }}n {{ case.start }} {{ case.edge_end_ns }}n {{ case.end }})
X{{ case.index }} {{ case.nodes | join(" ") }} {{ cell }}
C{{ case.index }} {{ case.index }}_gclk 0 {{ load_ff }}f
{% endfor %}

* ----------------------------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------------------------

* The time step is held at {{ max_step_ps }} ps at most, and the waveforms are written on an even grid of
* {{ step_ps }} ps from 0 to {{ stop_ns }} ns, {{ points }} points.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step_ps }}p {{ stop_ns }}n 0 {{ max_step_ps }}p
linearize {% for case in cases %}v({{ case.index }}_gclk){{ " " if not loop.last }}{% endfor %}

wrdata {{ data }} {% for case in cases %}v({{ case.index }}_gclk){{ " " if not loop.last }}{% endfor %}

quit
.endc

.end
