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
     - tt skew (%)
     - ss skew (%)
   * - 0.84
     - 0.42
     - 0.5
     - 0.84
     - 1
     - 0.42
     - 3.9
     - 2.4
   * - 0.84
     - 0.5
     - 0.42
     - 0.84
     - 1
     - 0.42
     - 5.4
     - 4.4
   * - 0.96
     - 0.5
     - 0.5
     - 0.64
     - 0.84
     - 0.42
     - 2.6
     - 5.9
   * - 0.96
     - 0.5
     - 0.5
     - 0.84
     - 1
     - 0.42
     - 6.1
     - 3.5
   * - 0.96
     - 0.5
     - 0.42
     - 0.64
     - 0.84
     - 0.42
     - 5.8
     - 7.2
   * - 0.96
     - 0.5
     - 0.42
     - 0.84
     - 1
     - 0.42
     - 7.0
     - 7.6
   * - 0.84
     - 0.42
     - 0.5
     - 0.64
     - 0.84
     - 0.42
     - 4.8
     - 8.2
   * - 0.84
     - 0.42
     - 0.42
     - 0.64
     - 0.84
     - 0.42
     - 3.9
     - 8.3
   * - 0.74
     - 0.42
     - 0.42
     - 0.84
     - 1
     - 0.42
     - 8.3
     - 3.7
   * - 0.84
     - 0.42
     - 0.42
     - 0.84
     - 1
     - 0.42
     - 4.8
     - 8.6

The kept point, in ps:

.. list-table::
   :header-rows: 1

   * - Corner
     - T(OUT)
     - T(OUTB)
     - OUT rise
     - OUTB rise
   * - tt
     - 263.4
     - 265.3
     - 184.3
     - 191.7
   * - ss
     - 449.9
     - 439.3
     - 222.3
     - 224.8
