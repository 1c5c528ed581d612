=================
zupitch CI budget
=================

1. Method
=========

Every bound of the CI run is kept as a count of runs times a measured time per run. The figures
below come from two runs of ``bash .ci/run`` on clean clones of commit b936c50, each with an empty
HOME and a copy of the locked limits beside it. The first run had the 8 cores of the development
machine to itself. The second run was pinned to two of them with ``taskset -c 0,1``, which stands in
for a 2-core machine, while the other cores stayed idle. The Makefile prints the wall time of each
step and of each cell drawing, ``zupitch char`` prints the time of each cell and corner, ``python -m
zupitch.pinaccess`` prints the time of each run, and the sign-off prints the time of each group.

2. Steps of the run
===================

The table below gives each step of ``make test`` with its run count, its wall time T on 8 cores, the
part P of it that runs on every core, the estimate T + 3P for 2 cores, and the time measured on 2
cores. P is taken from the structure of each step. It is the detailed routing of the block, the
characterisation pool of ``make lib``, and the whole sign-off, whose groups run side by side. Every
other step runs one process at a time, or OpenROAD with two threads, so its P is taken as zero.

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
     - 20 s
     - 0
     - 20 s
     - 21 s
   * - Unit tests (1,042 cases and 4 listed misses)
     - 1
     - 227 s
     - 0
     - 227 s
     - 260 s
   * - Cell drawing and scan
     - 3 drawings
     - 15 s
     - 0
     - 15 s
     - 16 s
   * - Pin access (``make pinaccess``)
     - 14 drawings, 2 OpenROAD runs
     - 262 s
     - 0
     - 262 s
     - 257 s
   * - Routed block (``make block``)
     - 1 flow from RTL to GDS
     - 106 s
     - 37 s
     - 217 s
     - 152 s
   * - Block simulation (``make blocksim``)
     - 2 Icarus runs of 4,000 cycles
     - 2 s
     - 0
     - 2 s
     - 2 s
   * - Extraction and characterisation (``make lib``)
     - 1,178 ngspice runs
     - 65 s
     - 62 s
     - 251 s
     - 206 s
   * - ``signoff run`` whole
     - 1
     - 118 s
     - 118 s
     - 472 s
     - 271 s
   * - Whole CI
     - 1
     - 817 s
     - 
     - 1,466 s
     - 1,186 s

The sum of T + 3P is 1,466 s, about 24 minutes, against the 60 minutes of the plan, and the measured
2-core run took 1,186 s. The estimate is high for the sign-off, because its groups wait on each other
and the drawing of cells inside each fault runs on one core, so taking the whole group as parallel
overstates P.

The unit tests run on one core, except short pools of ngspice runs in the calibration tests, so their
time barely depends on the core count. The pin-access step runs OpenROAD with two threads on each
placement, so it does not depend on the core count either. Its two OpenROAD runs took 119 s and 96 s on
8 cores and 119 s and 90 s on 2 cores.

3. Cell drawing
===============

``make cells`` draws a cell again only when its recipe, the generator or the calibration changed, so
the sign-off's own calls of ``make lib`` and ``make cells`` reuse the first drawing. zu_rmux_x1 and
zu_end take 3 to 4 s each and zu_lat_x1 8 s on 8 cores and 9 s on 2. Its router tries jog heights,
pin pads and net orders in turn until one passes the self-check, and the first set of pads routes. The
planted faults that change the generator draw all three cells again.

4. Routed block
===============

``make block`` runs OpenROAD-flow-scripts with NUM_CORES set to the cores that the process may use,
then reads the run with ``python -m zupitch.blockreport``. The block has 783 instances. Detailed
routing took 37.2 s on 8 cores and 63.9 s on 2, and the whole flow 106 s and 152 s. The block's time
is measured again when the macro joins it in release step 7.

5. Characterisation
===================

``zupitch char`` runs one ngspice deck per table point on a pool of as many workers as the process may
use. zu_rmux_x1 takes 12 input states by 49 points, so 588 runs, and one leakage run at each corner.
zu_end has no tables, and zu_lat_x1 is not characterised yet. The table below gives the time of each
cell and corner.

.. list-table::
   :header-rows: 1

   * - Cell and corner
     - Runs
     - 8 cores
     - 2 cores
   * - zu_rmux_x1 at tt
     - 589
     - 31.6 s
     - 100.2 s
   * - zu_rmux_x1 at ss
     - 589
     - 30.6 s
     - 103.2 s

A run takes about 0.35 s of one core, so the 2-core time is a little over three times the 8-core time. The
sequential characterisation of zu_lat_x1 adds its bisections at both corners, and it is measured when
it is built.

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
     - 7 planted faults
     - 60 s
     - 92 s
   * - spec
     - 7 rows and 2 reported rows, with 30 mismatch samples of the hold margin at tt
     - 57 s
     - 177 s
   * - routed
     - DRC and LVS of the routed block, and the use of every row cell
     - 20 s
     - 56 s
   * - arcs
     - 52 items, zu_rmux_x1 at tt and ss
     - 18 s
     - 58 s
   * - drc
     - 3 cells
     - 14 s
     - 47 s
   * - abutment
     - 1 row set
     - 13 s
     - 51 s
   * - logic
     - 8 items, zu_lat_x1 with its legal pair among them
     - 11 s
     - 55 s

The fault lat_feedback_swapped draws zu_lat_x1 again with the feedback's enables swapped and runs the
hold-margin bench at both corners. The faults that patch the generator draw every cell again, about
15 s each, before their one check runs.

7. Against the plan's bounds
============================

The measured steps stand inside the plan's bounds on 8 cores. Install and unit tests take 247 s against
5 minutes, the cell drawing takes 15 s against 3 minutes, the characterisation 65 s against 10 minutes,
the ORFS block 106 s against 6 minutes and the whole sign-off 118 s against 25 minutes. The pin-access
run has no bound of its own in the plan, and it takes about 4 minutes on either machine. The whole run
takes 14 minutes on 8 cores and 20 minutes on 2, against 60 minutes. The macro is not built yet, so its
bound of 3 minutes stays an estimate until its release measures it.
