======================
zupitch cell datasheet
======================

1. Overview
===========

The library holds row cells on the kit's CoreSite, 3.78 um tall and a whole number of 0.48 um sites
wide. Every gate is sized for a set worst-case path resistance R*, from the calibration of
tech/calib/CORNER.toml. This release holds two gates, zu_rmux_x1 and zu_inv_x1, the bit latch
zu_lat_x1 and the tap and end slice zu_end. The bit latch and the inverter have datasheets of their
own, the zu_lat_x1 datasheet and the zu_inv_x1 datasheet. The word clock gate zu_wcg_x1 is
characterised on its schematic and not drawn yet, as the zu_wcg_x1 datasheet describes.

2. Slice template
=================

2.1 Layout
----------

Every gate slice is drawn from the stick that ``zupitch cell`` writes, and the stick holds every shape
of the slice. The pull-down strip lies above the ground rail, the pull-up strip below the supply rail,
and one row of gate pads lies between them. A slice uses poly and Metal1 only, so every Metal2 track
over it stays free for the router and for the array's vertical lines. ``make cells`` and ``make sweep``
scan every built slice for shapes on Metal2 and above with ``python -m zupitch.scan``.

The heights of the template are given below for the kit's rule values.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Pull-down strip
     - 0.48 to 1.22 um, so the widest unfolded nMOS finger is 0.74 um
   * - Pull-up strip
     - 2.18 to 3.30 um, so the widest unfolded pMOS finger is 1.12 um
   * - Bus levels of the pull-down strip
     - outer 0.44 to 0.60 um, inner 1.06 to 1.22 um
   * - Bus levels of the pull-up strip
     - inner 2.18 to 2.34 um, outer 3.18 to 3.34 um
   * - Gate pads
     - 1.40 to 2.00 um, 0.30 to 0.50 um wide
   * - Output crossing
     - 1.06 to 2.34 um, 0.26 um wide
   * - NWell lower edge
     - 1.75 um
   * - Activ to a cell side
     - 0.16 um in gate slices and 0.30 um in zu_end
   * - Metal1 and poly to a cell side
     - 0.09 um, half their spacing, the rails aside

2.2 Metal1 routing
------------------

Each diffusion region on the supply side of a strip is strapped to its rail. The output regions of a
strip are joined on the inner bus level, and one or two Metal1 bars cross the pad row to join the
output of both strips. These bars are the output pin. A net that joins several regions inside one strip
runs between each pair of its regions on the inner or the outer level. It takes the outer level over a
rail strap and the inner level over the output. The contacts of a region that a bus of another net
passes over are kept clear of that bus. Fingers too narrow for that are shifted away from their rail,
and where that is not enough the inner bus is moved out of its strip into the pad row, whose pads then
become 0.16 um shorter.

Each input has one pad on a poly head between its own gates and the next gates of other inputs. Pads
grow into the free room of the pad row, up to 0.50 um wide. Where an output bar does not fit between
two pads, the gap between their gates is widened in steps of 0.01 um. A device wider than its strip is
folded into equal fingers, which are drawn side by side and share one pad.

The gate order is ranked by diffusion breaks, then output drains, then output regions. The best order
of this ranking that routes on Metal1 is drawn, and the schematic follows its series orders. Among the
routes of one order, the one with the fewest sites is kept, then the one with the fewest crossings and
the least widening. A self-check of the router holds every Metal1 and poly shape of another net at the
layer's spacing and keeps them off the cell sides.

A device takes at most 8 fingers, so the nMOS strip holds at most 5.92 um and the pMOS strip 8.96 um
of one device. ``zupitch cell`` refuses a wider device with exit 2 before any drawing, and ``zupitch
size`` refuses a device above 10 um.

2.3 Pins and pin access
-----------------------

