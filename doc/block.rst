=====================
zupitch glue block
=====================

1. Overview
===========

The glue block zu_glue holds the write and read periphery of the 16 x 8 latch array. It is built by
OpenROAD-flow-scripts on the platform ihp-sg13g2 from the configuration in block/. The array itself is
not built yet, so its pins are ports of the block, and the block's simulation uses a behavioural model
of it. The block places the library's row cells in their roles, so that the sign-off's routed check
judges them in a placed and routed design.

2. Ports
========

The block's ports are given below. The ports named ARRAY are the pins of the array macro.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - CLK
     - in
     - 1
     - clock, rising edge
   * - WE
     - in
     - 1
     - write enable
   * - WADDR
     - in
     - 4
     - write address
   * - WDATA
     - in
     - 8
     - write data
   * - RADDR
     - in
     - 4
     - read address
   * - RDATA
     - out
     - 8
     - read data
   * - ARRAY_CLK
     - out
     - 1
     - the array's write clock
   * - ARRAY_WE
     - out
     - 16
     - one-hot word select of the write address
   * - ARRAY_WDATA
     - out
     - 8
     - write data held for the array
   * - ARRAY_RWL
     - out
     - 16
     - one-hot read word lines
   * - ARRAY_RDATA
     - in
     - 8
     - read data of the array

3. Operation
============

3.1 Write
---------

WE, WADDR, WDATA and RADDR are registered at each rising edge of CLK. The write address is decoded to
ARRAY_WE, and eight hold latches pass the registered write data to ARRAY_WDATA while CLK is low and
hold it while CLK is high. The write-clock gate catches the registered write enable while CLK is low,
so ARRAY_CLK is high in the high phase after the next edge. In that phase the array's word clock gate
of the selected word is open, and the word's latches take ARRAY_WDATA.

Each hold latch is a zu_lat_x1, the array's bit latch, which is transparent while WL is high and gives
QN = !D. Its D input takes the complement of the registered write data bit, so QN drives ARRAY_WDATA
with the data itself, which is what the array's write bitlines carry. In the RTL one pair of kit cells
drives WL and WLB of all eight latches. An sg13g2_inv_1 gives WL = !CLK and an sg13g2_buf_1 gives
WLB = CLK, both from CLK, so WL and WLB cross near the same time. WLB taken from WL through an inverter
would lag by a whole stage, and the pMOS of each pass gate would then pass the next data after WL has
fallen. The two kit cells stand in for zu_wld_x1 until it is built. Until the macro is placed, the
latches are enabled by CLK alone.

The flow treats WL and WLB as clock nets. Placement removes the buffer, because it only repeats CLK,
and the clock tree then drives WLB from its leaves. The flow gives each latch an inverter of its
own on WL. WLB therefore rises one inverter delay before WL falls, which is the safe order for the hold
of D, while the SDC's hold uncertainty on WL covers a WLB that would rise late.

The write data is registered on the same edge as the write address and enable. The hold latches
therefore pass the data of the write that the array takes after the next edge, and a word written at
one edge is never given the data of the following cycle.

The hold latches open again when CLK falls, and the next write's data reaches ARRAY_WDATA one inverter
and one latch delay later. The selected word's latches close only when its word clock falls, after the
write-clock gate, the CLK driver, the array's word clock gate and its word-line driver. Whether the word
keeps its data is therefore a hold check of WDATA against the array's CLK. The block's SDC does not
state it, and it is judged once the macro's Liberty is in the block.

3.2 Read
--------

The registered read address is decoded to ARRAY_RWL, and the array's read tree returns the selected
word on ARRAY_RDATA in the same cycle. A read of the word that was written at the edge before has its
new data, because the array takes that word in the first half of the cycle.

A read of the word that is written at the same edge is served by the read-bypass mux. Its select is the
registered write enable with the registered write and read addresses equal, and it passes the
registered write data to RDATA in place of ARRAY_RDATA. Each of the eight mux bits is one zu_rmux_x1
whose output is inverted to RDATA.

4. Cells
========

Every library row cell that exists is placed in its role. Kit cells stand in for the roles whose
library cells are not built yet, and each stand-in is written once, in block/rtl/roles.v, and listed on
signoff/pending. The roles are given below.

.. list-table::
   :header-rows: 1

   * - Role
     - Cell in this block
     - Library cell of the role
   * - Read-bypass mux, 8 bits
     - zu_rmux_x1
     - zu_rmux_x1
   * - Tap and row end of every row
     - zu_end
     - zu_end
   * - Write-data hold latches, 8
     - zu_lat_x1
     - zu_lat_x1
   * - WL and WLB of the hold latches
     - sg13g2_inv_1 and sg13g2_buf_1
     - zu_wld_x1 (release step 5)
   * - Complement of the bypass select
     - zu_inv_x1
     - zu_inv_x1
   * - Write-clock gate
     - sg13g2_lgcp_1
     - zu_wcg_x1 (not drawn yet)
   * - Predecoders of both address decoders, 8 each
     - sg13g2_nand2_1
     - zu_nand2_x1 (release step 5)
   * - Word stages of both address decoders, 16 each
     - sg13g2_nor2_1
     - zu_nor2_x1 (release step 5)
   * - Drivers of ARRAY_CLK and of the bypass select
     - the flow's own buffers
     - zu_wld_x2 and zu_wld_x1 (release step 5)

The mux, the hold latches, the inverter of the bypass select and the stand-ins are instantiated in the
RTL, so synthesis keeps them. The
kit's sg13g2_a22oi_1 is on the block's list of cells not to use, so neither ABC nor the resizer puts the
kit's AOI22 in place of zu_rmux_x1.

