* zu_lat_x1 stand-in whose output sits at mid-rail
* ----------------------------------------------------------------------------------------------
* zu_lat_x1_midrail.spice: bit latch ports, QN held at VDD/2 by two equal resistors
* ----------------------------------------------------------------------------------------------
* D, WL and WLB load nothing, so the output never leaves VDD/2 whatever the inputs do.
.subckt zu_lat_x1 QN D WL WLB VDD VSS
Rup   VDD QN  10k
Rdown QN  VSS 10k
.ends
