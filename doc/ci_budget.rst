=================
zupitch CI budget
=================

1. Method
=========

Every bound of the CI run is kept as a count of runs times a measured time per run. The figures
below come from two runs of ``bash .ci/run`` on clean clones of commit 4d43d35, each with an empty
HOME and a copy of the locked limits beside it. The first run had the 8 cores of the development
machine to itself. The second run was pinned to two of them with ``taskset -c 0,1``, which stands in
for a 2-core machine, while the other cores stayed idle. The Makefile prints the wall time of each
step and of each cell drawing, ``zupitch char`` prints the time of each cell and corner, ``python -m
zupitch.pinaccess`` prints the time of each run, and the sign-off prints the time of each group.

2. Steps of the run
===================

The table below gives each step of ``make test`` with its run count, its wall time T on 8 cores, the
part P of it that runs on every core, the estimate T + 3P for 2 cores, and the time measured on 2
cores. P is taken from the structure of each step. It is the whole of the unit tests, which pytest
spreads over one worker per core, the detailed routing of the block, the characterisation pool of
``make lib``, and the whole sign-off, whose groups run side by side. Every other step runs one process
at a time, or OpenROAD with two threads, so its P is taken as zero.

.. list-table::
   :header-rows: 1

   * - Step
     - Runs
     - T, 8 cores
     - P
     - T + 3P
     - 2 cores
   * - Install (venv and pip)
     - 1
     - 25 s
     - 0
     - 25 s
     - 29 s
   * - Unit tests (1,208 cases and 4 listed misses)
     - 1
     - 97 s
     - 97 s
     - 388 s
     - 288 s
   * - Cell drawing and scan
     - 3 drawings
     - 17 s
     - 0
     - 17 s
     - 20 s
   * - Pin access (``make pinaccess``)
     - 14 drawings, 2 OpenROAD runs
     - 346 s
     - 0
     - 346 s
     - 312 s
   * - Routed block (``make block``)
     - 1 flow from RTL to GDS
     - 143 s
     - 51 s
     - 296 s
     - 198 s
   * - Block simulation (``make blocksim``)
     - 2 Icarus runs of 4,000 cycles
     - 2 s
     - 0
     - 2 s
     - 2 s
   * - Extraction and characterisation (``make lib``)
     - 2,602 ngspice runs
     - 259 s
     - 257 s
     - 1,030 s
     - 928 s
   * - ``signoff run`` whole
     - 1
     - 140 s
     - 140 s
     - 560 s
     - 303 s
   * - Whole CI
     - 1
     - 1,031 s
     - 
     - 2,664 s
     - 2,081 s

The sum of T + 3P is 2,664 s, about 44 minutes, against the 60 minutes of the plan, and the measured
2-core run took 2,081 s, about 35 minutes. The estimate is high for the characterisation and the
sign-off. The pool of ``zupitch char`` idles on 8 cores while the last bisections of a cell run, and
the sign-off's groups wait on each other, so taking each whole step as parallel overstates P.

The unit tests took 379 s on one core in the runs of commit 56d36ee, before pytest ran them on every
core, and 97 s on 8 workers here. The pin-access step runs OpenROAD with two threads on each placement.
Its two OpenROAD runs took 162 s and 122 s on 8 cores and 140 s and 113 s on 2 cores, so the step took
longer in the 8-core run than in the 2-core run.

3. Cell drawing
===============

``make cells`` draws a cell again only when its recipe, the generator or the calibration changed, so
the sign-off's own calls of ``make lib`` and ``make cells`` reuse the first drawing. zu_rmux_x1 and
zu_end take 4 to 5 s each, and zu_lat_x1 9 s on 8 cores and 11 s on 2. Its router tries jog heights,
pin pads and net orders in turn until one passes the self-check. The planted faults that change the
generator draw all three cells again.

4. Routed block
===============

``make block`` runs OpenROAD-flow-scripts with NUM_CORES set to the cores that the process may use,
then reads the run with ``python -m zupitch.blockreport``. The block has 818 instances, with zu_lat_x1
as its eight hold latches. Detailed routing took 51.4 s on 8 cores and 80.5 s on 2, and the whole flow
143 s and 198 s. The block's time is measured again when the macro joins it in release step 7.

5. Characterisation
===================

``zupitch char`` runs one ngspice deck per table point, trial or state on a pool of as many workers as
the process may use, and the cells are taken one after another. zu_rmux_x1 takes 12 input states by 49
points and one leakage run, so 589 runs at each corner. zu_lat_x1 takes 712 runs at each corner: 270
for setup, 252 for hold, 90 for the pulse width, 98 for the output arcs and 2 for leakage and
capacitance. Its constraints are 42 bisections of 14 runs each, with one more reference run for each
setup and pulse width, and each bisection runs its trials one after another on one worker. zu_end has
no tables. The table below gives the time of each cell and corner.

