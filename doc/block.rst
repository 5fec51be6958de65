Block eq4
=========

``eq4`` is the block in which the cells prove that they route. It will become a dual-rail
4-bit equality checker on a ``judcel_buf_4`` clock tree that uses every cell of the
library. For now it holds the parts that the step 1 cells make and that later steps keep,
the clocked cells of steps 2 and 3, and the NCL agreement of step 4.

.. list-table::
   :header-rows: 1

   * - Part
     - Cells
     - Function now
   * - Clock tree
     - ``clk_root``, ``clk_leaf0``, ``clk_leaf1`` (``judcel_buf_4``)
     - the root drives both leaves, ``clk_leaf0`` clocks ``reduce_and`` and ``clk_leaf1``
       clocks ``reduce_and2``, and both leaves are also the block outputs ``clk_leaf[1:0]``
   * - Complement stage
     - ``comp_a0`` to ``comp_b3`` (``judcel_inv_1``)
     - ``a_n = ~a`` and ``b_n = ~b``
   * - Tie
     - ``tie`` (``judcel_conb_1``)
     - ``tie_hi`` and ``tie_lo``
   * - Reducers
     - ``reduce_and`` (``judcel_dcvsl_and4_1``), ``reduce_and2`` (``judcel_edcvsl2_and4_1``)
     - ``and_t`` and ``and_f``, the AND of ``a`` from both rails of ``a``, and ``and2_t`` and
       ``and2_f``, the same AND from the true rails alone, until the match rails of the full
       checker exist
   * - NCL rails
     - ``ncl_and_t``, ``ncl_and_f``, ``ncl_and2_t``, ``ncl_and2_f`` (``judcel_inv_1``)
     - the inverse of each precharged rail: both 0 (NULL) while ``clk`` is low, one of each
       pair 1 (DATA) once its reducer has evaluated
   * - Agreement
     - ``agree_rail_t``, ``agree_rail_f`` (``judcel_th22_1``)
     - ``agree_t`` and ``agree_f``: a rail rises once both reducers give it and falls once both
       have returned to NULL, and holds while they differ; where the two computations
       disagree, neither rail rises
   * - Taps and fills
     - ``judcel_tap_1``, ``judcel_fill_1``
     - placed by the flow

Constraints
-----------

``block/eq4.sdc`` times every input and output of the block against ``clk``, a 10 ns clock
that OpenSTA propagates through the ``judcel_buf_4`` tree. It adds 0.1 ns of clock
uncertainty, a 0.1 ns transition on every input and 5 fF on every output, 15 fF on
``and2_t`` and ``and2_f``, since the outputs of ``judcel_edcvsl2_and4_1`` need 15 fF at
least (its ``min_capacitance``, doc/edcvsl.rst). The four precharged rails stay block outputs
beside the agreement rails, so each also carries its port's load.

Each reducer precharges both outputs while CLK is low and evaluates while CLK is high, and
its data must not change while CLK is high. The inputs are therefore launched at the falling
edge of ``clk``. They change 1 ns after that edge, as in the Icarus bench, because the
reducers see the edge only after the tree, and a data edge before then would spoil the
evaluation that is still running.

The complement outputs, the tie outputs and the clock leaves are captured at the rising edge.
The four reducer outputs and the two agreement rails are captured at the falling edge
instead, since they hold the result
only from evaluation until precharge starts at that edge. Their Liberty arcs from CLK are
combinational, so without this OpenSTA would give them until the next rising edge, a whole
period after the launch.

Flow
----

``make block`` first checks that ``block/eq4.v`` uses every row cell and no unknown master
(``python -m judcel.block``), then ``python -m judcel.pnr`` runs ``block/pnr.tcl`` in OpenROAD
and merges the GDS. ``judcel.pnr`` routes the netlist given by ``--netlist`` with the SDC given
by ``--sdc``, and takes the design's name, and so the names of its outputs, from the
netlist's module. It refuses to start when a master's freshly built LEF or GDS is missing,
and names the cell.

