=====================
zu_wcg_x1 datasheet
=====================

1. Function
===========

zu_wcg_x1 is the word clock gate of the register file. It passes CLK to GCLK in every high phase that
follows a low phase in which GATE was high, and holds GCLK low in the others, so GCLK = CLK · EN,
where EN is the level of GATE caught while CLK was low. Each word row writes through its own
zu_wcg_x1, and the glue block uses one as its global write-clock gate. The cell has the function of
the kit's sg13g2_lgcp_1 and is a clock-gating cell of the style latch_posedge.

2. Pins
=======

The pins are listed below in the order of the schematic's subcircuit and of the LEF.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - GCLK
     - output
     - gated clock
   * - CLK
     - input
     - clock
   * - GATE
     - input
     - enable, caught while CLK is low
   * - VDD, VSS
     - power and ground
     - Metal1 rails

3. Circuit
==========

The cell is the recipe cells/zu_wcg_x1/recipe.toml, a list of five stages with 14 devices. An inverter
makes CLKB from CLK. A pass gate joins GATE to the storage node X while CLK is low, with its nMOS on
CLKB and its pMOS on CLK. An inverter drives ENN from X. A clocked inverter feeds ENN back to X while
CLK is high, with its clocked devices next to X. The output stage is GCLK = NOR2(CLKB, ENN). The latch
is that of zu_lat_x1 with CLKB and CLK as its enables. The devices are given below.

.. list-table::
   :header-rows: 1

   * - Device
     - Stage
     - Gate
     - Width
   * - MN_CLK, MP_CLK
     - inverter CLK to CLKB at R* = 10 kOhm
     - CLK
     - 0.30 um (clamped to W0) and 0.45 um
   * - MN_CLKB, MP_CLK_2
     - pass gate GATE to X
     - CLKB, CLK
     - 0.30 um each
   * - MN_X, MP_X
     - inverter X to ENN at R* = 10 kOhm
     - X
     - 0.30 um (clamped to W0) and 0.45 um
   * - MN_CLK_2, MP_CLKB
     - clocked devices of the feedback
     - CLK, CLKB
     - 0.30 um each
   * - MN_ENN, MP_ENN
     - data devices of the feedback
     - ENN
     - 0.30 um each
   * - MN_CLKB_2, MN_ENN_2, MP_CLKB_2, MP_ENN_2
     - NOR2 of CLKB and ENN to GCLK at R* = 10 kOhm
     - CLKB, ENN
     - 0.30 um for each nMOS and 0.91 um for each pMOS of the series pull-up

A change of GATE near the falling edge of CLK does not make GCLK pulse. The pMOS of the pass gate
opens as CLK falls, one inverter delay before CLKB rises and holds GCLK low, and ENN moves only a
latch delay after the pass gate opens, which is longer than that inverter delay. In the high phase
the pass gate is off and the feedback holds X, so a change of GATE reaches GCLK only after the next
low phase.

4. Layout
=========

The cell is not drawn yet. Its seven poly columns, two of them split columns whose nMOS and pMOS
halves take CLKB and CLK, are placed on shared diffusion by the stage generator of ``zupitch cell``,
but the generator's router finds no route on poly and Metal1 for the placements that it tried. Four
placements of 10 sites, four of 11 and two of 12 sites were each tried at every jog height of the pad
row. The nets that failed most often were GCLK, X, ENN and CLKB, which run across the middle of the
cell between the split columns and the NOR2. The recipe allows 10 sites, and sg13g2_lgcp_1 is 15
sites wide. The row plan:cell:zu_wcg_x1 of signoff/pending stays open until the cell is drawn, and no
figure below comes from an extracted netlist.

5. Glitch
=========

The spec row glitch_mv holds the largest rise of GCLK while GATE switches near the falling edge of CLK
to at most 0.10 VDD. ``python -m zupitch.glitch`` runs a gated cycle with GATE rising and an enabled
cycle with GATE falling, at 16 offsets from 300 ps before to 300 ps after the start of the falling edge
of CLK, with a 5 ns clock. CLK and GATE have the least slew of the characterisation grid, 18.6 ps, and
GCLK drives the least load, 1 fF, as these make the fastest and so the largest glitch. The rise is the
largest move of GCLK above its running minimum, from 200 ps before the earliest GATE edge to the next
rising edge of CLK, with GCLK clipped to the rails. The clip leaves out an overshoot above VDD of an
enabled GCLK at the falling edge of CLK, which CLKB couples into GCLK through the gate of the wide pMOS
of the NOR2 and which moves GCLK away from the low rail, not towards it. The bench prints the rise
without the clip as well.