Every pin is a Metal1 shape inside the cell. The smallest signal pin of every slice is held to the
smallest signal pin of the kit's cells of the same width, or of the nearest narrower width where the kit
has none. ``make pinaccess`` places every library cell and every gate of the generator at each of the
7 phases where the 0.48 um sites meet the 0.42 um Metal2 tracks, in the orientations N, FS, FN and S,
alone and between kit cells, and runs OpenROAD's pin access on them. The gates are drawn unfolded at
R* = 20 kOhm and folded at 4 kOhm. In the run of ``make pinaccess`` inside ``bash .ci/run`` on a clean
clone of commit 204eb66, every pin of every cell had at least 3 access points at every phase and
orientation, which is the least count that the router looks for.

2.4 Widths against the kit
--------------------------

The generator's gates inv, nand2, nor2, aoi21, aoi22, oai21 and oai22 were drawn at R* of 2, 3, 4, 6,
10, 20 and 40 kOhm by ``make sweep`` on commit ec58d07, which folds them into one to five fingers. Every
slice of that run passed the sign-off items drc, lvs, lef, pex and abutment, and the scan found no shape
above Metal1. The tables below are doc/widths.rst, which ``python -m zupitch.widths`` wrote in that run.
Only zu_rmux_x1 and zu_end are library cells of this release.

Every unfolded gate is as wide as the kit's cell of the same function. A gate of f fingers is held to
the kit's cell of drive f where the kit has one. The aoi21 folded in two is one site wider than
sg13g2_a21oi_2, because every order of its two-finger devices breaks the pull-down diffusion once. The
kit's cell avoids the break by splitting A2 around A1 and joining the two pads on Metal1, which the
single pad row does not draw. This is a listed miss of the unit tests and a row of signoff/pending.

.. include:: widths.rst

2.5 Multi-stage slices
----------------------

A multi-stage cell is given in its recipe as a list of stages. A stage is a static gate at the cell's
R*, a pass gate of two devices at W0 with its own gate net on each device, or a clocked inverter of four
devices at W0 with its clocked devices next to its output. Device names follow the gate net (MN_WL,
MP_WLB), and internal series nodes are named n1, n2 and p1, p2 in the order of the stages. The schematic
is written from the stages' devices, never from the layout.

Every order of the stages and every orientation of each stage is ranked by its diffusion breaks, and
the static gate offers its best orders without a break. Neighbouring stages share a diffusion region
where both strips end on the same net. A gate column whose nMOS and pMOS devices take different nets is
split into two poly halves. Two split columns side by side whose nets cross, as the pass gate and the
clocked devices of a latch do, are joined by a poly jog. The nMOS half of the left column climbs over
the jog to the pMOS half of the right one, and the other net keeps two halves clear of the jog, joined
later on Metal1 over it. A region gets a contact where its net reaches another region, a gate, a rail
or a pin.

A grid router then joins every net on Metal1 and poly, on centre lines 0.02 um apart with the centre
lines of the contact columns and gates added. A poly contact is placed where its 0.30 um head keeps off
Activ and off poly of other nets, and every wire meets a shape of its own net square on, so that no
neck is drawn. Gaps narrower than the spacing between shapes of one net are filled. The rails are
routed first. A pin net with no Metal1 of its own gets a pad on its poly before any wire is laid. The
other nets are routed in turn, depth first over their orders, and each pin net takes its pin as soon
as it is routed. A pin is a window of the net's Metal1, 0.26 um across and long enough for the kit's
least pin area of a cell of the same width. The jog height, the pads and the order are tried in turn
until a route passes the self-check, which runs KLayout's width and space checks on the merged Metal1
and poly, looks for shorts between nets and keeps every shape off the cell sides.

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

Both widths fit their strips unfolded, so the cell is 6 sites wide.

3.4 Worst paths
---------------

The worst pull-down and pull-up paths are simulated on the netlist that ``signoff extract`` writes, with
100 fF on the output and a 20 ps input ramp. Every input is switched under every state of the other
inputs that lets it move the output, and the slowest path of each network is kept. The path
resistance is t_pd/(ln 2 · 100 fF). The prediction is the worst path of the drawn widths with R0(m) of
the same corner. The sign-off holds the ratio of the two within 0.90 to 1.10 at both corners in the
spec rows zu_rmux_x1_pull_down and zu_rmux_x1_pull_up.

