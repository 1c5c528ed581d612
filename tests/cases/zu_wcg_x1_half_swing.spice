* zu_wcg_x1 stand-in whose output swings only halfway
* ----------------------------------------------------------------------------------------------
* zu_wcg_x1_half_swing.spice: clock gate ports, GCLK follows CLK / 2
* ----------------------------------------------------------------------------------------------
* GCLK starts at 0 V while CLK is low and ends at VDD/2 once CLK has risen, between both rails' bands.
.subckt zu_wcg_x1 GCLK CLK GATE VDD VSS
Ehalf GCLK VSS CLK VSS 0.5
.ends
