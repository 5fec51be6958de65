Sizing of judcel_edcvsl2_and4_paper
===================================

Written by ``python -m judcel.sizing judcel_edcvsl2_and4_paper`` from the schematic netlist. Fan-out 4 is four
judcel_inv_1 inputs from their extracted netlist and 1 fF of wire per fan-out on each output,
with 100 ps clock edges (20-80%). T(OUT), T(OUTB) and the precharge rises are each the slowest
of the f = 0 vectors ABCD = 0111, 1011, 1101 and 1110, which cut the series tree at each of its
places, each between two cycles with ABCD = 1111. A skew is the larger of the fall and rise
skews at a corner.

Every one of the 27 points runs first at fan-out 4, with a second copy of the cell that carries
57 fF on each output, the stand-in for the largest load that the Liberty will allow. OUT
must end the evaluation within 10% of VDD (160 mV) at ss on that copy, read as CLK starts to
fall, and 0 points miss it. The energy is the supply energy per cycle of the fan-out 4 copy,
loads' charge included, over the cycles after the first.

The 27 points with the least skew that meet the end level run again with more copies:
at fan-out 4 with clock edges of 50 ps and 200 ps, where both skews must stay below 10% at
each corner, and each output at fan-out 4 with the other output at 15 fF and at 57 fF (plain
capacitors), where neither fall may move by more than 5% of the faster of the two.

No point meets every bound. The point taken is the one that the rule below picks among
those that meet the end level alone, and the table gives its misses.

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
     - M9
   * - footer
     - M7
   * - precharge_out
     - M1
   * - precharge_outb
     - M2
   * - keeper
     - M3, M4

The 27 points of the second run, by skew, with the bound that refuses each (other load and
edges give the worse corner):

.. list-table::
   :header-rows: 1

   * - W tree (um)
     - W accelerator_out (um)
     - W current_source (um)
     - tt skew (%)
     - ss skew (%)
     - Edges (%)
     - Other load (%)
     - OUT end at ss (mV)
     - Energy tt (fJ)
     - Verdict
   * - 0.84
     - 0.84
     - 24
     - 10.6
     - 7.2
     - 16.4
     - 6.2
     - 15.2
     - 125.8
     - taken, misses other load
   * - 0.84
     - 0.84
     - 12
     - 12.7
     - 12.9
     - 16.5
     - 6.3
     - 27.6
     - 102.8
     - other load
   * - 0.84
     - 1.2
     - 24
     - 17.6
     - 2.2
     - 24.2
     - 6.6
     - 19.5
     - 127.4
     - other load
   * - 0.84
     - 1.2
     - 12
     - 18.5
     - 9.1
     - 22.8
     - 7.2
     - 34.8
     - 104.3
     - other load
   * - 0.84
     - 1.2
     - 6
     - 11.8
     - 20.1
     - 20.2
     - 6.9
     - 96.3
     - 92.2
     - other load
   * - 0.84
     - 0.84
     - 6
     - 14.4
     - 23.2
     - 23.4
     - 6.3
     - 84.3
     - 90.6
     - other load
   * - 0.84
     - 0.42
     - 24
     - 15.5
     - 23.3
     - 25.2
     - 5.5
     - 11.9
     - 123.7
     - other load
   * - 0.84
     - 0.42
     - 12
     - 15.7
     - 25.2
     - 25.7
     - 5.7
     - 20.7
     - 100.9
     - other load
   * - 0.6
     - 0.42
     - 6
     - 31.5
     - 15.5
     - 35.0
     - 9.8
     - 52.6
     - 86.1
     - other load
   * - 1.2
     - 1.2
     - 24
     - 12.1
     - 32.2
     - 34.0
     - 7.0
     - 40.6
     - 130.0
     - other load
   * - 0.84
     - 0.42
     - 6
     - 18.6
     - 33.8
     - 34.2
     - 5.1
     - 64.9
     - 88.7
     - other load
   * - 1.2
     - 1.2
     - 12
     - 12.3
     - 36.8
     - 37.1
     - 7.5
     - 49.0
     - 108.3
     - other load
   * - 1.2
     - 0.84
     - 24
     - 18.8
     - 37.4
     - 38.9
     - 6.9
     - 31.2
     - 128.4
     - other load
   * - 1.2
     - 0.84
     - 12
     - 17.6
     - 40.8
     - 41.0
     - 7.1
     - 38.9
     - 106.8
     - other load
   * - 0.6
     - 0.42
     - 12
     - 42.5
     - 15.5
     - 47.9
     - 15.1
     - 14.6
     - 99.0
     - other load
   * - 0.6
     - 0.84
     - 6
     - 43.0
     - 11.4
     - 46.8
     - 11.2
     - 67.3
     - 88.0
     - other load
   * - 1.2
     - 1.2
     - 6
     - 18.9
     - 46.2
     - 47.2
     - 5.6
     - 99.2
     - 97.0
     - other load
   * - 0.6
     - 1.2
     - 6
     - 47.0
     - 14.1
     - 50.9
     - 11.7
     - 77.8
     - 89.5
     - other load
   * - 0.6
     - 0.42
     - 24
     - 47.9
     - 21.1
     - 58.4
     - 21.6
     - 6.5
     - 123.8
     - other load
   * - 1.2
     - 0.84
     - 6
     - 21.5
     - 49.1
     - 50.2
     - 5.1
     - 87.1
     - 95.4
     - other load
   * - 1.2
     - 0.42
     - 24
     - 35.3
     - 52.0
     - 52.6
     - 7.5
     - 19.9
     - 126.3
     - other load
   * - 1.2
     - 0.42
     - 12
     - 32.2
     - 53.4
     - 53.9
     - 6.1
     - 26.6
     - 104.8
     - other load
   * - 0.6
     - 0.84
     - 12
     - 57.4
     - 25.2
     - 63.3
     - 18.1
     - 17.4
     - 100.8
     - other load
   * - 1.2
     - 0.42
     - 6
     - 31.8
     - 59.2
     - 60.5
     - 4.2
     - 67.0
     - 93.5
     - clock edges
   * - 0.6
     - 1.2
     - 12
     - 62.7
     - 29.3
     - 68.8
     - 19.3
     - 21.8
     - 102.3
     - other load
   * - 0.6
     - 0.84
     - 24
     - 68.5
     - 37.7
     - 80.7
     - 29.9
     - 7.0
     - 125.7
     - other load
   * - 0.6
     - 1.2
     - 24
     - 76.9
     - 43.5
     - 89.4
     - 34.2
     - 9.2
     - 127.2
     - other load

Every point holds accelerator_outb at 1.26 um, footer at 1.2 um, precharge_out at 1 um, precharge_outb at 1 um, keeper at 0.42 um.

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
     - 287.5
     - 319.7
     - 271.9
     - 283.4
     - 10.6
     - 4.1
     - 16.4
     - 5.4
     - 125.8
   * - ss
     - 582.5
     - 542.2
     - 317.4
     - 332.1
     - 7.2
     - 4.5
     - 9.3
     - 6.2
     - 98.4

Its widths:

.. list-table::
   :header-rows: 1

   * - Island
     - W (um)
   * - tree
     - 0.84
   * - accelerator_outb
     - 1.26
   * - accelerator_out
     - 0.84
   * - current_source
     - 24
   * - footer
     - 1.2
   * - precharge_out
     - 1
   * - precharge_outb
     - 1
   * - keeper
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
     - +3.7
     - -1.5
     - -6.4
     - -10.6
     - -14.3
     - 18.1
   * - ss
     - +9.2
     - +9.7
     - +8.6
     - +7.2
     - +5.6
     - 4.1
