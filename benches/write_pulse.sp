* zupitch write pulse, {{ cell }} at {{ corner }}, writing {{ new }} over {{ old }}, WL pulse {{ width_ps }} ps
* ----------------------------------------------------------------------------------------------
* write_pulse.sp: one write into a bit latch at the far end of a 16-word write bitline
* ----------------------------------------------------------------------------------------------

* Models and netlists
{% for line in header %}
{{ line }}
{% endfor %}

Vdd   vdd 0 {{ vdd }}

* ----------------------------------------------------------------------------------------------
* Bitline driver
* ----------------------------------------------------------------------------------------------

* A zu_lat_x1 held transparent drives the bitline from QN, and its D carries the complement of
* the bitline data. The data changes at {{ data_at_ps }} ps, and the bitline has settled
* before the pulse starts.
Vdata data 0 PWL({{ data_wave }})
Xdriver {{ driver_nodes | join(" ") }} zu_lat_x1

* ----------------------------------------------------------------------------------------------
* Write bitline
* ----------------------------------------------------------------------------------------------

* The bitline is Metal2 across {{ rows | length }} rows of {{ row_um }} um, with one pi section per
* row. R and C per um are the Metal2 values of $FLOW_HOME/platforms/ihp-sg13g2/setRC.tcl,
* set_layer_rc -resistance 2.53519E-03 (kOhm/um) and -capacitance 1.69121E-04 (pF/um), the values
* that the flow's own parasitics estimate uses for routed Metal2.
.param r_per_um = 2.53519
.param c_per_um = 0.169121f
.param r_row    = {r_per_um * {{ row_um }}}
.param c_half   = {c_per_um * {{ row_um }} / 2}
{% for row in rows %}
Rwbl{{ row.index }} wbl{{ row.index - 1 }} wbl{{ row.index }} {r_row}
Cwbl{{ row.index }}n wbl{{ row.index - 1 }} 0 {c_half}
Cwbl{{ row.index }}f wbl{{ row.index }} 0 {c_half}
{% endfor %}

* The latches of the other rows hold, with WL low, and load the bitline with their D
{% for row in rows if row.holding %}
Xhold{{ row.index }} {{ row.nodes | join(" ") }} zu_lat_x1
{% endfor %}

* ----------------------------------------------------------------------------------------------
* Latch under test
* ----------------------------------------------------------------------------------------------

* The latch under test sits on row {{ rows | length }}, at the far end from the driver. A first
* pulse of {{ init_width_ps }} ps writes the old value. The pulse under test is
* {{ width_ps }} ps wide at 50% of VDD. Every edge is a straight ramp of {{ edge_ps }} ps from
* rail to rail, and a pulse narrower than one edge turns at its middle below VDD.
Vwl wl 0 PWL({{ wl_wave }})
{% if wlb_wave %}

* WLB is the complement of WL, with the same edges
Vwlb wlb 0 PWL({{ wlb_wave }})
{% else %}

* {{ cell }} takes WL on its {{ enable }} pin and has no complement enable
{% endif %}
Xdut {{ dut_nodes | join(" ") }} {{ cell }}

.tran 1p {{ stop_ps }}p 0 {{ max_step_ps }}p

* ----------------------------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------------------------

* The write passes when every probe lies within {{ band_pct }}% of VDD of its new rail from
* {{ settle_ps }} ps after the 50% fall of WL to the end of the run. It fails when every probe
* stays within that band of its old rail. Any other end is undecided. The bitline and the old
* value are read where the pulse starts to rise.
.meas tran wbl_start find v(wbl{{ rows | length }}) at={{ start_ps }}p
{% for probe in probes %}
.meas tran {{ probe.name }}_old  find v({{ probe.node }}) at={{ start_ps }}p
.meas tran {{ probe.name }}_low  min v({{ probe.node }}) from={{ settled_ps }}p to={{ end_ps }}p
.meas tran {{ probe.name }}_high max v({{ probe.node }}) from={{ settled_ps }}p to={{ end_ps }}p
{% endfor %}

.control
set num_threads=1
run
quit
.endc

.end
