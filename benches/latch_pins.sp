* zupitch latch pin capacitance, {{ cell }} at {{ corner }}, input slew {{ slew_ns }} ns
* ----------------------------------------------------------------------------------------------
* latch_pins.sp: charge drawn by each input over each edge
* ----------------------------------------------------------------------------------------------

* Models and netlist
{% for line in header %}
{{ line }}
{% endfor %}

* ----------------------------------------------------------------------------------------------
* One instance per case
* ----------------------------------------------------------------------------------------------

* Every latch starts open and takes its data. The latches of the closed cases close at {{ close_ns }} ns.
* The switching pins move at {{ first_ns }} ns and return at {{ second_ns }} ns on straight ramps whose
* 20 to 80% time is the slew.
{% for case in cases %}

* {{ case.label }}
Vdd{{ case.index }} vdd{{ case.index }} 0 {{ vdd }}
{% for pin, wave in case.waves %}
V{{ case.index }}_{{ pin }} {{ case.index }}_{{ pin }} 0 PWL({{ wave }})
{% endfor %}
X{{ case.index }} {{ case.nodes | join(" ") }} {{ cell }}
{% endfor %}

.tran {{ step_ps }}p {{ stop_ns }}n 0 {{ step_ps }}p

* ----------------------------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------------------------

* Charge from each switching pin's source over each edge, and the output before each return
{% for case in cases %}
{% for pin in case.switching %}
.meas tran q_{{ case.index }}_{{ pin }}_first  integ i(v{{ case.index }}_{{ pin }}) from={{ first_ns }}n to={{ second_ns }}n
.meas tran q_{{ case.index }}_{{ pin }}_second integ i(v{{ case.index }}_{{ pin }}) from={{ second_ns }}n to={{ stop_ns }}n
{% endfor %}
.meas tran out_{{ case.index }}_first  find v({{ case.index }}_out) at={{ first_end_ns }}n
.meas tran out_{{ case.index }}_second find v({{ case.index }}_out) at={{ second_end_ns }}n
{% endfor %}

.control
set num_threads=1
run
quit
.endc

.end
