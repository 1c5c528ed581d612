* zupitch char, {{ cell }} at {{ corner }}, {{ label }}
* ----------------------------------------------------------------------------------------------
* char_check.sp: one trial of a latch's or a clock gate's setup, hold or pulse width
* ----------------------------------------------------------------------------------------------

* Models and netlist
{% for line in header %}
{{ line }}
{% endfor %}

* ----------------------------------------------------------------------------------------------
* Latch under test
* ----------------------------------------------------------------------------------------------

* Every edge is a straight ramp whose 20 to 80% time is the grid's slew. The enable and its
* complement cross 50% together, and the cell drives its own output load only.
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

* The output is read before any edge and at the check time, which lies 10% beyond the reference
* delay after the 50% point of the edge that the check follows. Its extremes are taken from
* {{ window_ns }} ns to the end of the run.
{% if reference %}
.meas tran delay trig v({{ reference.trig }}) val={{ half }} {{ reference.trig_edge }}={{ reference.count }} targ v(out) val={{ reference.level }} {{ reference.targ_edge }}=1
{% endif %}
.meas tran out_first find v(out) at={{ watch_ns }}n
.meas tran out_check find v(out) at={{ check_ns }}n
.meas tran out_low   min  v(out) from={{ window_ns }}n to={{ end_ns }}n
.meas tran out_high  max  v(out) from={{ window_ns }}n to={{ end_ns }}n
.meas tran out_end   find v(out) at={{ end_ns }}n

.control
set num_threads=1
run
quit
.endc

.end
