* zu_end supply current between its rails
* ----------------------------------------------------------------------------------------------
* zu_end_supply.sp: static current of the tap slice from VDD to VSS
* ----------------------------------------------------------------------------------------------

* The tap slice holds no device, so any current here is a short or a leak drawn into it
Vdd   vdd 0 {vdd}
Xtap  vdd 0 zu_end

.op

.control
run
let supply_na = -i(vdd) * 1e9
print supply_na
quit
.endc

.end