The figures below were measured on the schematic netlist tests/cases/zu_wcg_x1_schematic.spice with
``python -m zupitch.glitch zu_wcg_x1 --netlist tests/cases/zu_wcg_x1_schematic.spice --corner C`` on
the code of commit e05539e.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - glitch_mv, GCLK within the rails
     - 56.8 mV (0.047 VDD)
     - 51.9 mV (0.048 VDD)
   * - Worst case
     - GATE rising 10 ps after the fall of CLK starts
     - GATE rising 20 ps after the fall of CLK starts
   * - Largest rise with GATE falling
     - 19.6 mV
     - 27.0 mV
   * - Rise without the clip to the rails
     - 147.2 mV
     - 141.7 mV

Most of the 56.8 mV at tt is the coupling of CLKB into GCLK, which lifts a gated GCLK by 49 to 57 mV
at every offset. The timing of GATE adds about 7 mV. With the latch's enables swapped, so that the
latch is open while CLK is high (tests/faults/wcg_enables_swapped.patch), GCLK follows GATE in the
high phase and rises by the whole of VDD, 1200 mV at tt and 1080 mV at ss. tests/test_glitch.py applies
the patch to a copy of the recipe and checks that the bench fails on it, and compares one case of the
bench with a separate ngspice run that measures the same peak with ``.meas``. The two differed by
0.4 mV at tt, against the test's bound of 2 mV.

6. Timing and power
===================

6.1 Characterisation
--------------------

``zupitch char`` treats the cell as a latch of GATE that is open while CLK is low and whose output is
ANDed with CLK. The CLK to GCLK arc is measured on the 7 x 7 grid of the library with the high enable
caught. The falling edge of GCLK is the slower of GATE high and GATE low, as the latch holds the high
enable in both. The setup and hold of GATE against the rising edge of CLK are bisected in 12 steps on
the grid of 3 GATE slews by 3 CLK slews at a 1 fF load, for each edge of GATE. A setup of a rising GATE
works when GCLK passes 50% no later than 10% beyond its delay at a long setup. A setup of a falling
GATE and a hold of a rising GATE work when GCLK stays within 10% of VDD of the low rail. A hold of a
falling GATE works when GCLK enters the band of the high rail no later than 10% beyond its time at a
long hold and stays there. The low pulse width of CLK is the shortest low pulse in which the latch
takes a new GATE, the greater of the two GATE edges. Leakage is taken in the four holding states with
CLK high, and pin capacitance is the charge over the swing.

The Liberty cell is a clock-gating cell of style latch_posedge with a latch group (enable !CLK,
data_in GATE) and GCLK = CLK * IQ. OpenSTA and Yosys read it with no warning. The kit's sg13g2_lgcp_1
describes the same state with a statetable, on which Yosys stops without its -lib option.

6.2 Figures
-----------

The figures below were written by ``zupitch char`` on the schematic netlist, into a folder of its own
with the cell alone, on the code of commit e05539e, in 709 ngspice runs per corner. The run took
278 s at tt and 310 s at ss on 8 cores shared with other work.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - CLK to GCLK, GCLK rising, at 0.0966 ns and 0.0234 pF
     - 257.8 ps
     - 388.2 ps
   * - CLK to GCLK, GCLK falling, at the same point
     - 237.0 ps
     - 368.8 ps
   * - Setup of a rising GATE at the least slews
     - 51.5 ps
     - 81.7 ps
   * - Setup of a falling GATE at the least slews
     - 27.8 ps
     - 44.1 ps
   * - Hold of a rising GATE at the least slews
     - -38.6 ps
     - -58.3 ps
   * - Hold of a falling GATE at the least slews
     - -10.9 ps
     - -16.4 ps
   * - Low pulse width of CLK at the least slew
     - 96.3 ps
     - 153 ps

7. Comparison with sg13g2_lgcp_1
================================

