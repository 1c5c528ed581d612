=================
zupitch CI budget
=================

1. Method
=========

Every bound of the CI run is kept as a count of runs times a measured time per run. The figures
below come from two runs of ``bash .ci/run`` on clean clones of commit 295b717, each with an empty
HOME and a copy of the locked limits beside it. The first run had the 8 cores of the development
machine to itself. The second run was pinned to two of them with ``taskset -c 0,1``, which stands in
for a 2-core machine, while ``make sweep`` ran on the other six. The Makefile prints the wall time of
each step, ``zupitch char`` prints the time of each cell and corner, and the sign-off prints the time of
each group.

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
     - 35 s
     - 33 s
   * - Unit tests (477 cases)
     - 1
     - 198 s
     - 199 s
   * - Cell build
     - 2 drawings
     - 12 s
     - 11 s
   * - Extraction and characterisation (``make lib``)
     - 1,178 ngspice runs
     - 96 s
     - 298 s
   * - ``signoff run`` whole
     - 1
     - 91 s
     - 120 s
   * - Whole CI
     - 1
     - 432 s
     - 661 s

The unit tests run on one core, except the calibration's pool of ngspice runs, so their time does not
depend on the core count. They hold 18 KLayout drawings of about 4.5 s each, two calibrations of 23
ngspice runs each, the searches of 1e5 sampled gate orders for NAND9 to NAND12 and NOR12 (about 4 s
each), and about 25 s of command runs on bad input.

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
     - 45.3 s
     - 151.6 s
   * - zu_rmux_x1 at ss
     - 589
     - 46.5 s
     - 143.2 s

A run takes about 0.5 s of one core, so the 2-core time is about four times the 8-core time. Every
further gate of four inputs adds about 90 s on 8 cores and 300 s on 2 cores for both corners.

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
     - 20 s
     - 41 s
   * - abutment
     - 1 row set
     - 19 s
     - 50 s
   * - logic
     - zu_rmux_x1 at tt and ss, and zu_end's bench
     - 7 s
     - 51 s
   * - arcs
     - 50 items, zu_rmux_x1 at tt and ss
     - 9 s
     - 51 s
   * - spec
     - 3 rows, the worst-path deck at each corner and zu_end's supply bench
     - 22 s
     - 51 s
   * - faults
     - 5 planted faults
     - 67 s
     - 67 s
   * - lvs
     - 4
     - 1 s
     - 2 s
   * - pex
     - 2
     - 1 s
     - 2 s

Each planted fault rebuilds the cells (about 10 s) or runs two unit tests, and then runs the one check
that must fail. The fault path_sum_ignored runs the worst-path deck at both corners.

5. Against the plan's bounds
============================

The measured steps stand inside the plan's bounds. Install and unit tests take 233 s against
5 minutes, the cell build takes 12 s against 3 minutes, the characterisation 96 s against 10 minutes
and the whole sign-off 91 s against 25 minutes on 8 cores. The whole run takes 7 minutes on 8 cores and
11 minutes on 2, against 60 minutes. The ORFS block and the macro are not built yet, so their bounds of
6 and 3 minutes stay estimates until their releases measure them.
