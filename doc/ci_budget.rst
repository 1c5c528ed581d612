=================
zupitch CI budget
=================

1. Method
=========

Every bound of the CI run is kept as a count of runs times a measured time per run. The figures
below come from two runs of ``bash .ci/run`` on clean clones of commit a114753, each with an empty
HOME and a copy of the locked limits beside it. The first run had the 8 cores of the development
machine to itself. The second run was pinned to two of them with ``taskset -c 0,1``, which stands in
for a 2-core machine, while short unit-test runs of the next commit used other cores. The Makefile
prints the wall time of each step, ``zupitch char`` prints the time of each cell and corner, ``python
-m zupitch.pinaccess`` prints the time of each run, and the sign-off prints the time of each group.

2. Steps of the run
===================

The table below gives each step of ``make test`` with its run count and its wall time.

.. list-table::
   :header-rows: 1

   * - Step
     - Runs
     - 8 cores
     - 2 cores
   * - Install (venv and pip)
     - 1
     - 28 s
     - 27 s
   * - Unit tests (768 cases)
     - 1
     - 190 s
     - 223 s
   * - Cell build and scan
     - 2 drawings
     - 9 s
     - 11 s
   * - Pin access (``make pinaccess``)
     - 14 drawings, 2 OpenROAD runs
     - 307 s
     - 314 s
   * - Routed block (``make block``)
     - 1 flow from RTL to GDS
     - 137 s
     - 266 s
   * - Block simulation (``make blocksim``)
     - 2 Icarus runs of 4,000 cycles
     - 2 s
     - 2 s
   * - Extraction and characterisation (``make lib``)
     - 1,178 ngspice runs
     - 77 s
     - 302 s
   * - ``signoff run`` whole
     - 1
     - 78 s
     - 146 s
   * - Whole CI
     - 1
     - 830 s
     - 1,293 s

The unit tests run on one core, except the calibration's pool of ngspice runs, so their time barely
depends on the core count. The pin-access step draws the seven gates at two R* and runs OpenROAD with two
threads on each placement, so it does not depend on the core count either. Its two OpenROAD runs took
109 s and 134 s on 8 cores and 105 s and 147 s on 2 cores, and the rest of the step is the 14 drawings.

3. Routed block
===============

``make block`` runs OpenROAD-flow-scripts with NUM_CORES set to the cores that the process may use,
then reads the run with ``python -m zupitch.blockreport``. The block has 783 instances. Global and
detailed routing take most of the time, and the detailed router's threads follow the core count, so
the flow takes about twice as long on 2 cores as on 8. The detailed router gave the same violation
counts in every iteration on 2 and on 8 cores. The block's time is measured again when the macro
joins it in release step 7.

4. Characterisation
===================

``zupitch char`` runs one ngspice deck per table point on a pool of as many workers as the process may
use. zu_rmux_x1 takes 12 input states by 49 points, so 588 runs, and one leakage run at each corner.
zu_end has no tables. The table below gives the time of each cell and corner.

.. list-table::
   :header-rows: 1

   * - Cell and corner
     - Runs
     - 8 cores
     - 2 cores
   * - zu_rmux_x1 at tt
     - 589
     - 37.2 s
     - 152.1 s
   * - zu_rmux_x1 at ss
     - 589
     - 36.1 s
     - 145.6 s

A run takes about 0.4 s of one core, so the 2-core time is about four times the 8-core time. Every
further gate of four inputs adds about 75 s on 8 cores and 300 s on 2 cores for both corners.

5. Sign-off groups
==================

The sign-off runs its groups in parallel. The table below gives the time of each group that took a
second or more.

.. list-table::
   :header-rows: 1

   * - Group
     - Items
     - 8 cores
     - 2 cores
   * - drc
     - 2 cells
     - 14 s
     - 42 s
   * - abutment
     - 1 row set
     - 24 s
     - 65 s
   * - logic
     - zu_rmux_x1 at tt and ss, and zu_end's bench
     - 13 s
     - 61 s
   * - arcs
     - 50 items, zu_rmux_x1 at tt and ss
     - 14 s
     - 67 s
   * - spec
     - 3 rows, the worst-path deck at each corner and zu_end's supply bench
     - 21 s
     - 61 s
   * - routed
     - DRC and LVS of the routed block, and the use of every row cell
     - 23 s
     - 74 s
   * - faults
     - 6 planted faults
     - 53 s
     - 71 s
   * - liberty
     - 25
     - 1 s
     - 1 s
   * - lvs
     - 4
     - 1 s
     - 2 s
   * - pex
     - 2
     - 1 s
     - 2 s

Each planted fault rebuilds the cells (about 10 s), runs two unit tests or runs the block's RTL
simulation, and then runs the one check that must fail. The fault path_sum_ignored runs the worst-path
deck at both corners.

6. Against the plan's bounds
============================

The measured steps stand inside the plan's bounds on 8 cores. Install and unit tests take 218 s against
5 minutes, the cell build takes 9 s against 3 minutes, the characterisation 77 s against 10 minutes,
the ORFS block 137 s against 6 minutes and the whole sign-off 78 s against 25 minutes. The pin-access
run has no bound of its own in the plan, and it takes about 5 minutes on either machine. The whole run
takes 14 minutes on 8 cores and 22 minutes on 2, against 60 minutes. The macro is not built yet, so its
bound of 3 minutes stays an estimate until its release measures it.