.. list-table::
   :header-rows: 1

   * - Cell and corner
     - Runs
     - 8 cores
     - 2 cores
   * - zu_lat_x1 at tt
     - 712
     - 91.4 s
     - 328.1 s
   * - zu_lat_x1 at ss
     - 712
     - 94.0 s
     - 327.5 s
   * - zu_rmux_x1 at tt
     - 589
     - 35.3 s
     - 143.7 s
   * - zu_rmux_x1 at ss
     - 589
     - 36.1 s
     - 125.4 s

On 2 cores a latch run takes about 0.9 s of one core. The 2-core time of a cell was 3.5 to 4.1 times its 8-core
time in these runs. The 2-core run of commit 56d36ee characterised all cells in 781 s against 928 s
here, so the 2-core time of this step varied by about 20% between runs.

6. Sign-off groups
==================

The sign-off runs its groups in parallel. The table below gives the time of each group that took a
second or more.

.. list-table::
   :header-rows: 1

   * - Group
     - Items
     - 8 cores
     - 2 cores
   * - faults
     - 8 planted faults
     - 70 s
     - 109 s
   * - spec
     - 7 rows and 2 reported rows, with 30 mismatch samples of the hold margin at tt
     - 68 s
     - 192 s
   * - routed
     - DRC and LVS of the routed block, and the use of every row cell
     - 27 s
     - 70 s
   * - arcs
     - 92 items, zu_rmux_x1 and zu_lat_x1 at tt and ss
     - 20 s
     - 77 s
   * - logic
     - 10 items, zu_lat_x1 with its legal pair among them
     - 17 s
     - 71 s
   * - drc
     - 3 cells
     - 14 s
     - 61 s
   * - abutment
     - 1 row set
     - 13 s
     - 71 s
   * - lvs, pex and liberty
     - 45 items
     - 2 s or less each
     - 3 s or less each

The fault lat_feedback_swapped draws zu_lat_x1 again with the feedback's enables swapped and runs the
hold-margin bench at both corners. The fault lat_width_least runs the unit tests of the latch's pulse
width on a copy of the characteriser, so it does not characterise again. The faults that patch the
generator draw every cell again before their one check runs.

7. Against the plan's bounds
============================

The measured steps stand inside the plan's bounds on 8 cores. Install and unit tests take 122 s against
5 minutes, the cell drawing takes 17 s against 3 minutes, the characterisation 259 s against 10 minutes,
the ORFS block 143 s against 6 minutes and the whole sign-off 140 s against 25 minutes. The pin-access
run has no bound of its own in the plan, and it takes 5 to 6 minutes. The whole run takes 17 minutes on
8 cores and 35 minutes on 2, against 60 minutes. The macro is not built yet, so its bound of 3 minutes
stays an estimate until its release measures it.

8. Run of commit d900f22
========================

The table below gives the steps of ``bash .ci/run`` on a clean clone of commit d900f22 with 8 cores,
an empty HOME and the locked limits beside it. The clock-gate characterisation and the glitch bench add
unit tests that run ngspice on the schematic of zu_wcg_x1, and zu_inv_x1 adds one cell to the drawing,
the pin access, the characterisation and the sign-off. Another process that tried placements of
zu_wcg_x1 ran on up to four of the cores during this run, so its times are high. P is taken as in
section 2, and the 2-core run was not repeated.

.. list-table::
   :header-rows: 1

   * - Step
     - T, 8 cores
     - P
     - T + 3P
   * - Install (venv and pip)
     - 21 s
     - 0
     - 21 s
   * - Unit tests (1,477 cases and 4 listed misses)
     - 157 s
     - 157 s
     - 628 s
   * - Cell drawing and scan
     - 27 s
     - 0
     - 27 s
   * - Pin access
     - 293 s
     - 0
     - 293 s
   * - Routed block, detailed routing 51 s
     - 186 s
     - 51 s
     - 339 s
   * - Block simulation
     - 2 s
     - 0
     - 2 s
   * - Extraction and characterisation
     - 309 s
     - 309 s
     - 1,236 s
   * - ``signoff run`` whole
     - 211 s
     - 211 s
     - 844 s
   * - Whole CI
     - 1,208 s
     -
     - 3,392 s

The sum of T + 3P is 3,392 s, about 57 minutes, against the 60 minutes of the plan. The unit tests
grew from 97 s to 157 s and the characterisation from 259 s to 309 s since section 2. The margin is
208 s, so the cells of the next steps need fewer characterisation runs or lighter unit tests than
these.
