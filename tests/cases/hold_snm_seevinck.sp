* Seevinck noise margin of {{ cell }} at {{ corner }}, both stored states under both noise signs
* ----------------------------------------------------------------------------------------------
* hold_snm_seevinck.sp: latch with DC noise at both inverter inputs
* ----------------------------------------------------------------------------------------------

* Models and cut-open netlist
{% for line in header %}
{{ line }}
{% endfor %}

* Hold state
Vdd   vdd 0 {{ vdd }}
Vwl   wl  0 0
Vwlb  wlb 0 {{ vdd }}
Vd    d   0 0

* One instance per noise sign and stored state
* A positive noise raises the forward inverter's input and lowers the feedback's, against the
* state with X low.
{% for row in rows %}
X{{ row.name }} qn_{{ row.name }} d wl wlb vdd 0 x_{{ row.name }} {{ cell }} vn={{ row.noise }}
{% endfor %}

* Each instance starts in its state from an operating point with X and QN held, then runs free.
.ic{% for row in rows %} v(x_{{ row.name }})={{ row.x }} v(qn_{{ row.name }})={{ row.qn }}{% endfor %}

.tran 10p {{ stop_ns }}n

{% for row in rows %}
.meas tran end_{{ row.name }} find v(x_{{ row.name }}) at={{ stop_ns }}n
{% endfor %}

.control
set num_threads=1
run
quit
.endc

.end