The table below gives the figures of ``make compare`` on commit ec58d07.

.. list-table::
   :header-rows: 1

   * - Corner
     - Network
     - Simulated
     - Predicted
     - Ratio
   * - tt
     - pull-down
     - 10.63 kOhm
     - 9.95 kOhm
     - 1.068
   * - tt
     - pull-up
     - 10.89 kOhm
     - 9.99 kOhm
     - 1.090
   * - ss
     - pull-down
     - 17.88 kOhm
     - 17.08 kOhm
     - 1.047
   * - ss
     - pull-up
     - 17.11 kOhm
     - 16.30 kOhm
     - 1.050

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
Liberty at an input slew of 0.0966 ns and a load of 0.0234 pF. The setup, hold and pulse width of the bit
latch are given in the zu_lat_x1 datasheet, section 6.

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

zu_rmux_x1 is as wide as the kit cell, 6 sites, although its devices are narrower.

Drive x1 is set for supply current, not to match the kit, so zu_rmux_x1 is the weaker cell. The table
below gives the worst paths of both cells from the same bench and the same extraction, from ``make
compare`` on commit ec58d07, and the ratio of zu_rmux_x1 to the kit cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - Network
     - zu_rmux_x1
     - sg13g2_a22oi_1
     - Ratio
   * - tt
     - pull-down
     - 10.63 kOhm
     - 6.47 kOhm
     - 1.64
   * - tt
     - pull-up
     - 10.89 kOhm
     - 9.07 kOhm
     - 1.20
   * - ss
     - pull-down
     - 17.88 kOhm
     - 10.70 kOhm
     - 1.67
   * - ss
     - pull-up
     - 17.11 kOhm
     - 14.24 kOhm
     - 1.20

The table below compares the timing and power views of both cells at the point of the Verilog path
delays, an input slew of 0.0966 ns and a load of 0.0234 pF. Our figures are read from lib/zupitch_tt.lib
and lib/zupitch_ss.lib of commit ec58d07, and the kit's from sg13g2_stdcell_typ_1p20V_25C and
sg13g2_stdcell_slow_1p08V_125C, by ``make compare`` on that commit. The delay and slew are the worst over
every arc and both edges. The energy is the mean of the rise and fall tables over the inputs. The kit's
leakage is the mean of its 16 input states and ours the mean of three. The areas are those of both
Liberty files.

.. list-table::
   :header-rows: 1

   * - Figure
     - zu_rmux_x1 tt
     - sg13g2_a22oi_1 tt
     - zu_rmux_x1 ss
     - sg13g2_a22oi_1 ss
   * - Area
     - 10.8864 um2
     - 10.8486 um2
     - 10.8864 um2
     - 10.8486 um2
   * - Capacitance of A1, A2, B1, B2
     - 2.67, 2.88, 2.54, 2.40 fF
     - 3.10, 3.10, 3.04, 3.02 fF
     - 2.59, 2.79, 2.45, 2.31 fF
     - 2.92, 2.88, 2.85, 2.86 fF
   * - Worst delay
     - 246.7 ps
     - 226.0 ps
     - 393.2 ps
     - 334.4 ps
   * - Worst slew
     - 264.5 ps
     - 232.9 ps
     - 431.7 ps
     - 357.2 ps
   * - Leakage
     - 61.8 pW
     - 138.9 pW
     - 193.1 pW
     - 562.9 pW
   * - Energy per transition
     - 3.23 fJ
     - 4.59 fJ
     - 2.66 fJ
     - 3.75 fJ

At this light load zu_rmux_x1 is 9% slower than the kit cell at tt and 18% at ss. Its inputs load the
driving gate with 7 to 20% less capacitance at tt, and each transition draws 29 to 30% less energy.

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
