* zu_lat_x1 stand-in whose output swings only halfway
* ----------------------------------------------------------------------------------------------
* zu_lat_x1_half_swing.spice: bit latch ports, QN follows (VDD - D) / 2
* ----------------------------------------------------------------------------------------------
* QN starts at 0 V while D is high and ends at VDD/2 once D has fallen, between both rails' bands.
.subckt zu_lat_x1 QN D WL WLB VDD VSS
Ehalf QN VSS VDD D 0.5
.ends
