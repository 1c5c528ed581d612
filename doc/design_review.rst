=============================
zupitch design review table
=============================

1. Scope
========

This table holds the findings of the design review of the plan (DR1 to DR11), the findings of the
review of the second form of release step 1 (DR12 to DR16), the cases of the second review of the
plan (SR1 and SR2) and the findings of the review of the plan's bit latch and periphery (DR17 to DR21). Each row gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A row whose part is not built yet says so and
stays open, with its row on signoff/pending.

2. Findings of the design review
================================

The findings below were raised against the plan before any design work.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - ``!(A*B+C)`` at Rn0 = 10 kOhm, Rp0 = 20 kOhm, R* = 10 kOhm gave Zn = 1 for C, because m was
       taken per device.
     - Resistance mode gives every device its network's worst-case m. Ratio mode keeps the
       per-device m, and ``--each`` gives the per-device m in resistance mode.
     - tests/test_sizing.py (test_resistance_example, test_network_m_for_every_device,
       test_each_gives_own_m, test_ratio_example) and the fault nmos_series_ignored in
       signoff/zupitch.toml.
   * - DR2
     - high
     - An R* above m·Rn0 gave Z below 1 and a device under rule Act.a.
     - Z is clamped to 1 (W0 = 0.30 um), the device is marked, and the real worst path
       resistance is printed beside R*.
     - tests/test_sizing.py (test_clamp_just_above_rn0, test_no_clamp_at_z_of_one).
   * - DR3
     - high
     - The read tree inverted RDATA for 2, 8 and 32 words and stuck at 1 for 12 words.
     - Generic tree with unpaired branches passed through a gate of their level and an output
       inverter for an odd level count.
     - Open. The array is not built; row plan:command:array on signoff/pending.
   * - DR4
     - medium
     - The Euler search was bounded by the input count; ``!(A*B+C*D+E*F+G*H+A*C+B*D+E*G+F*H)``
       has about 1e7 orders.
     - Exhaustive up to 1e5 orders, otherwise a fixed seeded sample of 1e5, and the output says
       which.
     - tests/test_sizing.py (test_sampled_search_is_reported) and tests/test_euler.py (the
       limit at N and N − 1 orders).
   * - DR5
     - high
     - ``zupitch check DIR`` ran the whole sign-off under a name with no locked limits.
     - The configuration is named zupitch-DIRNAME, includes the locked limits and runs
       ``--only drc,lvs,pex,lef``.
     - Open. The command is not built; row plan:command:check on signoff/pending.
   * - DR6
     - high
     - The read tree's NAND2 and NOR2 were row cells that the block never placed.
     - The glue's address decoders use zu_nand2_x1 and zu_nor2_x1; the read-slot filler is part
       of the macro only.
     - Partly covered. Both address decoders of the routed block are NAND2 predecoders and NOR2
       word stages, with sg13g2_nand2_1 and sg13g2_nor2_1 standing in until the library cells
       are built. Rows plan:cell:zu_nand2_x1, plan:cell:zu_nor2_x1, plan:block:stand_in_nand2
       and plan:block:stand_in_nor2 on signoff/pending.
   * - DR7
     - high
     - Bitlines and wordlines ran edge to edge inside slices and shorted in mirrored rows.
     - Slices keep pins and Metal2 inset from their edges, and zu_array.rb draws every line
       of the array.
     - Partly covered. tests/test_slices.py holds every Metal2 shape of every generated gate at
       least half the Metal2 spacing from the cell sides and every pin inside them, and the
       sign-off items lef and abutment pass for both cells in the CI run. The array drawer and
       the tiling deck are not built; row plan:view:tiling_deck on signoff/pending.
   * - DR8
     - medium
     - ``!((A*B+C*D)*(E+F+G))`` put E, F, G (3 drains) at the output.
     - Series children are ranked by the drains on their top node, device count breaking ties.
     - tests/test_sizing.py (test_two_output_drains_from_grouped_pull_down) and
       tests/test_network.py.
   * - DR9
     - high
     - Macro characterisation on 7 x 7 grids with bisection took about 1e5 runs.
     - Small macro grids, all RDATA bits in one run, WE and WDATA bisected together in 8 steps.
     - Open. The macro's Liberty is not built; row plan:view:macro_liberty on signoff/pending.
   * - DR10
     - high
     - The CI budget held a 2-core machine inside 60 minutes only with a small parallel part.
     - Budgets are kept as run counts times measured run times for 8 and 2 cores.
     - The CI budget, measured in the CI runs of this release.
   * - DR11
     - high
     - Rn0 and Rp0 taken at 0.15 um do not scale as 1/W, so gates landed 40 to 50% above R*.
     - W0 = 0.30 um. The calibration also runs Z = 2, 4 and 8 and prints R·Z. A sized AOI22 is
       simulated against R*.
     - tests/test_calib.py. The R·Z check at Z = 8 misses for the nMOS (11.0% at tt, 14.0% at ss
       against a 10% limit) and is a listed miss in tests/misses.txt and row
       plan:figure:rn_times_z. The sized AOI22 is simulated as DR16 states.

