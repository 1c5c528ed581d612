* zu_lat_x1 supply current after a write and a long hold, tt corner, four held states
* ----------------------------------------------------------------------------------------------
* latch_hold_tt.sp: static current of the bit latch by transient, without a set operating point
* ----------------------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 25
.include zu_lat_x1.spice

* Each latch is written through its own open gate until 1 ns, then held closed while D moves to
* its level at 2 ns. The nodes between the clocked devices settle by leakage over microseconds,
* so the current is read after 90 us.
Vdd0  vdd0 0 1.2
Vwl0  wl0  0 PWL(0 1.2 1n 1.2 1.1n 0)
Vwlb0 wlb0 0 PWL(0 0 1n 0 1.1n 1.2)
Vd0   d0   0 0
X0    qn0 d0 wl0 wlb0 vdd0 0 zu_lat_x1

Vdd1  vdd1 0 1.2
Vwl1  wl1  0 PWL(0 1.2 1n 1.2 1.1n 0)
Vwlb1 wlb1 0 PWL(0 0 1n 0 1.1n 1.2)
Vd1   d1   0 PWL(0 0 2n 0 2.1n 1.2)
X1    qn1 d1 wl1 wlb1 vdd1 0 zu_lat_x1

Vdd2  vdd2 0 1.2
Vwl2  wl2  0 PWL(0 1.2 1n 1.2 1.1n 0)
Vwlb2 wlb2 0 PWL(0 0 1n 0 1.1n 1.2)
Vd2   d2   0 PWL(0 1.2 2n 1.2 2.1n 0)
X2    qn2 d2 wl2 wlb2 vdd2 0 zu_lat_x1

Vdd3  vdd3 0 1.2
Vwl3  wl3  0 PWL(0 1.2 1n 1.2 1.1n 0)
Vwlb3 wlb3 0 PWL(0 0 1n 0 1.1n 1.2)
Vd3   d3   0 1.2
X3    qn3 d3 wl3 wlb3 vdd3 0 zu_lat_x1

* Gear integration, because the trapezoidal rule rings in the supply current at long steps
.options method=gear
.tran 10p 100u 0 1u

.meas tran supply_0 avg i(vdd0) from=90u to=100u
.meas tran supply_1 avg i(vdd1) from=90u to=100u
.meas tran supply_2 avg i(vdd2) from=90u to=100u
.meas tran supply_3 avg i(vdd3) from=90u to=100u
.meas tran storage_0 find v(x0.x) at=99u
.meas tran storage_1 find v(x1.x) at=99u
.meas tran storage_2 find v(x2.x) at=99u
.meas tran storage_3 find v(x3.x) at=99u

.control
set num_threads=1
run
quit
.endc

.end
