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

A device takes at most 8 fingers, so the nMOS strip holds at most 5.28 um and the pMOS strip 9.92 um
of one device. That is twice the fold of 4 that the strongest drive of the sweep below needs, and it
keeps the folded gate order and the drawing bounded. ``zupitch cell`` refuses a wider device with exit 2
before any drawing, and ``zupitch size`` refuses a device above 10 um, which 8 fingers of the pull-up
strip hold.

The generator's gates inv, nand2, nor2, aoi21, aoi22, oai21 and oai22 were drawn at R* of 2, 3, 4, 10,
20 and 40 kOhm, which folds them into one to four fingers. They passed the sign-off items drc, lvs, lef,
pex and abutment at every R* in the run of ``make sweep`` on commit 295b717. Only zu_rmux_x1 and
zu_end are library cells of this release.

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

The cell has drive x1 and is sized in resistance mode for R* = 10 kOhm with the tt calibration. Both
networks have two devices in series, so every device gets m = 2 and the stack resistances R0n(2) and
R0p(2) of section 6.

.. list-table::
   :header-rows: 1

   * - Network
     - Z
     - W drawn
     - Worst path from drawn widths
   * - nMOS
     - 1.53
     - 0.46 um
     - 9.95 kOhm
   * - pMOS
     - 3.03
     - 0.91 um
     - 9.99 kOhm

Both widths fit their strips unfolded, so the cell is 7 sites wide.

3.4 Worst paths
---------------

The worst pull-down and pull-up paths are simulated on the netlist that ``signoff extract`` writes, with
100 fF on the output and a 20 ps input ramp. Every input is switched under every state of the other
inputs that lets it move the output, and the slowest path of each network is kept. The path
resistance is t_pd/(ln 2 · 100 fF). The prediction is the worst path of the drawn widths with R0(m) of
the same corner. The sign-off holds the ratio of the two within 0.90 to 1.10 at both corners in the
spec rows zu_rmux_x1_pull_down and zu_rmux_x1_pull_up.

The table below gives the figures of ``make compare`` on commit fa57ddf. The ratios equal the spec
figures of the sign-off run of ``bash .ci/run`` on a clean clone of the same commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Network
     - Simulated
     - Predicted
     - Ratio
   * - tt
     - pull-down
     - 10.57 kOhm
     - 9.95 kOhm
     - 1.062
   * - tt
     - pull-up
     - 10.84 kOhm
     - 9.99 kOhm
     - 1.085
   * - ss
     - pull-down
     - 17.77 kOhm
     - 17.08 kOhm
     - 1.040
   * - ss
     - pull-up
     - 17.03 kOhm
     - 16.30 kOhm
     - 1.045

The slowest input of both networks is B2, whose device lies next to the rail, so the inner node of its
stack is charged as well. The schematic of the cell pulls up through 1.102 of its prediction at tt,
which is just outside the band. This is a listed miss of the unit tests and a row of signoff/pending.

3.5 Timing and power
--------------------

The timing and power views are lib/zupitch_tt.lib and lib/zupitch_ss.lib, written by ``zupitch char``
from the netlist that ``signoff extract`` writes. Every input is switched under every state of the other
inputs that lets it move the output. Each table point is one ngspice run with a straight input ramp, and
each arc takes the slowest input state at every point, because the arcs carry no ``when`` condition. The
tables hold 7 input slews from 0.0186 to 2.5074 ns by 7 loads from 0.001 to 0.3 pF, which are the kit's
axes and hold the array's read-tree loads of a few fF. Delays run from 50% to 50% and slews from 20% to
80% of VDD, as the kit's Liberty header states.

The other figures are defined as follows. The pin capacitance is the charge drawn from the input source
over the swing, at an input slew of 0.174 ns and the least load, averaged over the input states, rise
and fall apart. The leakage is the static power from the supply and every input held high, in three
states (all inputs low, all high, and A1 and B1 high alone), and the cell's figure is their mean. The
energy of a transition is the charge from the supply times VDD, less the leakage over the same window
and, for a rising output, less the load's C·VDD². The Verilog model carries path delays read from the tt
Liberty at an input slew of 0.0966 ns and a load of 0.0234 pF.

4. zu_end
=========

zu_end is the library's tap and end slice, 2 sites wide. It ties the NWell to VDD with an ntap1 and the
substrate to VSS with a ptap1. Its schematic holds no device, and its LEF class is CORE WELLTAP. The
sign-off configuration names it as the tap of every tapless cell.

5. Comparison with the kit
==========================

The comparison below sets the device widths of zu_rmux_x1 beside those of the kit's cell of the same
function. The kit's widths are read from its extracted netlist.