3. Findings of the review of the second form
============================================

The findings below were raised against the second form of release step 1, which brings drive x1,
sizing by stack depth and gate slices at the kit's density.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR12
     - high
     - At R* = 9 kOhm the two-deep pMOS stack of the AOI22 needs more than the 1.12 um strip, so
       zu_rmux_x1 folds, and a higher R* clamps a one-deep nMOS at W0 well under R*. No R* met both
       the strip and a 10% band around R*.
     - Drive x1 is 10 kOhm and x2 is 5 kOhm. The strips hold at least 0.74 and 1.12 um. The band is
       taken around the predicted worst path, which lies below R* only where a device is clamped.
     - zu_rmux_x1 is sized for 10 kOhm (cells/zu_rmux_x1/recipe.toml) and its pMOS is 0.91 um
       unfolded, because the measured R0p(2) is 1.031 Rp0 rather than the review's 1.176. The band
       is the spec rows zu_rmux_x1_pull_down and zu_rmux_x1_pull_up. The strips of the row
       template (src/zupitch/template.py) hold 0.74 and 1.12 um, and every gate of ``make
       sweep`` is drawn on them.
   * - DR13
     - high
     - The mindelay rival at a fixed stage effort of 4 sizes its last read NAND2 for 42 input loads
       where RDATA carries 3 to 5, so the noise target is judged against a rival that is not minimum
       delay.
     - Each rival path keeps its twin's topology and input capacitance and takes (G·H)^(1/N) from
       its extracted load. The rival's read delay is printed beside the zu macro's.
     - Open. The noise study is not built; row plan:study:noise_mindelay on signoff/pending.
   * - DR14
     - medium
     - Two Metal2 tracks cannot reach every pin at the 7 phases of sites and tracks without pins
       0.99 um wide, and a pin check on a 7-site grid fails a correct macro of another bit pitch.
     - Pins are no smaller than the kit's and are placed for pin access at every phase and flip,
       shown by a routed block. The tiling deck checks pins against the macro's own grid.
     - Partly covered. ``make pinaccess`` in CI places every gate and library cell at the 7
       phases in four orientations and fails on a pin without an access point, and the detailed
       router of the routed block completed pin access on its 728 pins with no error or warning
       about them. The tiling deck is not built; row plan:view:tiling_deck on signoff/pending.
   * - DR15
     - medium
     - The plan said that an x1 cell is never weaker than the kit's x1. At 10 kOhm zu_rmux_x1 pulls
       down 1.55 times slower than sg13g2_a22oi_1, and an x1 inverter 2.5 times slower than
       sg13g2_inv_1.
     - Drive x1 is set for supply current, and the datasheet gives each cell's path ratios against
       its kit counterpart.
     - The cell datasheet, section 5, from ``make compare`` on commit ec58d07. zu_rmux_x1 pulls down
       1.64 times and pulls up 1.20 times slower than sg13g2_a22oi_1 at tt.
   * - DR16
     - medium
     - Sized with the single-device R0, the first-form AOI22 pulled up 17.6% above R* after
       extraction, outside the 10% band.
     - R0(m) of stacks of 2, 3 and 4 devices is calibrated at both corners, and each network is
       sized with R0 of its worst path's depth.
     - The spec rows zu_rmux_x1_pull_down and zu_rmux_x1_pull_up of the sign-off, at tt and ss, with
       the fault path_sum_ignored. tests/test_calib.py compares R0n(2) with the plain deck
       tests/cases/nmos_pair_tt.sp. tests/test_worstpath.py simulates the schematic, whose pull-up
       at 1.102 of its prediction is a listed miss and row plan:figure:aoi22_schematic.

4. Cases of the second review
=============================

The cases below were found by reading the plan. Both held when the plan was read again, and neither
part is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR1
     - high
     - The block registers the write address and enable at a rising edge, and zu_wcg_x1 writes the
       word in the high phase after the next edge. The write-data hold latches are open while CLK
       is low, so they already hold the next cycle's data by then. Address 3 with data A followed
       by address 4 with data B writes B into word 3.
     - WDATA is registered on the same edge as the write address and enable, ahead of the hold
       latches. A block-level test writes different data in consecutive cycles and reads it back.
     - ``python -m zupitch.blocksim`` on the RTL and on the routed netlist in ``make test``
       (address 3 with A5 and then address 4 with 5A, and 4,000 cycles of random writes and reads
       with new data in every cycle), and the fault wdata_register_dropped, whose patch removes
       the register and which the RTL run catches.
   * - SR2
     - medium
     - The read tree does not fit the read slots at many word counts. With the stated rules,
       10 words need 5 AOI22, 3 NAND2, 2 NOR2 and 1 NAND2, which is 11 gates for 10 slots, and
       6 words need 7 gates. One word needs an AOI22 and an inverter in one slot.
     - The gates of a column are counted, and read-only rows with a filler in the latch position
       are added where they exceed the word count. Arrays of 1 and 10 words run through tiling,
       DRC and LVS.
     - Open. The array is not built; row plan:array:read_tree_fit on signoff/pending.

