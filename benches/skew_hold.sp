* zupitch skew hold, {{ cell }} at {{ corner }}, D {{ sense }} {{ delay_ps }} ps after WL falls, WLB {{ skew_ps }} ps late
* ----------------------------------------------------------------------------------------------
* skew_hold.sp: D moving after the closing edge of WL, with WLB rising late
* ----------------------------------------------------------------------------------------------

* Models and netlist
{% for line in header %}
{{ line }}
{% endfor %}

Vdd   vdd 0 {{ vdd }}

* ----------------------------------------------------------------------------------------------
* Latch under test
* ----------------------------------------------------------------------------------------------

* The latch is transparent from the start with the old value on D. WL falls through 50% of VDD
* at {{ close_ps }} ps, and WLB rises through 50% {{ skew_ps }} ps later. D passes 50% on its
* way to the new value {{ delay_ps }} ps after the fall of WL. Every edge is a straight ramp
* of {{ edge_ps }} ps from rail to rail, and D comes from an ideal source at the pin.
Vwl  wl  0 PWL({{ wl_wave }})
Vwlb wlb 0 PWL({{ wlb_wave }})
Vd   d   0 PWL({{ d_wave }})
Xdut {{ dut_nodes | join(" ") }} {{ cell }}

.tran 1p {{ stop_ps }}p 0 {{ max_step_ps }}p

* ----------------------------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------------------------

* The hold is met when QN never moves more than {{ band_pct }}% of VDD from its old rail and ends
* there. QN is watched from {{ watch_ps }} ps, before D can move, to the end of the run. A QN
* that ends within that band of its new rail fails, and one that ends between the bands is
* undecided. The hold is the least delay of D at which the hold is met.
.meas tran qn_first find v(qn) at={{ watch_ps }}p
.meas tran qn_low   min v(qn) from={{ watch_ps }}p to={{ end_ps }}p
.meas tran qn_high  max v(qn) from={{ watch_ps }}p to={{ end_ps }}p
.meas tran qn_end   find v(qn) at={{ end_ps }}p

.control
set num_threads=1
run
quit
.endc

.end
