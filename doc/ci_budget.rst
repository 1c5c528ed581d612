=================
zupitch CI budget
=================

1. Method
=========

Every bound of the CI run is kept as a count of runs times a measured time per run. The figures
below come from two runs of ``bash .ci/run`` on clean clones of commit 204eb66, each with an empty
HOME and a copy of the locked limits beside it. The first run had the 8 cores of the development
machine to itself. The second run was pinned to two of them with ``taskset -c 0,1``, which stands in
for a 2-core machine, while the unit tests of the next commit ran on the other six. The Makefile prints
the wall time of each step, ``zupitch char`` prints the time of each cell and corner, ``python -m
zupitch.pinaccess`` prints the time of each run, and the sign-off prints the time of each group.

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
     - 27 s
     - 31 s
   * - Unit tests (645 cases)
     - 1
     - 157 s
     - 168 s
   * - Cell build and scan
     - 2 drawings
     - 10 s
     - 9 s
   * - Pin access (``make pinaccess``)
     - 14 drawings, 2 OpenROAD runs
     - 296 s
     - 247 s
   * - Extraction and characterisation (``make lib``)
     - 1,178 ngspice runs
     - 72 s
     - 197 s
   * - ``signoff run`` whole
     - 1
     - 77 s
     - 77 s
   * - Whole CI
     - 1
     - 639 s
     - 729 s

The unit tests run on one core, except the calibration's pool of ngspice runs, so their time does not
depend on the core count. The pin-access step draws the seven gates at two R* and runs OpenROAD with two
threads on each placement, so it does not depend on the core count either. Its two OpenROAD runs took
85 s and 140 s on 8 cores and 85 s and 101 s on 2 cores, and the rest of the step is the 14 drawings.

3. Characterisation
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
     - 34.1 s
     - 103.3 s
   * - zu_rmux_x1 at ss
     - 589
     - 34.5 s
     - 91.0 s

A run takes about 0.4 s of one core, so the 2-core time is about three times the 8-core time. Every
further gate of four inputs adds about 70 s on 8 cores and 200 s on 2 cores for both corners.

4. Sign-off groups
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
     - 16 s
     - 22 s
   * - abutment
     - 1 row set
     - 17 s
     - 31 s
   * - logic
     - zu_rmux_x1 at tt and ss, and zu_end's bench
     - 12 s
     - 22 s
   * - arcs
     - 50 items, zu_rmux_x1 at tt and ss
     - 13 s
     - 28 s
   * - spec
     - 3 rows, the worst-path deck at each corner and zu_end's supply bench
     - 16 s
     - 22 s
   * - faults
     - 5 planted faults
     - 59 s
     - 45 s
   * - liberty
     - 25
     - 1 s
     - 1 s
   * - lvs
     - 4
     - 1 s
     - 1 s
   * - pex
     - 2
     - 1 s
     - 1 s

Each planted fault rebuilds the cells (about 10 s) or runs two unit tests, and then runs the one check
that must fail. The fault path_sum_ignored runs the worst-path deck at both corners.

5. Against the plan's bounds
============================

The measured steps stand inside the plan's bounds. Install and unit tests take 184 s against
5 minutes, the cell build takes 10 s against 3 minutes, the characterisation 72 s against 10 minutes
and the whole sign-off 77 s against 25 minutes on 8 cores. The pin-access run has no bound of its own in
the plan, and it takes about 5 minutes on either machine. The whole run takes 11 minutes on 8 cores and 12 minutes on 2,
against 60 minutes. The ORFS block and the macro are not built yet, so their bounds of 6 and 3 minutes
stay estimates until their releases measure them.
