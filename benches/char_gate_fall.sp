* zupitch char, {{ cell }} at {{ corner }}, clock fall with the enable low, slew {{ slew_ns }} ns, load {{ load_pf }} pF
* ----------------------------------------------------------------------------------------------
* char_gate_fall.sp: delay, slew and energy of a clock gate's output fall with the enable low
* ----------------------------------------------------------------------------------------------

* Models and netlist
{% for line in header %}
{{ line }}
{% endfor %}

* ----------------------------------------------------------------------------------------------
* Clock gate under test
* ----------------------------------------------------------------------------------------------

* The clock rises while the enable is high, so the output rises with it. The enable falls while
* the clock is high and the latch holds, and the clock then falls. The enable's edge takes the
* least slew, and the clock's edges are straight ramps whose 20 to 80% time is the table's slew.
Vdd   vdd  0 {{ vdd }}
Vclk  clk  0 PWL({{ clock_wave }})
Vgate gate 0 PWL({{ enable_wave }})
Xdut {{ nodes | join(" ") }} {{ cell }}
Cout out 0 {{ load_pf }}p

.tran {{ step_ps }}p {{ stop_ns }}n 0 {{ step_ps }}p

* ----------------------------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------------------------

* Delay from the clock's 50% fall to the output's 50%, slew from 80% to 20%, and the supply's
* charge from the start of the clock's fall to the end of the run
.meas tran d_fall   trig v(clk) val={{ half }} fall=1 targ v(out) val={{ half }} fall=1
.meas tran s_fall   trig v(out) val={{ fall_from }} fall=1 targ v(out) val={{ fall_to }} fall=1
.meas tran q_fall   integ i(vdd) from={{ fall_start_ns }}n to={{ stop_ns }}n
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
