* zu_lat_x1 with WL and WLB swapped on the clocked feedback
* ----------------------------------------------------------------------------------------------
* zu_lat_x1_feedback_swapped.spice: planted fault, feedback on while WL is high
* ----------------------------------------------------------------------------------------------
* The nMOS of the clocked inverter is gated by WL and its pMOS by WLB, so the feedback is off
* while the latch holds.
.subckt zu_lat_x1 QN D WL WLB VDD VSS
XMN_WL X WL D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_WLB X WLB D VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_X QN X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_X QN X VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_WLB X WL n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN_QN n1 QN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_WL X WLB p1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP_QN p1 QN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
