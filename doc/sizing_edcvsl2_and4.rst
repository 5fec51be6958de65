Sizing of judcel_edcvsl2_and4_1
===============================

Written by ``python -m judcel.sizing judcel_edcvsl2_and4_1`` from the schematic netlist. Fan-out 4 is four
judcel_inv_1 inputs from their extracted netlist and 1 fF of wire per fan-out on each output,
with 100 ps clock edges (20-80%). T(OUT), T(OUTB) and the precharge rises are each the slowest
of the f = 0 vectors ABCD = 0111, 1011, 1101 and 1110, which cut the series tree at each of its
places, each between two cycles with ABCD = 1111. A skew is the larger of the fall and rise
skews at a corner.

Every one of the 144 points runs first at fan-out 4, with a second copy of the cell that carries
57 fF on each output, the stand-in for the largest load that the Liberty will allow. OUT
must end the evaluation within 10% of VDD (160 mV) at ss on that copy, read as CLK starts to
fall, and 0 points miss it. The energy is the supply energy per cycle of the fan-out 4 copy,
loads' charge included, over the cycles after the first.

The 30 points with the least skew that meet the end level run again with more copies:
at fan-out 4 with clock edges of 50 ps and 200 ps, where both skews must stay below 10% at
each corner, and each output at fan-out 4 with the other output at 15 fF and at 57 fF (plain
capacitors), where neither fall may move by more than 5% of the faster of the two.

Among the points kept, those within 1 point of the least skew compete on energy at tt, and the one
with the least energy is taken.

Each island carries one width in the layout.

.. list-table::
   :header-rows: 1

   * - Island
     - Devices
   * - tree
     - MA, MB, MC, MD, M8
   * - accelerator_outb
     - M5
   * - accelerator_out
     - M6
   * - current_source
     - M9, M7
   * - precharge_out
     - M1
   * - precharge_outb
     - M2
   * - keeper
     - M3, M4
   * - x_precharge
     - M10
   * - xb_precharge
     - M11
   * - xb_keeper
     - M12

The 30 points of the second run, by skew, with the bound that refuses each (other load and
edges give the worse corner):

