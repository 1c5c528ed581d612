======================
zu_lat_x1 datasheet
======================

1. Function
===========

zu_lat_x1 is the bit latch that the register file is tiled from. It is transparent while WL is high
and holds while WL is low, and its output is the complement of the stored data, QN = !D. WLB is the
complement of WL and switches with it. The latch has no reset, so it holds no defined value after
power-up.

2. Pins
=======

The pins are listed below in the order of the schematic's subcircuit and of the LEF.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - QN
     - output
     - complement of the stored data, to the read gate
   * - D
     - input
     - data, the column's write bitline in the array
   * - WL
     - input
     - enable, transparent while high
   * - WLB
     - input
     - complement of WL
   * - VDD, VSS
     - power and ground
     - Metal1 rails

Every signal pin is a Metal1 rectangle 0.26 um across and 0.435 to 0.44 um long, at least 0.113 um2,
against 0.112 um2 for the smallest signal pin of the kit's cells of 6 sites.

3. Circuit
==========

The cell is the recipe cells/zu_lat_x1/recipe.toml, a list of three stages. A pass gate joins D to the
storage node X, with its nMOS on WL and its pMOS on WLB. An inverter drives QN from X. A clocked
inverter feeds QN back to X while WL is low, with its nMOS on WLB and its pMOS on WL next to X and its
data devices on QN next to the rails. The devices are given below.

.. list-table::
   :header-rows: 1

   * - Device
     - Stage
     - Gate
     - Width
   * - MN_WL, MP_WLB
     - pass gate D to X
     - WL, WLB
     - 0.30 um each
   * - MN_X, MP_X
     - inverter X to QN at R* = 10 kOhm (drive x1, tt)
     - X
     - 0.30 um (clamped to W0) and 0.45 um
   * - MN_WLB, MP_WL
     - clocked devices of the feedback
     - WLB, WL
     - 0.30 um each
   * - MN_QN, MP_QN
     - data devices of the feedback
     - QN
     - 0.30 um each

4. Layout
=========

The cell is 6 sites wide (2.88 um by 3.78 um, 10.886 um2) and uses poly and Metal1 only, so no Metal2
check of the tiling deck is needed for it. The four gate columns share one diffusion in each strip, in
the order D, X, n1 or p1, the rail, QN. The pass gate and the clocked devices are split columns whose
nets cross. The nMOS half of the pass gate (WL) climbs over a poly jog at y = 1.70 um to the pMOS half
of the clocked column. The two WLB halves are joined on Metal1 over the jog. X joins its two regions
through the poly of the inverter's column, which leaves room for WLB and QN to cross on Metal1. The
storage node carries the label X, so the extracted netlist keeps its name.

The drawn checks of the sign-off (drc, abutment, lvs, pex, lef, original) and logic, with WL and WLB
switched as the legal pair WL ^ WLB, pass for the cell. ``make pinaccess`` places it at the 7 site
phases in the orientations N, FS, FN and S, and every pin had at least 3 access points in the CI run
on a clean clone of commit b936c50.

5. Benches
==========

The figures below are spec rows of the sign-off, measured on the netlist that the sign-off extracts,
in the CI run on a clean clone of commit b936c50 with 8 cores. The skewed hold and the hold are
reported and gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Limit
     - tt
     - ss
   * - hold_snm_mv
     - Butterfly of the forward inverter and the enabled feedback with WL low, the smaller lobe
     - at least 0.30·VDD
     - 476.7 mV (0.397·VDD)
     - 434.3 mV (0.402·VDD)
   * - hold_snm_mv_mismatch
     - The same in 30 mismatch samples at tt, the least sample
     - at least 0.30·VDD
     - 451.3 mV (0.376·VDD)
     - not run
   * - write_pulse_ps
     - Shortest WL pulse that writes both values, D driven by a zu_lat_x1 through 16 rows of Metal2 and
       15 holding latches
     - at most 250 ps
     - 73.5 ps
     - 108.2 ps
   * - wbl_disturb_mv
     - Largest move of X in a row of eight latches while their bitlines switch in 20 ps, WL and WLB
       held by an inverter of drive x1 through eight bit pitches of Metal3
     - at most 0.10·VDD
     - 51.1 mV (0.043·VDD)
     - 55.3 mV (0.051·VDD)
   * - skew_hold_ps
     - Hold of D against the fall of WL, WLB 80 ps late, the worse of rising and falling D
     - reported
     - 20.5 ps
     - 0.7 ps
   * - hold_ps
     - The same with WLB on time
     - reported
     - -38.3 ps
     - -50.0 ps

