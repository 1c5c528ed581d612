=============================
zupitch design review table
=============================

1. Scope
========

This table holds the findings of the design review of the plan (DR1 to DR11) and the cases of the
second review of the plan (SR1 and SR2). Each row gives the failing case, its severity, the fix or the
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
     - Open. The cells and the block are not built; rows plan:cell:zu_nand2_x1,
       plan:cell:zu_nor2_x1 and plan:block:glue on signoff/pending.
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
     - doc/ci_budget.rst, measured in the CI run of this release.
   * - DR11
     - high
     - Rn0 and Rp0 taken at 0.15 um do not scale as 1/W, so gates landed 40 to 50% above R*.
     - W0 = 0.30 um. The calibration also runs Z = 2, 4 and 8 and prints R·Z. A sized AOI22 is
       simulated against R*.
     - tests/test_calib.py. The R·Z check at Z = 8 misses for the nMOS (11.0% at tt, 14.0% at ss
       against a 10% limit) and is a listed miss in tests/misses.txt and row
       plan:figure:rn_times_z. The AOI22 simulation comes with the characteriser; row
       plan:spec:aoi22_worst_path.

3. Cases of the second review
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
     - Open. The block is not built; row plan:block:write_data_register on signoff/pending.
   * - SR2
     - medium
     - The read tree does not fit the read slots at many word counts. With the stated rules,
       10 words need 5 AOI22, 3 NAND2, 2 NOR2 and 1 NAND2, which is 11 gates for 10 slots, and
       6 words need 7 gates. One word needs an AOI22 and an inverter in one slot.
     - The gates of a column are counted, and read-only rows with a filler in the latch position
       are added where they exceed the word count. Arrays of 1 and 10 words run through tiling,
       DRC and LVS.
     - Open. The array is not built; row plan:array:read_tree_fit on signoff/pending.
