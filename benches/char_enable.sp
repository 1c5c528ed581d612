* zupitch char, {{ cell }} at {{ corner }}, enable to output, enable slew {{ slew_ns }} ns, load {{ load_pf }} pF
* ----------------------------------------------------------------------------------------------
* char_enable.sp: delay, slew and energy of a latch's opening edge
* ----------------------------------------------------------------------------------------------

* Models and netlist
{% for line in header %}
{{ line }}
{% endfor %}

* ----------------------------------------------------------------------------------------------
* Latch under test
* ----------------------------------------------------------------------------------------------

* The latch opens twice, each time onto a data level that it does not hold, so the output falls
* once and rises once. The data moves only while the latch is closed, and the enable and its
* complement cross 50% together.
Vdd  vdd 0 {{ vdd }}
Vd   d   0 PWL({{ data_wave }})
Ven  en  0 PWL({{ enable_wave }})
{% if complement_wave %}
Venb enb 0 PWL({{ complement_wave }})
{% endif %}
Xdut {{ nodes | join(" ") }} {{ cell }}
Cout out 0 {{ load_pf }}p

.tran {{ step_ps }}p {{ stop_ns }}n 0 {{ step_ps }}p

* ----------------------------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------------------------

* Delays from the enable's 50% rise to the output's 50%, slews from 20% to 80%, and the supply's
* charge over each opening until the enable starts to fall
.meas tran d_first  trig v(en) val={{ half }} rise=1 targ v(out) val={{ half }} {{ first }}=1
.meas tran d_second trig v(en) val={{ half }} rise=2 targ v(out) val={{ half }} {{ second }}=1
.meas tran s_first  trig v(out) val={{ first_from }} {{ first }}=1 targ v(out) val={{ first_to }} {{ first }}=1
.meas tran s_second trig v(out) val={{ second_from }} {{ second }}=1 targ v(out) val={{ second_to }} {{ second }}=1
.meas tran q_first  integ i(vdd) from={{ first_start_ns }}n to={{ first_stop_ns }}n
.meas tran q_second integ i(vdd) from={{ second_start_ns }}n to={{ stop_ns }}n
.meas tran i_before find i(vdd) at={{ before_ns }}n
.meas tran i_after  find i(vdd) at={{ after_ns }}n
.meas tran v_before find v(out) at={{ before_ns }}n
.meas tran v_after  find v(out) at={{ after_ns }}n

.control
set num_threads=1
run
quit
.endc

.end