The hold SNM is taken on the whole cell by forcing X and reading QN, then forcing QN and reading X, in
one ngspice run, so that a mismatch sample holds for both curves. The write bench and the skewed hold
bisect in 12 steps between a failing and a working time, with 50 ps edges on WL, WLB and D. A late WLB
keeps the pMOS of the pass gate on, so it adds to the hold of D. The skew of 80 ps stands in for the
skew limit of the word-line driver, which is not drawn yet. The excess of skew_hold_ps over the
Liberty hold of section 6 is the hold uncertainty on the WL pins of the glue block's hold latches.

Each figure is compared once in the unit tests. tests/test_holdsnm.py holds the butterfly within 5% of
Seevinck's noise-source method on a cut-open copy of the schematic at tt, and a run of that bisection
gave 476.81 mV against the butterfly's 476.66 mV.
The write pulse and the holds are bracketed by plain sweeps of the same deck at tt
(tests/test_latchtime.py). The bitline disturb is compared with a hand estimate of the coupled step
and with the same bench on ideal word-line sources (tests/test_disturb.py). The planted fault
lat_feedback_swapped, with WL and WLB swapped on the clocked devices, leaves the feedback off while
the latch holds and must fail hold_snm_mv.

6. Timing and power
===================

6.1 Characterisation
--------------------

The timing and power views of zu_lat_x1 are in lib/zupitch_tt.lib and lib/zupitch_ss.lib, written by
``zupitch char`` from the netlist that ``signoff extract`` writes. The cell is a Liberty latch group
(IQ, IQN) with enable WL and data D, and QN has the function IQN. WL and WLB switch together in every
run, crossing 50% at the same time with the same slew.

The output arcs take the 7 by 7 grid of slews and loads of the library's gates. D to QN is measured
with the latch open. WL to QN is a rising_edge arc, measured as the latch opens onto a data level that
it does not hold, once for each output edge, with D moved only while the latch is closed.

Setup and hold of D are taken against the falling edge of WL, and the pulse width is the shortest high
pulse of WL. Each is bisected in 12 steps between a failing and a working time, for each data edge, at
the 3 by 3 grid of D and WL slews of 0.0186, 0.3294 and 2.5074 ns, with a load of 1 fF. A setup or a
pulse width works when QN ends at the new value and passes 50% no later than 10% beyond its delay at a
long setup or pulse. A hold works when QN never leaves a band of 10% of VDD around its old value and
ends there. This is the criterion of the skewed-hold bench, so the two holds can be compared. The pulse
width is the greater of the two data edges at each WL slew.

Leakage is the static power from VDD alone in the four holding states, both stored values with D at both
levels. The current that D drives through the off pass gate while it differs from the stored value, and
the gate current of WLB, are not included. Pin capacitance is the charge over the swing at a slew of
0.174 ns, for D with the latch open and for the enables as the mean over both stored values. The Verilog
model carries the path delays and the setup, hold and width checks of the tt Liberty at slews of
0.0966 ns and a load of 0.0234 pF.

One corner takes 712 ngspice runs. Setup takes 270, hold 252, pulse width 90, the output arcs 98 and
leakage and capacitance 2. ``make views`` on commit 6816c27 with 8 cores characterised the cell in
89 s at tt and 83 s at ss.

6.2 Figures
-----------

The lib files of that run give a setup of 57.1 ps for a rising D and 46.6 ps for a falling D at tt, at
the least slews of the grid. At the same point the hold is -35.5 ps and -30.6 ps, and the pulse width
is 64.6 ps. A slow WL lengthens the setup most. At a WL slew of
2.5074 ns the setup of a rising D is 1878 ps at tt, because the pass gate weakens along the whole ramp
and the delay grows by more than 10% long before WL crosses 50%.

