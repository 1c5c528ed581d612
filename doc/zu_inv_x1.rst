======================
zu_inv_x1 datasheet
======================

1. Function
===========

zu_inv_x1 is the library's inverter, Y = !A. It is a static gate of drive x1, and its pull-down and
pull-up paths are sized for R* = 10 kOhm at tt. In the glue block it makes the complement of the
read-bypass select. The read tree of the macro takes it as its output inverter where the tree has an
even number of levels.

2. Ports
========

The ports are listed below in the order of the schematic's subcircuit and of the LEF.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - Y
     - output
     - complement of A
   * - A
     - input
     - data
   * - VDD, VSS
     - power and ground
     - Metal1 rails

A is a Metal1 rectangle of 0.40 by 0.60 um (0.240 um2) and Y one of 0.26 by 1.28 um (0.333 um2). The
smallest signal pin of sg13g2_inv_1 is its A pin of 0.104 um2.

3. Layout
=========

The cell is the recipe cells/zu_inv_x1/recipe.toml, the generator's inv gate sized with the tt
calibration. It was drawn by ``make views`` on a clean clone of commit e05539e. The cell is 3 sites wide (1.44 um by 3.78 um, 5.443 um2), as wide as sg13g2_inv_1, and uses
poly and Metal1 only. The devices are given below.

.. list-table::
   :header-rows: 1

   * - Device
     - Z for 10 kOhm
     - Drawn width
   * - MN_A
     - 0.81
     - 0.30 um (W0)
   * - MP_A
     - 1.47
     - 0.45 um

The nMOS is drawn at W0 because Z is never below 1. Its predicted path therefore lies below R*. The
pMOS width is rounded up to 0.01 um.

4. Timing and power
===================

4.1 Worst paths
---------------

The spec rows zu_inv_x1_pull_down and zu_inv_x1_pull_up of the sign-off hold the extracted worst paths
within 0.90 to 1.10 of their prediction at tt and ss. The bench is that of zu_rmux_x1, with 100 fF on
the output and a 20 ps input ramp. The figures below were measured by ``make inv-compare`` on a clean clone of
commit e05539e, with ``python -m zupitch.worstpath`` on the netlist that ``signoff extract`` wrote. The simulated paths are given in section 5 beside the
kit cell's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Network
     - Predicted
     - Simulated over predicted
   * - tt
     - pull-down
     - 8.12 kOhm
     - 1.013
   * - tt
     - pull-up
     - 9.80 kOhm
     - 1.032
   * - ss
     - pull-down
     - 13.80 kOhm
     - 1.013
   * - ss
     - pull-up
     - 15.83 kOhm
     - 1.008

4.2 Characterisation
--------------------

The timing and power tables of lib/ were written by ``make views`` on a clean clone of commit e05539e,
from the same extracted netlist. The grids, thresholds and definitions are those of the library's gates, given in the zupitch cell
datasheet, section 3.5. One corner takes 49 arc runs and one leakage run, and the characterisation
took 2.8 s at tt on 8 cores in that run. The Verilog model takes its path delays from the tt
table at the point of the table below.

The table below was written by ``python -m zupitch.compare --gate zu_inv_x1 sg13g2_inv_1 --lib-dir
lib``, the last step of ``make inv-compare``, in the same clone.

.. include:: inv_liberty.rst

zu_inv_x1 loads its input less, leaks less and takes less energy per transition than sg13g2_inv_1. It
is slower, as section 5 explains.

5. Comparison with sg13g2_inv_1
===============================

The kit's sg13g2_inv_1 has the same function and width. Its extracted netlist holds an nMOS of 0.74 um
and a pMOS of 1.12 um, which fill the strips of the row template. Both cells were extracted by
``signoff extract`` and run through the worst-path bench of section 4.1 by ``make inv-compare`` on a
clean clone of commit e05539e. The kit cell was run with ``--stick none --function '!A'``, because it has no prediction.

zu_inv_x1 is slower than sg13g2_inv_1 by design. Drive x1 is set for supply current and not to match
the kit, and each path of the cell is sized for 10 kOhm, about two and a half times the kit cell's.
The table below gives the worst paths of both cells and the ratio of zu_inv_x1 over sg13g2_inv_1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Network
     - zu_inv_x1
     - sg13g2_inv_1
     - Ratio
   * - tt
     - pull-down
     - 8.23 kOhm
     - 3.37 kOhm
     - 2.44
   * - tt
     - pull-up
     - 10.11 kOhm
     - 4.20 kOhm
     - 2.41
   * - ss
     - pull-down
     - 13.98 kOhm
     - 5.58 kOhm
     - 2.51
   * - ss
     - pull-up
     - 15.96 kOhm
     - 6.54 kOhm
     - 2.44

The delay ratios of section 4.2 are smaller than the path ratios. At an input slew of 0.0966 ns, part
of each delay is set by the input edge, which is the same for both cells.

6. Open items
=============

No item of the cell is open. The drawn checks, logic, liberty, arcs, its worst-path spec rows and
``make pinaccess`` run in CI, and tests/test_icarus.py compares its zero-delay model with the kit's
model of sg13g2_inv_1 for both input values.
