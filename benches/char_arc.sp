* zupitch char, {{ cell }} at {{ corner }}, {{ label }}, input slew {{ slew_ns }} ns, load {{ loads[0].pf }} pF
* ----------------------------------------------------------------------------------------------
* char_arc.sp: delay, slew, energy and pin charge of one arc at one point
* ----------------------------------------------------------------------------------------------

* Models and netlist
{% for line in header %}
{{ line }}
{% endfor %}

* Held inputs
{% for pin, level in held %}
Vheld_{{ pin }} held_{{ pin }} 0 {{ level }}
{% endfor %}

* ----------------------------------------------------------------------------------------------
* Cell and load
* ----------------------------------------------------------------------------------------------

* The cell has a supply and an input source of its own, so that their currents can be integrated.
* The input is a straight ramp whose 20 to 80% time is the table's slew.
{% for load in loads %}

* Load {{ load.pf }} pF
Vdd{{ load.index }} vdd{{ load.index }} 0 {{ vdd }}
Vin{{ load.index }} in{{ load.index }} 0 PWL(0 0 {{ rise_start_ns }}n 0 {{ rise_end_ns }}n {{ vdd }} {{ fall_start_ns }}n {{ vdd }} {{ fall_end_ns }}n 0)
X{{ load.index }} {{ load.nodes | join(" ") }} {{ cell }}
C{{ load.index }} y{{ load.index }} 0 {{ load.pf }}p
{% endfor %}

.tran {{ step_ps }}p {{ stop_ns }}n 0 {{ step_ps }}p

* ----------------------------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------------------------

* Delays from 50% to 50%, slews from 20% to 80%, charge from each supply and input over each edge
{% for load in loads %}
.meas tran d_first_{{ load.index }}  trig v(in{{ load.index }}) val={{ half }} rise=1 targ v(y{{ load.index }}) val={{ half }} {{ first }}=1
.meas tran d_second_{{ load.index }} trig v(in{{ load.index }}) val={{ half }} fall=1 targ v(y{{ load.index }}) val={{ half }} {{ second }}=1
.meas tran s_first_{{ load.index }}  trig v(y{{ load.index }}) val={{ first_from }} {{ first }}=1 targ v(y{{ load.index }}) val={{ first_to }} {{ first }}=1
.meas tran s_second_{{ load.index }} trig v(y{{ load.index }}) val={{ second_from }} {{ second }}=1 targ v(y{{ load.index }}) val={{ second_to }} {{ second }}=1
.meas tran q_first_{{ load.index }}  integ i(vdd{{ load.index }}) from={{ rise_start_ns }}n to={{ fall_start_ns }}n
.meas tran q_second_{{ load.index }} integ i(vdd{{ load.index }}) from={{ fall_start_ns }}n to={{ stop_ns }}n
.meas tran i_before_{{ load.index }} find i(vdd{{ load.index }}) at={{ before_ns }}n
.meas tran i_after_{{ load.index }}  find i(vdd{{ load.index }}) at={{ after_ns }}n
.meas tran p_first_{{ load.index }}  integ i(vin{{ load.index }}) from={{ rise_start_ns }}n to={{ fall_start_ns }}n
.meas tran p_second_{{ load.index }} integ i(vin{{ load.index }}) from={{ fall_start_ns }}n to={{ stop_ns }}n
.meas tran v_before_{{ load.index }} find v(y{{ load.index }}) at={{ before_ns }}n
.meas tran v_after_{{ load.index }}  find v(y{{ load.index }}) at={{ after_ns }}n
{% endfor %}

.control
set num_threads=1
run
quit
.endc

.end