The hold of the skewed-hold bench with WLB on time, hold_ps, is a second simulation of the Liberty hold
with another deck. At tt it gave -38.3 ps in the CI run of section 5, against -35.6 ps for the falling
D and -41.0 ps for the rising D in the tt Liberty at the bench's 30 ps slews.

The sign-off's arcs item simulates each table again at grid points of its own choosing. On the lib
files of that run, ``signoff run signoff/zupitch.toml --only logic,liberty,arcs`` found the cell working
at each setup, hold and pulse width and disturbed 30% short of it, and every delay and slew within
0.9% of its ngspice runs, at tt and ss.

7. Comparison with sg13g2_dlhq_1
================================

The kit's sg13g2_dlhq_1 is a latch transparent while GATE is high, with a true output Q and input and
output buffers. Both cells were extracted by ``signoff extract`` and measured by ``make latch-compare``
on commit 0468bae, with the same driver and bitline load for the write pulse. Static current is the
larger of the two stored values with the enable low, and input capacitance is the charge over the
swing, the mean of both edges.

.. list-table::
   :header-rows: 1

   * - Figure
     - zu_lat_x1 tt
     - sg13g2_dlhq_1 tt
     - zu_lat_x1 ss
     - sg13g2_dlhq_1 ss
   * - Width
     - 6 sites, 2.88 um
     - 17 sites, 8.16 um
     - 
     - 
   * - Area
     - 10.886 um2
     - 30.845 um2
     - 
     - 
   * - Write pulse
     - 73.5 ps
     - 84.2 ps
     - 108.2 ps
     - 129.9 ps
   * - Static supply current
     - 54.8 pA
     - 305.4 pA
     - 334.2 pA
     - 1944 pA
   * - D, latch open
     - 4.33 fF
     - 2.69 fF
     - 4.31 fF
     - 2.60 fF
   * - D, latch closed
     - 1.02 fF
     - 2.69 fF
     - 1.05 fF
     - 2.60 fF
   * - WL (GATE for sg13g2_dlhq_1)
     - 1.37 fF
     - 2.91 fF
     - 1.35 fF
     - 2.80 fF
   * - WLB
     - 1.57 fF
     - none
     - 1.54 fF
     - none

While the latch is open, its D input drives X and the inverter's gates through the pass gate, so it
loads the bitline more than the buffered D of the kit's cell. While it holds, D sees only the off pass
gate. The write bitline of a column is loaded by one open latch and 15 closed ones.

The timing figures below are read from both cells' Liberty files by ``make latch-compare``, which
writes doc/latch_liberty.rst with ``python -m zupitch.compare --latch``. The files of zu_lat_x1 are those
of section 6.2, and the kit's are its own of the same conditions. The stated slew lies between grid
points of both cells' constraint tables, so setup, hold and pulse width are interpolated there.

.. include:: latch_liberty.rst

zu_lat_x1 takes a third of the kit cell's area, about a seventh of its energy and less than a sixth of
its leakage from VDD, with the same delay from WL and a shorter delay from D, because it has no input or
output buffer. Its setup is 18 ps longer at tt and 6 ps shorter at ss, and its hold is more negative.
Its D pin loads the write bitline with nearly twice the kit cell's capacitance while the latch is open.

8. Bit pitch
============

A bit column of a word row holds one zu_lat_x1 and one read slot. The read slot is as wide as the
widest gate of the read tree, zu_rmux_x1 at 6 sites, so the bit pitch is 12 sites, 5.76 um, and the
area of one bit of a word row is 5.76 um by 3.78 um, 21.77 um2.

9. Open items
=============

The items below are open, each with its row on signoff/pending.

- The glue block's hold latches take WL from a kit inverter and WLB from the clock tree until
  zu_wld_x1 exists.
- The bitline disturb bench holds WL and WLB with an inverter of drive x1 until zu_wld_x1 exists,
  and the skewed hold takes WLB 80 ps late until the word-line driver's skew limit is measured.
