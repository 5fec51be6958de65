Sizing of judcel_edcvsl2_and4_1
===============================

Written by ``python -m judcel.sizing judcel_edcvsl2_and4_1`` from the schematic netlist, at
fan-out 4 (four judcel_inv_1 inputs from their extracted netlist and 1 fF of wire per fan-out
on each output). T(OUT) and T(OUTB) are each the slowest of their vectors, and so are the
precharge rises. Each row of the first table is one point of the sweep, with the larger of
the fall and rise skews at each corner.

Each point runs the f = 0 vectors ABCD = 0111, 1011, 1101 and 1110, which cut the series
tree at each of its four places. Each of them follows a cycle with ABCD = 1111, after which
M5 must charge XB again, and is followed by one, in which OUTB falls and then rises. The
skew bench of the DCVSL AND4 precedes each vector by 0000 and 1111 only, so it never starts
an OUTB fall with the tree nodes left high by 1110, as this sweep does.

A second copy of the cell at ss drives 16 judcel_inv_1 inputs and 16 fF of wire on each
output, four times fan-out 4. It stands in for the largest load that the cell's Liberty will
allow, since the cell is not characterised yet. With the 2.58 fF input capacitance of
judcel_inv_1 in the committed ss Liberty, this is 57 fF on each output, above the
max_capacitance of both DCVSL AND4 outputs in that file (47.8 fF on OUT, 55.1 fF on OUTB).
OUT must be within 10% of VDD (160 mV) when CLK starts to fall, the last instant
of the evaluation. A point that misses this bound is refused whatever its skews, and
193 of the 288 points missed it.

Each island below will carry one width in the layout. M9 is counted in whole fingers of
1.2 um, drawn as mult on the schematic symbol.

.. list-table::
   :header-rows: 1

   * - Island
     - Devices
   * - tree
     - MA, MB, MC, MD, M8, M7
   * - accelerator_outb
     - M5
   * - accelerator_out
     - M6
   * - current_source
     - M9
   * - precharge_out
     - M1
   * - precharge_outb
     - M2
   * - keeper
     - M3, M4

The sweep held 288 points. The ten best that meet the bound are listed, and the first
is kept.

.. list-table::
   :header-rows: 1

   * - W tree (um)
     - W accelerator_outb (um)
     - W accelerator_out (um)
     - W current_source (um)
     - W precharge_out (um)
     - W precharge_outb (um)
     - W keeper (um)
     - tt skew (%)
     - ss skew (%)
     - OUT low at ss (mV)
   * - 0.5
     - 1.26
     - 0.84
     - 24
     - 1
     - 1
     - 0.42
     - 3.9
     - 3.5
     - 81.1
   * - 0.5
     - 0.84
     - 0.84
     - 24
     - 1
     - 1
     - 0.42
     - 4.6
     - 5.1
     - 148.5
   * - 0.42
     - 1.26
     - 0.64
     - 24
     - 1
     - 1.1
     - 0.42
     - 5.7
     - 4.4
     - 146.4
   * - 0.5
     - 1.26
     - 0.64
     - 24
     - 1
     - 1.1
     - 0.42
     - 3.9
     - 5.7
     - 87.8
   * - 0.42
     - 1.26
     - 0.64
     - 24
     - 1
     - 1
     - 0.42
     - 5.7
     - 5.1
     - 136.5
   * - 0.5
     - 0.84
     - 0.84
     - 24
     - 1
     - 0.9
     - 0.42
     - 5.4
     - 6.0
     - 140.4
   * - 0.5
     - 1.26
     - 0.64
     - 24
     - 1
     - 1
     - 0.42
     - 5.1
     - 6.6
     - 81.6
   * - 0.6
     - 1.26
     - 1.2
     - 24
     - 1
     - 1
     - 0.42
     - 2.8
     - 7.6
     - 52.1
   * - 0.5
     - 1.26
     - 1.2
     - 24
     - 1
     - 0.9
     - 0.42
     - 8.0
     - 5.5
     - 79.4
   * - 0.5
     - 0.84
     - 0.64
     - 24
     - 1
     - 1
     - 0.42
     - 0.6
     - 8.1
     - 148.0

23 of the points that meet the bound keep both skews below 10% at tt and ss.
The tt-only optimum is the point with the least worst skew at tt alone, under the same
bound. The widths of both points and their figures follow, with delays in ps.

.. list-table::
   :header-rows: 1

   * - Island
     - Kept (um)
     - tt-only optimum (um)
   * - tree
     - 0.5
     - 0.5
   * - accelerator_outb
     - 1.26
     - 0.84
   * - accelerator_out
     - 0.84
     - 0.64
   * - current_source
     - 24
     - 24
   * - precharge_out
     - 1
     - 1
   * - precharge_outb
     - 1
     - 1
   * - keeper
     - 0.42
     - 0.42

.. list-table::
   :header-rows: 1

   * - Point
     - Corner
     - T(OUT)
     - T(OUTB)
     - OUT rise
     - OUTB rise
     - Fall skew (%)
     - Rise skew (%)
   * - kept
     - tt
     - 453.9
     - 471.9
     - 262.5
     - 265.5
     - 3.9
     - 1.1
   * - kept
     - ss
     - 896.0
     - 864.8
     - 306.2
     - 309.3
     - 3.5
     - 1.0
   * - tt-only
     - tt
     - 490.1
     - 492.5
     - 246.6
     - 248.0
     - 0.5
     - 0.6
   * - tt-only
     - ss
     - 971.8
     - 896.4
     - 282.0
     - 285.0
     - 8.1
     - 1.0

At the kept point the slowest OUT fall is ABCD = 1110 at tt and 1110 at ss.
With four times fan-out 4 at ss, OUT ends the evaluation at 81.1 mV at the kept point
(ABCD = 1110) and at 148.0 mV at the tt-only optimum.