5. Flow
=======

The configuration is block/config.mk with the SDC block/zu_glue.sdc. ``make block`` runs the flow from
RTL to its final GDS in build/block and copies 6_final.odb, 6_final.gds and 6_final.v there. The flow's
own ``make lvs`` fails as installed and is not run. DRC and LVS of the block are the sign-off's routed
check. The settings that differ from the platform's are given below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Clock period
     - 5.0 ns, with input and output delays of 20% of the period
   * - Hold uncertainty
     - 64 ps on the WL pins of the hold latches, for a late WLB
   * - Utilisation of the floorplan
     - 40% of the synthesised netlist, core margin 4 um
   * - Placement density
     - 0.60
   * - Tap script
     - block/tapcell.tcl, zu_end as tap and as row end
   * - Supply grid
     - block/pdn.tcl, Metal1 followpin rails and TopMetal1 straps 2.20 um wide at a 30.24 um pitch
   * - Fill cells
     - sg13g2_fill_1 and sg13g2_fill_2
   * - Cells not to use
     - the platform's list and sg13g2_a22oi_1
   * - Library cells
     - LEF and GDS from build/cells, Liberty lib/zupitch_tt.lib as an additional typical library

The tap script cuts the rows and places zu_end at both ends of every row and in a checkerboard at half
the tap spacing S = 2·LU_a − w(zu_end) − 2·0.48 um, which is 38.08 um for LU.a = 20 um and the 0.96 um
zu_end. The checkerboard puts the taps of a row two distances apart, so no gap between two zu_end of a
row exceeds S. ``python -m zupitch.template tap-spacing`` gives S from the kit's rule file.

The platform's own grid draws a TopMetal ring in the core margin, and its via stacks there met a Metal3
pin of the block in the first run, which left one spacing violation after detailed routing. A block
inside a larger chip takes its supply from straps, so the block's grid has no ring.

The decap cells are left out of the fill, because the flow's CDL writer drops sg13g2_decap_4 and
sg13g2_decap_8 although they hold devices, which would fail LVS.

6. Results
==========

6.1 Sign-off
------------

The sign-off's routed check in the CI run on a clean clone of commit d900f22, on the block of ``make
block`` with zu_lat_x1 as the hold latches and zu_inv_x1 as the inverter of the bypass select, found no
DRC violation in the kit's KLayout deck, matched 1420 devices in LVS, and found zu_rmux_x1, zu_lat_x1,
zu_inv_x1 and zu_end used as now drawn. The sign-off does not judge the block's timing, antennas or
density. The flow's timing report of the same run gives a worst setup slack of 1.06 ns and a worst
hold slack of 0.19 ns at the 5.0 ns period on the typical corner, with the 64 ps of hold uncertainty on
the WL pins of the hold latches. The flow's antenna check found no violation. Metal density and fill
are not checked.

Synthesis takes zu_inv_x1 for 24 further inverters of the glue besides the one instantiated for the
bypass select, as the library offers it beside the kit's inverters, and 11 sg13g2_inv_1 and one
sg13g2_inv_2 remain in the same run. The block then held 809 instances, detailed routing ended with no
violation after four iterations, and the utilisation was 60.2%.

6.2 Simulation
--------------

``python -m zupitch.blocksim`` runs the glue against a behavioural array and a reference memory in
Icarus, with the zero-delay models of the library's cells and of the kit's cells. The bench first writes
every word, then writes address 3 with A5 and address 4 with 5A on the next edge and reads both back, and
then runs random writes and reads with new write data in every cycle, 4,000 cycles from seed 20261220.
RDATA is compared with the reference 4.5 ns after each edge.

The RTL and the routed netlist of section 6.1 each made 2,006 writes and a read in every cycle, with no
mismatch. The fault wdata_register_dropped removes the
write-data register, and the RTL run then mismatches on every read.

The array model takes WE and WDATA 1 ps late, which stands for the hold time of the real array. The hold
latches close as WL falls, one inverter after the rising edge of CLK that also updates the registers,
and a zero-delay run must still close them before the new data reaches D. In the RTL the registers are
updated only after every gate of the edge has settled, by the scheduling rules of Verilog, so the
latches close first. In a netlist the registers are the kit's flip-flops, whose outputs change in the
same time step as the clock tree, and the order would depend on the buffers that the clock tree puts in
front of the registers and of WL. The bench therefore reads a copy of the kit's models in which the
outputs of every flip-flop switch 10 ps late, the finest step of the kit's timescale, as is customary in
zero-delay gate-level runs. A test netlist whose WL lies six buffers deeper in the clock tree than the
registers passes with this copy and mismatches with the kit's models as they are. The zero-delay model
of zu_lat_x1 follows WL alone, so the run does not see the skew of WLB, which the skewed hold of the
zu_lat_x1 datasheet, section 5, covers. Hold is judged by the flow's timing analysis, and this run
judges the logic.

6.3 Routing, area and cells
---------------------------

The figures below come from ``make block`` and ``make block-control`` on 8 cores on commit 5bcc76d, with
zu_lat_x1 as the hold latches in both, read by ``make block-report``. The control run is the same block with the kit's
sg13g2_a22oi_1 as the bypass mux, and zu_rmux_x1 is left out of its synthesis. Both runs routed to no
violation in four iterations, and the block's wire is 3% shorter than the control's. Both runs predate
zu_inv_x1, and section 6.1 gives the block's figures with it.

The floorplan is sized for 40% of the synthesised netlist. The tie cells and the zu_end of the tap script
are added after it, and the buffers of placement and of the clock tree after that, which gives the
final utilisation in the table below.

.. include:: block_report.rst
