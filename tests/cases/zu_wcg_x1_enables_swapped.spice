* zu_wcg_x1 with the latch's enables swapped, made from its recipe patched by tests/faults/wcg_enables_swapped.patch
* ----------------------------------------------------------------------------------------------
* zu_wcg_x1_enables_swapped.spice: deliberate test bug, the latch transparent while CLK is high
* ----------------------------------------------------------------------------------------------
* The pass gate's nMOS takes CLK and its pMOS CLKB, and the clocked feedback's nMOS CLKB and its pMOS
* CLK, so GCLK = !ENN follows GATE while CLK is high. The devices are the stages that `zupitch cell`
* builds from the patched recipe, written by its schematic writer in the order of the first
* placement that it tries: the router of zu_wcg_x1 did not finish, so a routed build may list them
* in another order. The netlist below is the writer's, without its title line.
.subckt zu_wcg_x1 GCLK CLK GATE VDD VSS
XMN_CLK CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_CLK CLKB CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_X ENN X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_X ENN X VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_CLK_2 X CLK GATE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_CLKB X CLKB GATE VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_CLKB X CLKB n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_CLK_2 X CLK p1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_ENN n1 ENN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_ENN p1 ENN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_ENN_2 GCLK ENN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_ENN_2 p2 ENN VDD VDD sg13_lv_pmos w=0.91u l=0.13u ng=1 m=1
XMN_CLKB_2 GCLK CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_CLKB_2 GCLK CLKB p2 VDD sg13_lv_pmos w=0.91u l=0.13u ng=1 m=1
.ends
