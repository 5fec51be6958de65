Sizing of judcel_th22_1
=======================

Written by ``python -m judcel.sizing_threshold`` from the schematic netlist with the kit's combined
models, at tt (1.8 V, 25 C) and ss (1.6 V, 100 C). Y drives fan-out 4: four
judcel_inv_1 inputs from their extracted netlist and 1 fF of wire for each. The inputs
ramp in 100 ps (20% to 80%). Rise and fall are the slower of A and B switching last, and
the skew is their difference as a share of their mean.

Each row of the layout is one diffusion island, so all nfets share one width and all
pfets another, and the feedback and hold devices are as wide as the set and reset
devices. They still cannot outvote a set or reset: each hold network is off whenever the
opposite set or reset network conducts, and the two meet only while an input is between
the rails. Each point steps A and B through 00, 01, 11, 10, 00, 10, 11, 01 and 00, 5 ns a
step, and a point where Y ends a step away from the level that the set, reset or hold
asks for is refused. 25 of the 25 points passed at both corners. The
ten with the least skew are listed, and the first is kept.

.. list-table::
   :header-rows: 1

   * - W nfet (um)
     - W pfet (um)
     - tt skew (%)
     - ss skew (%)
   * - 0.42
     - 0.77
     - 4.4
     - 5.8
   * - 0.42
     - 0.75
     - 4.2
     - 6.0
   * - 0.42
     - 0.63
     - 2.6
     - 6.2
   * - 0.42
     - 0.65
     - 3.0
     - 6.2
   * - 0.42
     - 0.7
     - 3.7
     - 6.2
   * - 0.45
     - 0.77
     - 5.0
     - 6.9
   * - 0.45
     - 0.75
     - 4.9
     - 7.0
   * - 0.45
     - 0.63
     - 3.2
     - 7.1
   * - 0.45
     - 0.65
     - 3.6
     - 7.2
   * - 0.45
     - 0.7
     - 4.4
     - 7.3

The kept point:

.. list-table::
   :header-rows: 1

   * - Corner
     - FO4 rise (ps)
     - FO4 fall (ps)
     - Rise / fall
   * - tt
     - 251.0
     - 262.2
     - 0.957
   * - ss
     - 360.3
     - 381.9
     - 0.944