The script takes its settings from the platform folder described below, which ``judcel.pnr``
reads through make, so every run of the block also tries the platform. It reads the sky130hd
technology LEF, our site and cell LEFs and the tt Liberty, and makes four rows of
``judcel_12t`` in a 32.2 x 24.48 um die. The platform's ``make_tracks.tcl`` and ``setRC.tcl``
are sourced where they lie. OpenROAD's ``tapcell`` places ``judcel_tap_1`` at a distance of
12 um, which puts a tap every 24 um in the inner rows and every 12 um in the top and bottom
rows, and it also places one at each end of every row as the endcap. No diffusion can then
lie more than about 12.2 um from a tap in its own row, against the kit's 15 um.
``python -m judcel.taps`` measures the farthest that any diffusion of a GDS lies, in a
straight line, from a tap of its own well. On the ``build/block/eq4.gds`` that ``make``
writes it gives 6.03 um, and ``tests/test_taps.py`` gives 6.06 um on
``tests/cases/taps_wide.v``, six rows of 100 um that ``tests/cases/taps_wide.tcl`` places
with these settings but does not route. Both lie well inside the bound because a tap in the
next row ties the well that the two rows share. The power grid is a met1 follow-pin grid on
the cell rails with met4 straps.

Global and detailed placement, fillers (``judcel_fill_1``), global and detailed routing
follow. OpenRCX then extracts the routed nets with sky130hd's ``rcx_patterns.rules`` into
``build/block/eq4.spef``. The rules hold one corner of wire RC, so the same SPEF serves tt
and ss. The script writes ``build/block/eq4.odb``, ``eq4.def`` and the routed netlist
``eq4_routed.v``, from which ``write_verilog -remove_cells`` drops every master of LEF class
CORE SPACER, CORE WELLTAP or ENDCAP, so that it holds only the cells that OpenSTA times.
None of these steps takes a seed.

KLayout then reads the DEF with a layer map that ``judcel/pnr.py`` writes for the routing
layers, and puts each cell's GDS from ``build/gds`` in place of its LEF macro. The result
is ``build/block/eq4.gds``, which signoff's routed check takes with the odb.

Timing
------

``make sta`` runs ``block/sta.tcl`` in OpenSTA on ``build/block/eq4_routed.v`` with
``eq4.spef``, once with the Liberty of each corner. The script reads the Liberty, the netlist,
the SPEF and the SDC from the variables ``LIBERTY``, ``NETLIST``, ``SPEF`` and ``SDC``, so a
test can point it at a copy. It prints the worst paths, the slack at every endpoint,
``report_clock_skew``, the arrival of the clock at each clocked cell, and the two lines
``worst setup slack`` and ``worst hold slack``. It fails on any of the checks below, and also
when an input is missing, a read fails or a report cannot be parsed.

.. list-table::
   :header-rows: 1

   * - Check
     - Fails when
   * - ``report_parasitic_annotation``
     - a net has no parasitics, or only some
   * - ``check_setup -verbose``
     - an endpoint is unconstrained, a port has no delay, a clock pin has no clock, or any
       other problem is found
   * - ``worst_slack``
     - the worst setup or hold slack is negative
   * - ``report_check_types -violators``
     - a max_transition, max_capacitance, min_capacitance or min_pulse_width limit is broken
   * - no-change, start of the window
     - ``find_timing_paths -rise_from [all_clocks]`` finds a path to a data pin of a clocked
       cell
   * - no-change, end of the window
     - the earliest arrival at such a pin comes before the latest fall of the cell's CLK

OpenSTA reads the nochange groups of the clocked cells but never checks them, so the script
does it itself. A data pin is a pin with a setup_rising check against a clock pin, found
from the cell's timing arcs. Data launched by a rising edge would change while CLK is high,
and ``find_timing_paths`` must find no such path. The end of the window is read from the pin
properties ``arrival_min_rise``, ``arrival_min_fall`` and ``arrival_max_fall``.

OpenSTA sees no launching register in the block, so ``report_clock_skew`` finds no pair of
clock pins and prints "No launch/capture paths found". The script therefore also gives the
arrival of the clock at the CLK pin of every clocked cell, and the skew as their spread.

A run of ``make sta`` after ``make`` gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Worst setup slack (ns)
     - 3.435, at ``reduce_and/D_N``
     - 3.410, at ``agree_f``
   * - Worst hold slack, at ``clk_leaf[0]`` (ns)
     - 0.109
     - 0.195
   * - Clock at ``reduce_and/CLK`` and ``reduce_and2/CLK``, rise and fall (ns)
     - 0.209 and 5.263, 0.215 and 5.268
     - 0.295 and 5.355, 0.303 and 5.363
   * - Clock skew over the clocked cells (ns)
     - 0.006
     - 0.008
   * - Earliest data change after CLK falls, at the data pins (ns)
     - 0.732
     - 0.637
   * - Falling-edge capture of ``agree_t`` and ``agree_f``, slack (ns)
     - 4.050 and 3.990
     - 3.536 and 3.410