5. Findings of the review of the latch and periphery
====================================================

The findings below were raised against the plan's bit latch, its write path and the CI budget, and
the plan was changed for each. The bit latch zu_lat_x1 of release step 4 is drawn and characterised,
and its benches run under the sign-off. The word-line drivers and the macro are not built yet, so
several rows stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR17
     - high
     - Hold latches enabled by NOR2(CLK, WLR) with WLB from a plain inverter. At ss WLB rises about
       190 ps after WL falls, and the registered data moves 290 to 390 ps after CLK, so the pMOS of
       each write gate passes the next data. The sign-off switches WL and WLB as one legal pair and
       STA times WL only, so neither sees it.
     - A zu_wld_x1 fed by the NOR2 drives WL and WLB of the hold latches. The spec row
       skew_hold_ps gives the hold with WLB late by the skew limit, and its excess over the Liberty
       hold becomes hold uncertainty in the block's SDC.
     - Partly. skew_hold_ps runs under the sign-off at tt and ss on the extracted zu_lat_x1, with
       WLB 80 ps late. The Liberty hold of ``zupitch char`` is judged by the sign-off's arcs item.
       block/zu_glue.sdc sets the excess, 64 ps, as hold uncertainty on the WL pins of the hold
       latches, and the routed block's STA applies it. zu_wld_x1 comes with release step 5 (rows
       plan:cell:zu_wld_x1, plan:block:stand_in_wld_hold and plan:spec:skew_hold_skew).
   * - DR18
     - high
     - WLR is a full-swing output of the macro that follows CLK, and the macro's Liberty had no arc
       to it, so STA cannot time the opening of the hold latches.
     - CLK to WLR rising and falling in the macro's Liberty from the same runs, and WLR in the
       behavioural model.
     - Open. The macro and its Liberty are not built (rows plan:view:macro and
       plan:view:macro_liberty).
   * - DR19
     - medium
     - The latch fault (feedback enabled while WL is high) need not fail write_pulse_ps or logic. At
       ss the write still wins, and with WL low X floats for about 100 ns before it drifts, longer
       than a logic vector.
     - The fault must fail hold_snm_mv, which is near zero when the feedback is off while WL is low.
     - The fault lat_feedback_swapped of signoff/zupitch.toml (tests/faults/lat_feedback_swapped.patch)
       must fail spec:hold_snm_mv. tests/test_holdsnm.py runs the bench on the swapped schematic
       tests/cases/zu_lat_x1_feedback_swapped.spice, which holds 0.012 VDD at tt.
   * - DR20
     - medium
     - With the inverting latch, 12 words need 6 AOI22, 3 NAND2, 2 NOR2, 1 NAND2 and an output
       inverter, 13 gates in 12 read slots. 5 and 10 words overflow too.
     - The output inverter sits in the replica row's read slot. Where a tree still does not fit,
       ``zupitch array`` adds a row of read slots, and the logic tests run 1, 2, 5, 8, 10, 12, 16 and
       32 words.
     - Open. The array is not built (row plan:array:read_tree_fit).
   * - DR21
     - medium
     - A 2-core run takes about T + 3P, so 50 min with a parallel part under 15 min allows about
       95 min on 2 cores against 60.
     - The sum of T + 3P over the steps stays within 60 min, and the macro's run time is measured
       against a 16 s ceiling before its grids are fixed.
     - doc/ci_budget.rst gives T and P of every CI step and their sum. The macro's run time comes
       with release step 6.

The review also found the plan's reason for a glitch-free clock gate wrong: the pass gate of a latch
enabled from CLK opens before CLKB rises. It did not show a glitch, and the plan keeps the 14-device
gate. ``python -m zupitch.glitch`` now measures the largest rise of GCLK at 16 offsets of GATE around
the falling edge of CLK. On the schematic of zu_wcg_x1 it gave 56.8 mV at tt and 51.9 mV at ss against
the limit of 0.10 VDD, and the fault wcg_enables_swapped (the latch open while CLK is high) lifts GCLK
by the whole of VDD and fails it (tests/test_glitch.py). The bench becomes the spec row glitch_mv of
the sign-off once zu_wcg_x1 is drawn (rows plan:cell:zu_wcg_x1, plan:spec:glitch_mv and
plan:fault:wcg_enables_swapped).