The table below sets the schematic figures of zu_wcg_x1 beside those of the kit's sg13g2_lgcp_1 from
its Liberty files of the same conditions, at a slew of 0.0966 ns on CLK and GATE and a load of
0.0234 pF. It was printed by ``python -m zupitch.compare --clockgate zu_wcg_x1 sg13g2_lgcp_1`` on the
Liberty files of section 6.2. Setup and hold are given as the difference of zu_wcg_x1 less
sg13g2_lgcp_1, the other rows as the ratio of zu_wcg_x1 over sg13g2_lgcp_1. The width and area of
zu_wcg_x1 are left out, as the cell is not drawn. ``make wcg-compare`` writes the same table from the
committed Liberty files once they hold the extracted cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - zu_wcg_x1 tt
     - sg13g2_lgcp_1 tt
     - Ratio tt
     - zu_wcg_x1 ss
     - sg13g2_lgcp_1 ss
     - Ratio ss
   * - Width
     - not drawn
     - 15 sites
     -
     - not drawn
     - 15 sites
     -
   * - Delay, GCLK rising
     - 257.8 ps
     - 174.6 ps
     - 1.48
     - 388.2 ps
     - 255.9 ps
     - 1.52
   * - Delay, GCLK falling
     - 237.0 ps
     - 154.4 ps
     - 1.53
     - 368.8 ps
     - 224.3 ps
     - 1.64
   * - Setup, GATE rising
     - 100.7 ps
     - 90.1 ps
     - +10.6 ps
     - 140.7 ps
     - 137.0 ps
     - +3.7 ps
   * - Setup, GATE falling
     - 45.7 ps
     - 55.7 ps
     - -10.0 ps
     - 63.8 ps
     - 87.9 ps
     - -24.1 ps
   * - Hold, GATE rising
     - -84.4 ps
     - -50.3 ps
     - -34.1 ps
     - -116.2 ps
     - -79.0 ps
     - -37.1 ps
   * - Hold, GATE falling
     - -22.0 ps
     - -20.1 ps
     - -1.9 ps
     - -30.0 ps
     - -30.8 ps
     - +0.8 ps
   * - Low pulse width of CLK
     - 134.1 ps
     - 219.7 ps
     - 0.61
     - 199.2 ps
     - 268.4 ps
     - 0.74
   * - Capacitance of CLK
     - 2.26 fF
     - 4.94 fF
     - 0.46
     - 2.15 fF
     - 4.59 fF
     - 0.47
   * - Capacitance of GATE
     - 3.38 fF
     - 2.30 fF
     - 1.47
     - 3.33 fF
     - 2.17 fF
     - 1.54
   * - Leakage
     - 116.2 pW
     - 389.7 pW
     - 0.30
     - 737.1 pW
     - 1819.5 pW
     - 0.41
   * - Energy per GCLK transition
     - 6.11 fJ
     - 7.13 fJ
     - 0.86
     - 4.73 fJ
     - 5.92 fJ
     - 0.80

The gate is 1.5 to 1.6 times slower from CLK to GCLK than sg13g2_lgcp_1, because its inverter and NOR2
are sized for 10 kOhm. It loads CLK with less than half the capacitance and leaks less than half as
much.

8. Models
=========

``zupitch cell`` writes the zero-delay Verilog model from the recipe, a latch of GATE open while CLK is
low and GCLK = CLK & enabled. tests/test_icarus.py compares it with the kit's model of sg13g2_lgcp_1
over 400 steps of a fixed-seed sequence of CLK and GATE, after 3 steps that load both latches, with
119 GATE changes while CLK is low and 76 while it is high, and GCLK agrees at every step. A planted
model whose latch is open while CLK is high, tests/cases/icarus_wcg_swapped.v, differs from the kit at
53 of the 400 steps and fails the same comparison.

9. Open items
=============

The items below are open, each with its row on signoff/pending.

- The cell is not drawn (plan:cell:zu_wcg_x1), so none of the drawn checks, logic, liberty, arcs,
  glitch_mv on the extracted netlist, ``make pinaccess`` or its place in the block has run.
- glitch_mv is not a spec row of the sign-off yet (plan:spec:glitch_mv), and the fault
  wcg_enables_swapped has no [[fault]] entry (plan:fault:wcg_enables_swapped).
- sg13g2_lgcp_1 stays the write-clock gate of the glue block (plan:block:stand_in_wcg).
- The clock gate is characterised on its schematic only (plan:command:char-sequential). Its leakage
  covers the four holding states with CLK high, and the two states with CLK low are not measured.
  The high pulse width of CLK is not characterised.
