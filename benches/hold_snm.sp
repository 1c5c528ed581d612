* zupitch hold static noise margin, {{ cell }} at {{ corner }}, WL low
* ----------------------------------------------------------------------------------------------
* hold_snm.sp: forward and feedback curves of a holding latch
* ----------------------------------------------------------------------------------------------

* Models and netlist
{% for line in header %}
{{ line }}
{% endfor %}

* Hold state
* WL low and WLB high turn the write gate off and the clocked feedback on. D rests at VSS.
Vdd   vdd 0 {{ vdd }}
Vwl   wl  0 0
Vwlb  wlb 0 {{ vdd }}
Vd    d   0 0

* Forcing sources
* Each node is forced through a resistor that the control block switches between {{ short_ohm }} and
* {{ open_ohm }} Ohm. Both curves so come from the one instance in one run and share the mismatch
* of a sample, which two instances or two runs would not.
Vforce_x   force_x  0 0
Vforce_qn  force_qn 0 0
Rforce_x   force_x  x  {{ open_ohm }}
Rforce_qn  force_qn qn {{ open_ohm }}

Xdut {{ nodes | join(" ") }} {{ cell }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Forward curve, X forced
alter rforce_x = {{ short_ohm }}
dc vforce_x {{ start }} {{ stop }} {{ step }}
wrdata {{ forward }} v(x) v(qn)

* Feedback curve, QN forced
alter rforce_x = {{ open_ohm }}
alter rforce_qn = {{ short_ohm }}
dc vforce_qn {{ start }} {{ stop }} {{ step }}
wrdata {{ feedback }} v(qn) v(x)
quit
.endc

.end
