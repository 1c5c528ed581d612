=================
zupitch CI budget
=================

1. Method
=========

Every bound of the CI run is kept as a count of runs times a measured time per run. The figures
below come from two runs of ``bash .ci/run`` on clean clones of commit fa57ddf, each with an empty
HOME and a copy of the locked limits beside it. The first run used the 8 cores of the development
machine. The second run was pinned to two of them with ``taskset -c 0,1``, which stands in for a
2-core machine, while ``make sweep`` ran on the other six. The Makefile prints the wall time of each
step, and the sign-off prints the time of each group.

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
     - 25 s
     - 36 s
   * - Unit tests (386 cases)
     - 1
     - 94 s
     - 140 s
   * - Cell build
     - 2 drawings
     - 9 s
     - 12 s
   * - ``signoff run`` whole
     - 1
     - 50 s
     - 155 s
   * - Whole CI
     - 1
     - 178 s
     - 343 s

One KLayout drawing takes about 4.5 s, and about 4 s of it is KLayout's start-up. The unit tests hold
18 such drawings, the search of 1e5 sampled orders, two calibrations of 23 ngspice runs each and one
worst-path deck of the zu_rmux_x1 schematic. The unit tests run on one core, except the calibration's
pool of ngspice runs.

3. Sign-off groups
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
     - 55 s
   * - abutment
     - 1 row set
     - 16 s
     - 72 s
   * - logic
     - 3 (zu_rmux_x1 at tt and ss, and the corner check)
     - 12 s
     - 60 s
   * - spec
     - 2 rows, one worst-path deck at each corner
     - 15 s
     - 36 s
   * - faults
     - 5 planted faults
     - 34 s
     - 82 s
   * - lvs
     - 4
     - 1 s
     - 2 s
   * - pex
     - 2
     - 1 s
     - 2 s

Each planted fault rebuilds the cells (about 9 s) or runs two unit tests, and then runs the one check
that must fail. The fault path_sum_ignored runs the worst-path deck at both corners.

4. Against the plan's bounds
============================

The measured steps stand well inside the plan's bounds. Install and unit tests take 119 s against
5 minutes, the cell build takes 9 s against 3 minutes, and the whole sign-off takes 50 s against
25 minutes on 8 cores. The whole run takes 3 minutes on 8 cores and 6 minutes on 2, against 60
minutes. The characterisation, the ORFS block and the macro are not built yet, so their bounds of 10, 6
and 3 minutes stay estimates until their releases measure them.