At tt the worst setup slack is that of a complement pin of ``reduce_and``, which arrives
through a judcel_inv_1 and meets the DCVSL's setup of 0.578 ns for falling data; at ss it is
the agreement rail ``agree_f``, which waits for the slower reducer and then a judcel_inv_1
and a judcel_th22_1. The worst hold slack is that of a clock leaf, a port that sees the
rising edge 0.209 ns after ``clk`` against the 0.1 ns of uncertainty.

Platform for OpenROAD-flow-scripts
----------------------------------

``platform/judcel/config.mk`` describes the library in the variables of
OpenROAD-flow-scripts. It takes sky130hd's technology LEF, ``make_tracks.tcl``,
``setRC.tcl``, ``fastroute.tcl``, ``rcx_patterns.rules`` and KLayout technology where they
lie under ``$FLOW_HOME``, and our site, cell LEFs, Liberty and GDS from ``build/``, so run
``make`` first. The folder adds our own ``pdn.tcl`` and ``tapcell.tcl``, and a ``setRC.tcl``
that only sources sky130hd's, because the flow's detailed placement reads that file from the
platform folder whatever ``LAYER_PARASITICS_FILE`` says. Synthesis maps on the Liberty of
``CORNER`` (tt unless set), and OpenROAD times every corner of ``CORNERS`` (tt and ss). The
clocked gates are in ``DONT_USE_CELLS``, since synthesis would read their Liberty function as
plain logic with CLK as an input. A design instantiates them, as ``eq4`` instantiates
``reduce_and``.

A design points the flow at the folder from its own ``config.mk``:

.. code-block:: make

   export PLATFORM = judcel
   export PLATFORM_DIR = /path/to/judcel/platform/judcel

and runs ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/path/to/config.mk``. We tried this once
on this landing with a small design kept outside the repository, four inverters written as
``assign a_n = ~a``, a constant output and an instance of ``judcel_dcvsl_and4_1``, under
constraints like eq4's. The flow ran from Yosys to the merged GDS in 67 s, with no routing violation,
a worst setup slack of 3.18 ns over tt and ss, and no hold violation. CI does not run it.

Tests
-----

The Icarus test (``tests/test_block.py``) runs the block with every cell's Verilog model,
both clocked cells included. The bench changes the inputs only while ``clk`` is low and
checks every output, the four reducer outputs included, at the end of each evaluation and
each precharge of all 256 vectors. The same file builds bad blocks from the live netlist. For
each reducer, one with its CLK tied to ``tie_lo`` and one with its OUT and OUTB swapped must
fail the bench, and so must one whose true agreement rail takes the EDCVSL's false NCL rail.
The bench also watches both TH22s through every vector: an agreement rail may change only
while its two inputs agree, and the two reducers switch at different times, so the inputs
differ for a while in every evaluation and every precharge. It counts these spells and
prints the count, which must not be 0, since then no hold was tested. For ``reduce_and``, the first must also fail ``block/sta.tcl`` after routing, and one with an added
inverter must come out of the flow with that inverter routed, or be refused.

``tests/test_sta.py`` runs ``block/sta.tcl`` on the routed block at both corners, and on
copies made in the test's own folder that must fail. They are an SDC that leaves ``and_f``
unconstrained, an SDC that launches the inputs 1 ns after the rising edge, a Liberty whose
``judcel_dcvsl_and4_1`` evaluates in 6 ns, an SDC that loads ``and_t`` past its
max_capacitance, an SDC that leaves ``and2_t`` with no load of its own, below the
min_capacitance of ``judcel_edcvsl2_and4_1``, and a SPEF with one net left out. The 6 ns Liberty passes when the
clocked outputs are captured a whole period after the rising edge, which the test also
shows.

Result
------

A run of ``make`` places and routes the block in 18 s of OpenROAD on an 8-core machine. The
figures come from the commands named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Command
   * - Core area
     - 375 um²
     - ``initialize_floorplan`` (IFP-0102)
   * - Utilisation before fillers, cells and taps
     - 231 um², 62%
     - ``report_design_area`` after detailed placement
   * - Utilisation of the movable cells
     - 58.4%
     - ``global_placement`` (GPL-0019)
   * - Signal wire
     - 458 um, 205 um on met1, 243 um on met2 and 9.7 um on met3
     - ``report_wire_length -net * -summary`` (GRT-0279)
   * - Longest net
     - ``a[0]``, 32.0 um, 5.46 fF
     - ``report_wire_length -net * -detailed_route`` on ``eq4.odb`` and its ``*D_NET`` in ``eq4.spef``

The picture is ``doc/eq4.png``, drawn by ``make picture`` from the routed GDS.

.. image:: eq4.png
