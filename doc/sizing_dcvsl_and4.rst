Sizing of judcel_dcvsl_and4_1
=============================

Written by ``python -m judcel.sizing`` from the schematic netlist, at fan-out 4 (four judcel_inv_1
inputs from their extracted netlist and 1 fF of wire per fan-out on each output). Each
row is one point of the sweep, with the larger of the fall and rise skews at each corner.
The sweep held 108 points; the ten best are listed, and the first is kept.

.. list-table::
   :header-rows: 1

   * - W true (um)
     - W complement (um)
     - W accelerator (um)
     - W precharge_out (um)
     - W precharge_outb (um)
     - W keeper (um)
     - W inner_precharge (um)
     - tt skew (%)
     - ss skew (%)
   * - 0.96
     - 0.42
     - 0.5
     - 0.64
     - 0.84
     - 0.42
     - 0.42
     - 1.0
     - 3.2
   * - 0.96
     - 0.5
     - 0.42
     - 0.84
     - 1
     - 0.42
     - 0.42
     - 5.4
     - 3.9
   * - 0.96
     - 0.5
     - 0.42
     - 0.64
     - 0.84
     - 0.42
     - 0.42
     - 4.1
     - 5.4
   * - 0.84
     - 0.42
     - 0.42
     - 0.84
     - 1
     - 0.42
     - 0.42
     - 5.9
     - 2.3
   * - 0.96
     - 0.42
     - 0.5
     - 0.84
     - 1
     - 0.42
     - 0.42
     - 6.9
     - 3.8
   * - 0.84
     - 0.42
     - 0.42
     - 0.64
     - 0.84
     - 0.42
     - 0.42
     - 6.3
     - 7.6
   * - 0.96
     - 0.42
     - 0.42
     - 0.64
     - 0.84
     - 0.42
     - 0.42
     - 4.7
     - 8.6
   * - 0.96
     - 0.42
     - 0.42
     - 0.84
     - 1
     - 0.42
     - 0.42
     - 6.9
     - 9.1
   * - 0.84
     - 0.42
     - 0.5
     - 0.84
     - 1
     - 0.42
     - 0.42
     - 9.7
     - 7.9
   * - 0.84
     - 0.42
     - 0.5
     - 0.64
     - 0.84
     - 0.42
     - 0.42
     - 10.1
     - 8.4

The kept point, in ps:

.. list-table::
   :header-rows: 1

   * - Corner
     - T(OUT)
     - T(OUTB)
     - OUT rise
     - OUTB rise
   * - tt
     - 301.9
     - 299.1
     - 176.8
     - 178.6
   * - ss
     - 522.5
     - 507.3
     - 224.4
     - 217.3
