Block eq4
=========

``eq4`` is the block in which the cells prove that they route. It will become a dual-rail
4-bit equality checker on a ``judcel_buf_4`` clock tree that uses every cell of the
library. For now it holds the parts that the step 1 cells make and that later steps keep,
and the first clocked cell.

.. list-table::
   :header-rows: 1

   * - Part
     - Cells
     - Function now
   * - Clock tree
     - ``clk_root``, ``clk_leaf0``, ``clk_leaf1`` (``judcel_buf_4``)
     - the root drives both leaves, whose outputs are the block outputs ``clk_leaf[1:0]``
       until the clocked cells exist
   * - Complement stage
     - ``comp_a0`` to ``comp_b3`` (``judcel_inv_1``)
     - ``a_n = ~a`` and ``b_n = ~b``
   * - Tie
     - ``tie`` (``judcel_conb_1``)
     - ``tie_hi`` and ``tie_lo``
   * - Reducer
     - ``reduce_and`` (``judcel_dcvsl_and4_1``)
     - ``and_t`` and ``and_f``, the AND of ``a`` on both rails, clocked by ``clk_leaf[0]``,
       until the match rails of the full checker exist
   * - Taps and fills
     - ``judcel_tap_1``, ``judcel_fill_1``
     - placed by the flow

The inputs change while ``clk`` is low, so ``block/eq4.sdc`` constrains them to the falling
edge of the 10 ns clock.

Flow
----

``make block`` first checks that ``block/eq4.v`` uses every row cell and no unknown master
(``python -m judcel.block``), then ``python -m judcel.pnr`` runs ``block/pnr.tcl`` in OpenROAD
and merges the GDS. It refuses to start when a master's freshly built LEF or GDS is
missing, and names the cell.

The script reads the sky130hd technology LEF, our site and cell LEFs, and makes four rows
of ``judcel_12t`` in a 32.2 x 24.48 um die. The platform's ``make_tracks.tcl`` and
``setRC.tcl`` are sourced where they lie. OpenROAD's ``tapcell`` places ``judcel_tap_1`` at a
distance of 12 um, which puts a tap every 24 um in the inner rows and every 12 um in the top
and bottom rows, and it also places one at each end of every row as the endcap. No diffusion
can then lie more than about 12.2 um from a tap in its own row, against the kit's 15 um.
``python -m judcel.taps`` measures the farthest that any diffusion of a GDS lies, in a
straight line, from a tap of its own well. After the run of ``make block`` on this landing
it gave 6.06 um on ``build/block/eq4.gds``, and the run of ``tests/test_taps.py`` gave
6.06 um on ``tests/cases/taps_wide.v``, six rows of 100 um that ``tests/cases/taps_wide.tcl``
places with these settings but does not route. Both lie well inside the bound because a
tap in the next row ties the well that the two rows share. The power grid is a met1
follow-pin grid on the cell rails with met4 straps. Global and detailed
placement, fillers (``judcel_fill_1``), global and detailed routing follow, and the script
writes ``build/block/eq4.odb`` and ``eq4.def``. None of these steps takes a seed.

KLayout then reads the DEF with a layer map that ``judcel/pnr.py`` writes for the routing
layers, and puts each cell's GDS from ``build/gds`` in place of its LEF macro. The result
is ``build/block/eq4.gds``, which signoff's routed check takes with the odb.

``make sta`` prints OpenSTA's report of the block at tt and ss with our Liberty, and then
the worst setup and hold slack of each corner, and fails when it cannot find them. The
clock tree drives the CLK pin of ``judcel_dcvsl_and4_1``, and its setup and hold to CLK are
timed from the inputs, which the SDC launches at the falling edge of ``clk``. The run of
this landing gave a worst setup slack of 4.376 ns at tt and 4.331 ns at ss, and a worst
hold slack of 0.159 ns and 0.236 ns. The report is printed and gates nothing yet.

The Icarus test (``tests/test_block.py``) runs the block with every cell's Verilog model,
``judcel_dcvsl_and4_1`` included. The bench changes the inputs only while ``clk`` is low
and checks ``and_t`` and ``and_f`` at the end of each evaluation and each precharge.

Result
------

A run of ``make block`` on this landing gave a core of 375 um² at 34.9% utilisation
before fillers, and 344 um of signal wire (152 um on met1 and 192 um on met2), in 4 s of
OpenROAD on an 8-core machine. The picture is ``doc/eq4.png``, drawn by ``make picture``
from that GDS.

.. image:: eq4.png