.. list-table::
   :header-rows: 1

   * - W tree (um)
     - W accelerator_outb (um)
     - W accelerator_out (um)
     - W current_source (um)
     - W precharge_out (um)
     - W xb_precharge (um)
     - tt skew (%)
     - ss skew (%)
     - Edges (%)
     - Other load (%)
     - OUT end at ss (mV)
     - Energy tt (fJ)
     - Verdict
   * - 1
     - 0.84
     - 0.6
     - 0.42
     - 1
     - 0.84
     - 3.2
     - 1.3
     - 7.2
     - 4.9
     - 11.6
     - 83.0
     - kept
   * - 1
     - 1.26
     - 0.6
     - 0.42
     - 1
     - 0.84
     - 2.7
     - 3.5
     - 8.0
     - 4.9
     - 12.1
     - 85.1
     - kept
   * - 1.2
     - 1.26
     - 0.42
     - 0.6
     - 0.84
     - 0.64
     - 3.8
     - 0.9
     - 4.8
     - 7.6
     - 4.3
     - 88.8
     - other load
   * - 1
     - 0.84
     - 0.6
     - 0.42
     - 0.84
     - 0.64
     - 2.2
     - 3.9
     - 6.0
     - 4.9
     - 11.9
     - 82.5
     - taken
   * - 1
     - 1.26
     - 0.6
     - 0.42
     - 0.84
     - 0.64
     - 3.0
     - 4.8
     - 9.2
     - 4.9
     - 12.4
     - 84.6
     - kept
   * - 0.84
     - 1.26
     - 0.42
     - 0.42
     - 1
     - 0.84
     - 5.0
     - 2.4
     - 8.4
     - 5.3
     - 25.8
     - 81.9
     - other load
   * - 1.2
     - 1.26
     - 0.42
     - 0.6
     - 1
     - 0.84
     - 5.2
     - 3.2
     - 6.5
     - 7.6
     - 4.3
     - 89.3
     - other load
   * - 0.84
     - 0.84
     - 0.42
     - 0.42
     - 0.84
     - 0.42
     - 5.6
     - 1.5
     - 8.4
     - 4.9
     - 26.3
     - 78.9
     - kept
   * - 0.84
     - 1.26
     - 0.42
     - 0.42
     - 0.84
     - 0.64
     - 4.2
     - 6.3
     - 7.5
     - 5.3
     - 26.2
     - 81.4
     - other load
   * - 0.84
     - 1.26
     - 0.42
     - 0.42
     - 1
     - 0.64
     - 6.4
     - 4.9
     - 7.7
     - 5.1
     - 26.5
     - 81.6
     - other load
   * - 1.2
     - 0.84
     - 0.42
     - 0.6
     - 0.84
     - 0.64
     - 7.1
     - 6.7
     - 10.5
     - 7.7
     - 4.1
     - 86.7
     - other load
   * - 0.84
     - 0.84
     - 0.42
     - 0.42
     - 1
     - 0.64
     - 7.2
     - 3.0
     - 10.5
     - 5.0
     - 25.5
     - 79.4
     - other load
   * - 1.2
     - 0.84
     - 0.42
     - 0.6
     - 1
     - 0.84
     - 7.7
     - 7.4
     - 11.2
     - 7.7
     - 4.1
     - 87.2
     - other load
   * - 0.84
     - 1.26
     - 0.42
     - 0.42
     - 0.84
     - 0.42
     - 7.7
     - 4.3
     - 9.2
     - 4.9
     - 27.3
     - 81.0
     - kept
   * - 1.2
     - 1.26
     - 0.42
     - 0.6
     - 0.84
     - 0.84
     - 3.8
     - 8.0
     - 8.9
     - 8.0
     - 4.2
     - 89.1
     - other load
   * - 0.84
     - 1.26
     - 0.6
     - 0.42
     - 0.84
     - 0.42
     - 8.2
     - 5.7
     - 11.0
     - 4.9
     - 13.2
     - 81.9
     - clock edges
   * - 0.84
     - 0.84
     - 0.42
     - 0.42
     - 0.84
     - 0.64
     - 8.5
     - 8.0
     - 12.0
     - 5.3
     - 25.2
     - 79.3
     - other load
   * - 1
     - 0.84
     - 0.6
     - 0.42
     - 1
     - 0.64
     - 8.5
     - 6.6
     - 10.2
     - 4.6
     - 12.0
     - 82.7
     - clock edges
   * - 1
     - 0.84
     - 0.42
     - 0.42
     - 1
     - 0.84
     - 3.8
     - 8.8
     - 12.5
     - 4.9
     - 24.7
     - 82.1
     - clock edges
   * - 0.84
     - 0.84
     - 0.42
     - 0.42
     - 1
     - 0.84
     - 9.3
     - 5.1
     - 13.0
     - 5.3
     - 24.7
     - 79.8
     - other load
   * - 1
     - 1.26
     - 0.6
     - 0.42
     - 0.84
     - 0.84
     - 6.0
     - 9.4
     - 10.4
     - 5.2
     - 12.0
     - 84.9
     - other load
   * - 1.2
     - 0.84
     - 0.42
     - 0.6
     - 0.84
     - 0.84
     - 9.0
     - 9.5
     - 12.8
     - 8.1
     - 4.0
     - 87.0
     - other load
   * - 1
     - 0.84
     - 0.6
     - 0.42
     - 0.84
     - 0.42
     - 9.7
     - 6.1
     - 11.5
     - 4.5
     - 12.6
     - 82.1
     - clock edges
   * - 0.84
     - 1.26
     - 0.6
     - 0.42
     - 1
     - 0.64
     - 9.7
     - 8.4
     - 13.6
     - 5.1
     - 12.6
     - 82.4
     - other load
   * - 1
     - 0.84
     - 0.42
     - 0.42
     - 0.84
     - 0.64
     - 4.5
     - 9.7
     - 13.5
     - 4.9
     - 25.1
     - 81.7
     - clock edges
   * - 1
     - 1.26
     - 0.6
     - 0.42
     - 1
     - 0.64
     - 10.0
     - 8.7
     - 12.0
     - 4.7
     - 12.6
     - 84.8
     - clock edges
   * - 1
     - 0.84
     - 0.6
     - 0.42
     - 0.84
     - 0.84
     - 6.7
     - 10.5
     - 11.8
     - 5.1
     - 11.4
     - 82.8
     - other load
   * - 1.2
     - 0.84
     - 0.6
     - 0.42
     - 0.84
     - 0.84
     - 7.3
     - 10.6
     - 15.3
     - 4.6
     - 11.4
     - 85.9
     - clock edges
   * - 0.84
     - 1.26
     - 0.6
     - 0.42
     - 0.84
     - 0.64
     - 10.9
     - 9.8
     - 15.1
     - 5.3
     - 12.5
     - 82.3
     - other load
   * - 1.2
     - 0.84
     - 0.42
     - 0.6
     - 1
     - 0.64
     - 10.9
     - 8.6
     - 13.0
     - 7.3
     - 4.2
     - 86.9
     - other load

Every point holds precharge_outb at 1 um, keeper at 0.42 um, x_precharge at 0.42 um, xb_keeper at 0.42 um.

The point taken, with delays in ps:

.. list-table::
   :header-rows: 1

   * - Corner
     - T(OUT)
     - T(OUTB)
     - OUT rise
     - OUTB rise
     - Fall skew (%)
     - Rise skew (%)
     - Edges (%)
     - Other load (%)
     - Energy (fJ)
   * - tt
     - 269.2
     - 275.2
     - 144.2
     - 144.0
     - 2.2
     - 0.1
     - 6.0
     - 4.9
     - 82.5
   * - ss
     - 460.3
     - 459.7
     - 177.8
     - 171.0
     - 0.1
     - 3.9
     - 5.0
     - 4.6
     - 65.6

Its widths:

.. list-table::
   :header-rows: 1

   * - Island
     - W (um)
   * - tree
     - 1
   * - accelerator_outb
     - 0.84
   * - accelerator_out
     - 0.6
   * - current_source
     - 0.42
   * - precharge_out
     - 0.84
   * - precharge_outb
     - 1
   * - keeper
     - 0.42
   * - x_precharge
     - 0.42
   * - xb_precharge
     - 0.64
   * - xb_keeper
     - 0.42

Over fan-out 1 to 5 the signed fall skew of the point taken, (T(OUT) - T(OUTB)) over their mean,
moves as below. The spread is printed as a stretch figure and gates nothing.

.. list-table::
   :header-rows: 1

   * - Corner
     - FO1 (%)
     - FO2 (%)
     - FO3 (%)
     - FO4 (%)
     - FO5 (%)
     - Spread (points)
   * - tt
     - -32.5
     - -16.6
     - -7.9
     - -2.2
     - +1.9
     - 34.4
   * - ss
     - -31.2
     - -14.9
     - -5.8
     - +0.1
     - +4.4
     - 35.6
