* zupitch calib, {{ corner }} corner, Z = {{ z }} inverter, {{ analysis }} run
* ----------------------------------------------------------------------------------------------
* calib_inv.sp: inverter bench for Rn0, Rp0 and Idsat
* ----------------------------------------------------------------------------------------------

* Models and conditions
.lib {{ model_library }} {{ section }}
.temp {{ temp_c }}

Vdd   vdd 0 {{ vdd }}

{% if analysis == "tran" %}
* ----------------------------------------------------------------------------------------------
* Transient delays
* ----------------------------------------------------------------------------------------------

* Input edges
* The input rises first, so the output falls from the operating point. The falling input edge
* comes after the output has settled at ground.
Vin   in  0   PULSE(0 {{ vdd }} {{ rise_at_ns }}n {{ full_ramp_ps }}p {{ full_ramp_ps }}p {{ width_ns }}n {{ period_ns }}n)

* Inverter and load
XMP   out in  vdd vdd sg13_lv_pmos w={{ w_um }}u l={{ l_um }}u ng=1 m=1
XMN   out in  0   0   sg13_lv_nmos w={{ w_um }}u l={{ l_um }}u ng=1 m=1
Cload out 0   {{ load_ff }}f

.tran 1p {{ stop_ns }}n 0 {{ max_step_ps }}p

* Delays at the 50% points
.meas tran tphl     trig v(in)  val={{ half_vdd }} rise=1 targ v(out) val={{ half_vdd }} fall=1
.meas tran tplh     trig v(in)  val={{ half_vdd }} fall=1 targ v(out) val={{ half_vdd }} rise=1
.meas tran vout_low find v(out) at={{ fall_at_ns }}n
{% else %}
* ----------------------------------------------------------------------------------------------
* Saturation currents
* ----------------------------------------------------------------------------------------------

* nMOS with gate and drain at VDD
Vdn   vdd dn  0
XMN   dn  vdd 0   0   sg13_lv_nmos w={{ w_um }}u l={{ l_um }}u ng=1 m=1

* pMOS with gate and drain at ground
Vdp   dp  0   0
XMP   dp  0   vdd vdd sg13_lv_pmos w={{ w_um }}u l={{ l_um }}u ng=1 m=1

.op
{% endif %}

.control
set num_threads=1
run
{% if analysis != "tran" %}
let idsat_n = i(vdn)
let idsat_p = i(vdp)
print idsat_n
print idsat_p
{% endif %}
quit
.endc

.end