.. list-table::
   :header-rows: 1

   * - Cell
     - nMOS W
     - pMOS W
   * - zu_rmux_x1
     - 0.46 um
     - 0.91 um
   * - sg13g2_a22oi_1
     - 0.74 um
     - 1.12 um

zu_rmux_x1 is one site wider than the kit cell although its devices are narrower. The slice template of
section 2 sets this width, and the template at the kit's density is an open row of signoff/pending.

Drive x1 is set for supply current, not to match the kit, so zu_rmux_x1 is the weaker cell. The table
below gives the worst paths of both cells from the same bench and the same extraction, from ``make
compare`` on commit fa57ddf, and the ratio of zu_rmux_x1 to the kit cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - Network
     - zu_rmux_x1
     - sg13g2_a22oi_1
     - Ratio
   * - tt
     - pull-down
     - 10.57 kOhm
     - 6.47 kOhm
     - 1.63
   * - tt
     - pull-up
     - 10.84 kOhm
     - 9.07 kOhm
     - 1.19
   * - ss
     - pull-down
     - 17.77 kOhm
     - 10.70 kOhm
     - 1.66
   * - ss
     - pull-up
     - 17.03 kOhm
     - 14.24 kOhm
     - 1.20

The table below compares the timing and power views of both cells at the point of the Verilog path
delays, an input slew of 0.0966 ns and a load of 0.0234 pF. Our figures are read from lib/zupitch_tt.lib
and lib/zupitch_ss.lib of commit f355569, and the kit's from sg13g2_stdcell_typ_1p20V_25C and
sg13g2_stdcell_slow_1p08V_125C, by ``make compare`` on that commit. The delay and slew are the worst over
every arc and both edges. The energy is the mean of the rise and fall tables over the inputs. The kit's
leakage is the mean of its 16 input states and ours the mean of three. The area of zu_rmux_x1 is the
figure zu_rmux_x1.area_um2 of the sign-off run of ``bash .ci/run`` on a clean clone of commit fa57ddf
(report.json), and the kit's is the one of its Liberty.

.. list-table::
   :header-rows: 1

   * - Figure
     - zu_rmux_x1 tt
     - sg13g2_a22oi_1 tt
     - zu_rmux_x1 ss
     - sg13g2_a22oi_1 ss
   * - Area
     - 12.701 um2
     - 10.8486 um2
     - 12.701 um2
     - 10.8486 um2
   * - Capacitance of A1, A2, B1, B2
     - 2.43, 2.29, 2.30, 2.18 fF
     - 3.10, 3.10, 3.04, 3.02 fF
     - 2.34, 2.21, 2.22, 2.09 fF
     - 2.92, 2.88, 2.85, 2.86 fF
   * - Worst delay
     - 243.0 ps
     - 226.0 ps
     - 386.1 ps
     - 334.4 ps
   * - Worst slew
     - 262.1 ps
     - 232.9 ps
     - 425.8 ps
     - 357.2 ps
   * - Leakage
     - 61.8 pW
     - 138.9 pW
     - 193.1 pW
     - 562.9 pW
   * - Energy per transition
     - 2.96 fJ
     - 4.59 fJ
     - 2.44 fJ
     - 3.75 fJ

At this light load zu_rmux_x1 is 8% slower than the kit cell at tt and 15% at ss. Its inputs load the
driving gate with 20 to 28% less capacitance, and each transition draws 35% less energy.

6. Calibration
==============

The unit resistances come from the benches of ``zupitch calib``. A Z = 1 inverter gives Rn0 and Rp0. A
NAND of m equal Z = 1 devices gives R0n(m), and a NOR of m gives R0p(m), each divided by m and taken at
the slowest position of the switching device. The table below gives the values of tech/calib/tt.toml and
tech/calib/ss.toml, as written by ``zupitch calib``.

.. list-table::
   :header-rows: 1

   * - m
     - R0n(m) tt
     - R0p(m) tt
     - R0n(m) ss
     - R0p(m) ss
   * - 1
     - 8123 Ohm
     - 14699 Ohm
     - 13799 Ohm
     - 23744 Ohm
   * - 2
     - 7631 Ohm
     - 15155 Ohm
     - 13098 Ohm
     - 24720 Ohm
   * - 3
     - 7504 Ohm
     - 15351 Ohm
     - 12935 Ohm
     - 25107 Ohm
   * - 4
     - 7473 Ohm
     - 15499 Ohm
     - 12915 Ohm
     - 25377 Ohm

A pMOS stack is a few percent slower per device than a single device, and an nMOS stack is 5 to 8%
faster. The slowest position is always the one next to the rail.
