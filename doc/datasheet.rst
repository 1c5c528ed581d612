======================
zupitch cell datasheet
======================

1. Overview
===========

The library holds row cells on the kit's CoreSite, 3.78 um tall and a whole number of 0.48 um sites
wide. Every gate is sized for a set worst-case path resistance R*, from the calibration of
tech/calib/CORNER.toml. This release holds one gate, zu_rmux_x1, and the tap and end slice zu_end.

2. Slice template
=================

Every gate slice is drawn by klayout/zu_slice.rb from the stick that ``zupitch cell`` writes. The
template places the pull-down strip above the ground rail, the pull-up strip below the supply rail and
one row of gate pads between them, centred on a Metal1 track. Signal nets that join several diffusion
regions run on Metal2 over the strips, and one Metal2 link joins the output of both strips. A device
wider than its strip is folded into equal fingers, which are drawn side by side and share one pad.

The limits of the template are given below for the kit's rule values.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Pull-down strip
     - 0.48 to 1.14 um, so the widest unfolded nMOS finger is 0.66 um
   * - Pull-up strip
     - 2.06 to 3.30 um, so the widest unfolded pMOS finger is 1.24 um
   * - Gate pad row
     - centred on y = 1.44 um
   * - Metal2 tracks
     - two over the pull-down strip and four over the pull-up strip
   * - NWell lower edge
     - 1.75 um
   * - Activ to a cell side
     - 0.30 um or more

The generator's gates inv, nand2, nor2, aoi21, aoi22, oai21 and oai22 were drawn at R* of 2, 3, 4, 10,
20 and 40 kOhm, which folds them into one to four fingers, and passed the sign-off items drc, lvs, lef,
pex and abutment at every R* in the run of ``make sweep``. Only zu_rmux_x1 and zu_end are library cells
of this release.

3. zu_rmux_x1
=============

3.1 Function
------------

zu_rmux_x1 is the first level of the read tree of a bit column, Y = !(A1·A2 + B1·B2). In the array A1
and B1 take the read word lines of a word pair and A2 and B2 the stored bits.

3.2 Pins
--------

The pins are listed below in the order of the schematic's subcircuit and of the LEF.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
   * - Y
     - output
     - Metal1
   * - A1, A2, B1, B2
     - input
     - Metal1
   * - VDD, VSS
     - power and ground
     - Metal1 rails

3.3 Sizing
----------

The cell is sized in resistance mode for R* = 6 kOhm with the tt calibration (Rn0 = 8123 Ohm,
Rp0 = 14699 Ohm). Both networks have two devices in series, so every device gets m = 2.

.. list-table::
   :header-rows: 1

   * - Network
     - Z
     - W drawn
     - Fingers
     - Worst path from drawn widths
   * - nMOS
     - 2.71
     - 0.82 um
     - 2 x 0.41 um
     - 5.94 kOhm
   * - pMOS
     - 4.90
     - 1.47 um
     - 2 x 0.735 um
     - 6.00 kOhm

The pMOS width exceeds the 1.24 um strip, so both networks are folded into two fingers and the cell is
12 sites wide. The simulated worst path against R* is measured with the characteriser of the next
release.

4. zu_end
=========

zu_end is the library's tap and end slice, 2 sites wide. It ties the NWell to VDD with an ntap1 and the
substrate to VSS with a ptap1. Its schematic holds no device, and its LEF class is CORE WELLTAP. The
sign-off configuration names it as the tap of every tapless cell.

5. Comparison with the kit
==========================

The comparison below sets zu_rmux_x1 beside the kit's cell of the same function. The area of
zu_rmux_x1 is the figure zu_rmux_x1.area_um2 of the sign-off run of ``make test`` (report.json), and the
kit's area is the one of its typical Liberty, sg13g2_stdcell_typ_1p20V_25C.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - nMOS W
     - pMOS W
   * - zu_rmux_x1
     - 21.773 um2
     - 0.82 um
     - 1.47 um
   * - sg13g2_a22oi_1
     - 10.8486 um2
     - 0.74 um
     - 1.12 um

zu_rmux_x1 is twice the kit cell's area. Its pull-up is 31% wider, which forces the fold, and the fold
adds a diffusion break and contacted gaps between the fingers. Delay, capacitance, leakage and energy
follow with the Liberty of the next release.
