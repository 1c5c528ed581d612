* zu_wcg_x1 stand-in whose output sits at mid-rail
* ----------------------------------------------------------------------------------------------
* zu_wcg_x1_midrail.spice: clock gate ports, GCLK held at VDD/2 by two equal resistors
* ----------------------------------------------------------------------------------------------
* CLK and GATE load nothing, so the output never leaves VDD/2 whatever the inputs do.
.subckt zu_wcg_x1 GCLK CLK GATE VDD VSS
Rup   VDD  GCLK 10k
Rdown GCLK VSS  10k
.ends
