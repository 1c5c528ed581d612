* zupitch calib, {{ corner }} corner, {{ gate }} stack, input {{ k }} of {{ m }} switching
* ----------------------------------------------------------------------------------------------
* calib_stack.sp: NAND and NOR benches for stack resistance
* ----------------------------------------------------------------------------------------------

* Models and conditions
.lib {{ model_library }} {{ section }}
.temp {{ temp_c }}

Vdd   vdd 0 {{ vdd }}

* ----------------------------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------------------------

* Switching input and held inputs
* Every held input turns its series device on. The switching input turns its device on after
* the operating point, so the transient starts with every inner node where the gate leaves it.
{% for position in range(1, m + 1) %}
{% if position == k %}
Vin{{ position }}  in{{ position }} 0 PWL(0 {{ off_level }} {{ rise_at_ns }}n {{ off_level }}
+ {{ edge_end_ns }}n {{ on_level }})
{% else %}
Vin{{ position }}  in{{ position }} 0 {{ on_level }}
{% endif %}
{% endfor %}

* ----------------------------------------------------------------------------------------------
* Gate and load
* ----------------------------------------------------------------------------------------------

{% if network == "nmos" %}
* Series nMOS from the output (position 1) to ground (position {{ m }})
{% for position in range(1, m + 1) %}
{% set drain = "out" if position == 1 else "s" ~ (position - 1) %}
{% set source = "0" if position == m else "s" ~ position %}
XMN{{ position }}  {{ drain }} in{{ position }} {{ source }} 0 sg13_lv_nmos w={{ w_um }}u l={{ l_um }}u ng=1 m=1
{% endfor %}

* Parallel pMOS
{% for position in range(1, m + 1) %}
XMP{{ position }}  out in{{ position }} vdd vdd sg13_lv_pmos w={{ w_um }}u l={{ l_um }}u ng=1 m=1
{% endfor %}
{% else %}
* Series pMOS from the output (position 1) to VDD (position {{ m }})
{% for position in range(1, m + 1) %}
{% set drain = "out" if position == 1 else "s" ~ (position - 1) %}
{% set source = "vdd" if position == m else "s" ~ position %}
XMP{{ position }}  {{ drain }} in{{ position }} {{ source }} vdd sg13_lv_pmos w={{ w_um }}u l={{ l_um }}u ng=1 m=1
{% endfor %}

* Parallel nMOS
{% for position in range(1, m + 1) %}
XMN{{ position }}  out in{{ position }} 0 0 sg13_lv_nmos w={{ w_um }}u l={{ l_um }}u ng=1 m=1
{% endfor %}
{% endif %}

Cload out 0 {{ load_ff }}f

* ----------------------------------------------------------------------------------------------
* Transient delay
* ----------------------------------------------------------------------------------------------

.tran 1p {{ stop_ns }}n 0 {{ max_step_ps }}p

* Output before the edge and delay at the 50% points
.meas tran vout_start find v(out) at={{ rise_at_ns }}n
{% if network == "nmos" %}
.meas tran tphl trig v(in{{ k }}) val={{ half_vdd }} rise=1 targ v(out) val={{ half_vdd }} fall=1
{% else %}
.meas tran tplh trig v(in{{ k }}) val={{ half_vdd }} fall=1 targ v(out) val={{ half_vdd }} rise=1
{% endif %}

.control
set num_threads=1
run
quit
.endc

.end
