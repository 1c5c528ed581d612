================
zupitch CI budget
================

1. Method
=========

Every bound of the CI run is kept as a count of runs times a measured time per run. The figures
below come from two runs of ``bash .ci/run`` on clean clones of commit 1f25dbf, each with an empty
HOME and a copy of the locked limits beside it. The first run used the 8 cores of the development
machine. The second run was pinned to two of them with ``taskset -c 0,1``, which stands in for a
2-core machine. The Makefile prints the wall time of each step, and the sign-off prints the time of
each group.

2. Steps of the run
===================

The table below gives each step of ``make setup test``, the test command of that commit, with its run
count and its wall time.

.. list-table::
   :header-rows: 1

   * - Step
     - Runs
     - 8 cores
     - 2 cores
   * - Install (venv and pip)
     - 1
     - 31 s
     - 29 s
   * - Unit tests (341 cases)
     - 1
     - 84 s
     - 74 s
   * - Cell build
     - 2 drawings
     - 9 s
     - 9 s
   * - ``signoff run`` whole
     - 1
     - 41 s
     - 73 s
   * - Whole CI
     - 1
     - 165 s
     - 185 s

One KLayout drawing takes about 4.5 s, and about 4 s of it is KLayout's start-up. The unit tests hold
17 such drawings, which take about 60 s together, the search of 1e5 sampled orders (about 10 s) and
two calibrations of 5 ngspice runs each (about 5 s). The unit tests run on one core, so their time does
not depend on the core count.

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
     - 27 s
   * - abutment
     - 1 row set
     - 14 s
     - 34 s
   * - logic
     - 3 (zu_rmux_x1 at tt and ss, and the corner check)
     - 12 s
     - 25 s
   * - faults
     - 4 planted faults
     - 26 s
     - 38 s
   * - lvs
     - 4
     - 1 s
     - 1 s
   * - pex
     - 2
     - 1 s
     - 1 s

Each planted fault rebuilds the cells (about 9 s) or runs two unit tests, and then runs the one check
that must fail.

4. Against the plan's bounds
============================

The measured steps stand well inside the plan's bounds. Install and unit tests take 115 s against
5 minutes, the cell build takes 9 s against 3 minutes, and the whole sign-off takes 41 s against
25 minutes on 8 cores. The whole run takes about 3 minutes on either core count, against 60 minutes.
The characterisation, the ORFS block and the macro are not built yet, so their bounds of 10, 6 and
3 minutes stay estimates until their releases measure them.
