* zu_lat_x1 with WL and WLB swapped on the write gate
* ----------------------------------------------------------------------------------------------
* disturb_lat_pass_swapped.spice: deliberate test bug, write gate on while WL is low
* ----------------------------------------------------------------------------------------------
* The nMOS of the write gate is gated by WLB and its pMOS by WL, so a holding latch follows its
* bitline and every stored value that differs from the bitline's new level flips.
.subckt zu_lat_x1 QN D WL WLB VDD VSS
XMN_WL X WLB D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_WLB X WL D VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_X QN X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_X QN X VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_WLB X WLB n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN_QN n1 QN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_WL X WL p1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP_QN p1 QN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
