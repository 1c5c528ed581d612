* Two series sg13_lv_nmos discharging 100 fF, tt corner, each gate switching in turn
* ----------------------------------------------------------------------------------------------
* nmos_pair_tt.sp: bare nMOS pair for the stack calibration test
* ----------------------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 25

* Supply and inputs
* The edge rises 0 to 100% in 25 ps, which is 20 ps from 10 to 90%.
Vhi   hi  0 1.2
Vedge edge 0 PWL(0 0 0.2n 0 0.225n 1.2)

* Upper device switching, lower device on
XMA1  outa edge mida 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMA2  mida hi   0    0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
CA    outa 0 100f

* Lower device switching, upper device on
XMB1  outb hi   midb 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB2  midb edge 0    0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
CB    outb 0 100f

* Precharged outputs
* The operating point holds both outputs at 1.2 V, so midb settles where the upper device
* leaves it and mida sits at ground.
.ic v(outa)=1.2 v(outb)=1.2

.tran 1p 12n 0 5p

.meas tran t_upper trig at=0.2125n targ v(outa) val=0.6 fall=1
.meas tran t_lower trig at=0.2125n targ v(outb) val=0.6 fall=1

.control
set num_threads=1
run
quit
.endc

.end
