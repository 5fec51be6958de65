EDCVSL Type II AND4
===================

``judcel_edcvsl2_and4_1`` is the Type II gate of the EDCVSL paper (Design of Enhanced
Differential Cascode Voltage Switch Logic (EDCVSL) Circuits for High Fan-in Gate, Section 3
and Fig. 6), drawn as a 4-input AND/NAND with a series tree. It keeps the DCVSL reference's
precharge devices, keepers, accelerators and true tree, and replaces the whole complement
tree by one nfet, M9, whose gate is XB, the other rail's intermediate node. The inputs are
single-rail, so a block needs no complements for it.

While CLK is low, M1 and M2 precharge OUT and OUTB, and M10 and M11 precharge the
intermediate nodes X and XB, all to VDD. When CLK rises with A, B, C and D all 1, the true
tree pulls XB and OUTB down, M9 turns off and M6 cuts OUT from its path. With any input 0
the tree stays off, XB stays at VDD, and M9 pulls X and then OUT down through M6 and M7. Once
OUT has fallen, M12 holds XB at VDD for the rest of the evaluation. M9 conducts at the start
of every evaluation, so OUT dips briefly even when OUTB is the rail that falls.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A, B, C, D
     - input
     - data, single-rail
   * - CLK
     - input
     - precharge while low, evaluate while high
   * - OUT
     - output
     - !CLK | A&B&C&D
   * - OUTB
     - output
     - !CLK | !(A&B&C&D)
   * - VPWR, VGND, VPB, VNB
     - inout
     - supplies and wells

As for the DCVSL reference, the data must be set while CLK is low and must not move while
CLK is high. Each output needs at least 15 fF of load (section Race and other load).

Devices
-------

Device names follow the paper's figures, with M10 to M12 added. Every device has
L = 0.15 um, and the widths come from ``python -m judcel.sizing judcel_edcvsl2_and4_1``
(the sizing report of the cell, doc/sizing_edcvsl2_and4.rst).

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Between
     - Gate
     - W (um)
   * - M1, M2
     - pfet_01v8
     - VPWR to OUT, VPWR to OUTB
     - CLK
     - 0.84, 1.0
   * - M3, M4
     - pfet_01v8
     - VPWR to OUT, VPWR to OUTB
     - OUTB, OUT
     - 0.42
   * - M10, M11
     - pfet_01v8
     - VPWR to X, VPWR to XB
     - CLK
     - 0.42, 0.64
   * - M12
     - pfet_01v8
     - VPWR to XB
     - OUT
     - 0.42
   * - M5
     - nfet_01v8
     - OUTB to XB
     - OUT
     - 0.84
   * - M6
     - nfet_01v8
     - OUT to X
     - OUTB
     - 0.6
   * - MA, MB, MC, MD
     - nfet_01v8
     - XB to foot_t, in series
     - A, B, C, D
     - 1.0
   * - M8
     - nfet_01v8
     - foot_t to VGND
     - CLK
     - 1.0
   * - M9
     - nfet_01v8
     - X to foot_c
     - XB
     - 0.42
   * - M7
     - nfet_01v8
     - foot_c to VGND
     - CLK
     - 0.42

Departure from the paper's Fig. 6
---------------------------------

In the paper's Type II, XB is precharged only through M5, so it starts each evaluation one
nfet threshold below VDD, and it floats once M5 turns off. On SKY130 that costs M9 most of
its drive. M9's own gate is most of XB's capacitance, so XB sags while X and OUT fall, and
the weak M9 must be made wide to bring OUT down in time at ss. We therefore precharge X and
XB to VDD through M10 and M11, and hold XB there with M12 once OUT has fallen. When the tree
conducts, OUT stays high, M12 stays off and XB falls with OUTB, so M12 never fights the tree.
The cell keeps the paper's Type II features: a series tree on single-rail inputs, and M9
gated from the other rail's intermediate node.

The generator still draws the paper's form (``python -m judcel.layout
judcel_edcvsl2_and4_paper``, with M10 to M12 left out and M9 as fingers of one width), and
``schematics/judcel_edcvsl2_and4_paper.sch`` is its schematic. It is no library cell. Both
forms are sized by the same sweep and bounds on their own schematic netlists
(doc/sizing_edcvsl2_and4.rst and doc/sizing_edcvsl2_and4_paper.rst). The figures below are
those of the point that each report takes, at fan-out 4 on the schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - This cell, tt
     - This cell, ss
     - Paper form, tt
     - Paper form, ss
   * - M9 (um)
     - 0.42
     - 0.42
     - 24 (20 fingers)
     - 24 (20 fingers)
   * - T(OUT) and T(OUTB) (ps)
     - 269.2 and 275.2
     - 460.3 and 459.7
     - 287.5 and 319.7
     - 582.5 and 542.2
   * - Worst skew at 100 ps edges (%)
     - 2.2
     - 3.9
     - 10.6
     - 7.2
   * - Worst skew over 50 and 200 ps edges (%)
     - 6.0
     - 5.0
     - 16.4
     - 9.3
   * - Other-load movement (%)
     - 4.9
     - 4.6
     - 5.4
     - 6.2
   * - Energy per cycle (fJ)
     - 82.5
     - 65.6
     - 125.8
     - 98.4

No point of the paper form meets the bound on the clock edges or on the other load, and its
report takes the closest point under the end level alone. Its M9 needs 24 um of gate to
bring OUT within 10% of VDD at ss with 57 fF on the output, and that width is most of its
energy. Drawn by the same generator, the paper form is 49 sites wide against 15.

Layout
------

``python -m judcel.layout judcel_edcvsl2_and4_1`` (``judcel/cells/edcvsl.py``) draws the cell
15 sites wide (6.90 x 4.08 um, 28.2 um²), against the 21 sites of judcel_dcvsl_and4_1. Each diffusion
island carries one width. West to east:

.. list-table::
   :header-rows: 1

   * - Row
     - Islands
   * - nfet
     - M6 (OUT, X), M9 over M7 as a two-high stack (X, VGND), the tree M8 to MA (VGND, XB),
       M5 (XB, OUTB)
   * - pfet
     - M3 and M4 (OUT, VPWR, OUTB) with M3 over M6, M10 over M7, M1 over M8, M11 over MB,
       M2, M12 over M5

M10 and M1 share their poly columns with the CLK footers M7 and M8. The four CLK pfets are
joined by a poly bar above their diffusion, under the VPWR rail, because the input contacts
leave no room for their gate contacts in the channel. The inputs are contacted in two rows,
D and B at y = 1.87 um and C and A at y = 2.40 um. All wires lie on the sky130hd tracks:

- X: M6 and M9 on li1 at y = 0.51 um, and M9's column up to M10.
- XB: the tree and M5 on li1 at y = 0.51 um, M5's column up into M12's, and met1 from M9's
  gate contact to M11 and to the tree.
- OUT: the M6 and M3 drains on the li1 track at x = 0.23 um, li1 to M4's gate, and met1 along
  y = 3.57 um to M1 and down to the M5 and M12 gate.
- OUTB: the M6 and M3 gate, M4, M2 and M5 on met1 along y = 0.85 um, the other side of the
  cell from OUT.

The netlist that ``signoff extract`` writes holds 0.45 fF between OUT and OUTB and 2.2 fF of
wiring on XB. ``python -m judcel.landings`` on the built GDS counts two landings for each
input and CLK, three for OUT and four for OUTB.

Skew
----

``benches/skew_edcvsl2_and4.sp`` (written by ``python -m judcel.benches``) is the DCVSL
reference's bench with single-rail inputs: three copies of the cell, on 100 MHz clocks of
100, 50 and 200 ps edges, each with four judcel_inv_1 inputs and 4 fF of wire on each
output, and every vector measured twice, once after an f = 0 and an f = 1 cycle and once
after the reverse. ``python3 -m judcel.skew`` keeps the slowest vector of each rail. The
100 ps copy has a supply of its own, whose energy per cycle over the whole sequence is
printed as ``energy_fj``. The figures of ``signoff sim signoff/judcel.toml
skew_edcvsl2_and4 --corner tt`` and ``--corner ss`` on the extracted layout, beside those of
the DCVSL reference (doc/dcvsl.rst, section Skew):

.. list-table::
   :header-rows: 1

   * - Figure
     - EDCVSL tt
     - EDCVSL ss
     - DCVSL tt
     - DCVSL ss
   * - T(OUT), ps
     - 285.6
     - 504.2
     - 320.1
     - 568.8
   * - T(OUTB), ps
     - 280.9
     - 486.3
     - 337.0
     - 592.7
   * - fall skew, %
     - 1.65
     - 3.61
     - 5.16
     - 4.12
   * - OUT rise, ps
     - 150.9
     - 189.5
     - 159.8
     - 198.2
   * - OUTB rise, ps
     - 144.1
     - 173.9
     - 157.3
     - 190.0
   * - rise skew, %
     - 4.65
     - 8.58
     - 1.60
     - 4.21
   * - worst fall skew over the edges, % (edge)
     - 6.32 (200 ps)
     - 8.66 (200 ps)
     - 6.79 (50 ps)
     - 5.36 (50 ps)
   * - worst rise skew over the edges, % (edge)
     - 4.95 (50 ps)
     - 9.37 (50 ps)
     - 1.64 (50 ps)
     - 4.63 (50 ps)
   * - energy per cycle, fJ
     - 84.2
     - 66.7
     - 95.2
     - 76.5

Every row holds at both corners. The slowest fall of the EDCVSL gate takes 0.85 times that
of the DCVSL reference at tt and at ss, and its energy per cycle is 0.88 and 0.87 times the
reference's. The reference precharges its series nodes as well as X and XB by pfets, which
the Type II does not (section Clock stopped low), and those nodes swing fully in its
evaluations. The Type II's precharge rises are faster than the reference's.

On the schematic, the signed fall skew of the cell moves by about 35 points over fan-out 1 to
5 (the last table of the sizing report): the tree side and the M9 side have different
slopes. That spread is a stretch figure and gates nothing.

Race and other load
-------------------

``python -m judcel.race judcel_edcvsl2_and4_1`` is the race bench (finding 3 of the design
review) and the other-load bench (case 4 of the second review). signoff runs it once for each
corner as the bench ``race_edcvsl2_and4``. It writes its own deck, because it reads the load
bounds from the committed Liberty of the corner and the droop limit, VDD - Vtp, from the Vtp
bench at that corner, the limit that the constraint search also uses. Each of the 16 vectors
runs twice, once right after a cycle that drops the other rail and once right after one that
drops its own, and each with each output at its ``min_capacitance`` and its
``max_capacitance``, in all four pairs. It prints ``right`` (1 when both rails end right in
every case), ``droop_margin_mv`` (the least margin of the rail that must stay high above the
droop limit) and ``other_load_pct`` (the largest difference of a fall, with the other rail at
either bound, from the Liberty delay at the rail's own load and a 0.1 ns clock slew, in the
history that the Liberty holds).

A light OUT dips deeper while M9 and the tree both conduct, and OUT is the gate of M5 on
OUTB's path, so OUTB falls later when OUT is lightly loaded. On the extracted cell with
15 fF on OUTB, OUTB's fall takes 293.1 ps with 15 fF on OUT and 275.7 ps with 90 fF at tt
(508.8 and 479.8 ps at ss). The characteriser therefore holds the other output at 25 fF
while it measures one output's tables, which puts the Liberty delay near the middle of that
range. ``min_capacitance`` is 15 fF on both outputs, the least load of the sizing's
other-load bound. The figures of ``signoff sim signoff/judcel.toml
race_edcvsl2_and4`` at each corner, with the committed Liberty:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Load bounds, OUT (fF)
     - 15 to 89.4
     - 15 to 45.9
   * - Load bounds, OUTB (fF)
     - 15 to 115
     - 15 to 64.4
   * - right
     - 1
     - 1
   * - droop_margin_mv (Vtp)
     - 610.7 (766.3 mV)
     - 529.7 (655.2 mV)
   * - other_load_pct
     - 4.50
     - 3.64

Timing views
------------

``python -m judcel.characterize`` writes the cell's Liberty at tt and ss, and
``python -m judcel.characterize.verilog`` its Verilog model, as for the DCVSL reference
(doc/characterization.rst). The inputs are single-rail, so no ``legal`` expression is
configured, and the vectors are the 16 codes of A to D; ``precharge = "!CLK"``. Figures of
the committed Liberty:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Load bounds, OUT and OUTB (fF)
     - 15 to 89.4, 15 to 115
     - 15 to 45.9, 15 to 64.4
   * - Data pin capacitance, A (fF)
     - 1.12
     - 1.11
   * - CLK capacitance (fF)
     - 7.2
     - 7.0
   * - Setup of A, rising and falling data (ns)
     - 0.500 and 0.156
     - 0.484 and 0.016
   * - Hold of A, rising and falling data (ns)
     - 2.691 and 2.621
     - 2.762 and 2.779
   * - cell_leakage_power (nW)
     - 0.223
     - 1.381
   * - FO4 T(OUT) and T(OUTB), from the tables (ps)
     - 294.4 and 278.8
     - 521.3 and 480.9

The FO4 figures are the tables read at a 0.1 ns clock slew and four judcel_inv_1 inputs with
4 fF of wire (14.5 fF at tt, 14.3 fF at ss, just under the ``min_capacitance``) by
``judcel.characterize.fo4.lookup``, with the other output at the held 25 fF. They lie within
3.5% of the skew bench's slowest vectors, whose other output carries fan-out 4.

A negative setup means the data may still arrive after CLK rises. The Verilog model writes
such a ``$setup`` as 0, since its no-change watch refuses any data edge while CLK is high.

Clock stopped low
-----------------

While CLK is low, the series nodes of the tree (t1, t2, t3 and foot_t) are charged from XB
through the tree's nfets. They reach about VDD - Vtn within the 5 ns precharge and go on
charging by subthreshold current for as long as CLK stays low. The first evaluation after a
long low phase therefore has more charge to remove than the evaluation that the characteriser
measures, and OUTB falls later than its table says. The bench ``stopped_edcvsl2_and4``
(doc/characterization.rst, section Clock stopped low) gives these figures at the corners,
with the committed Liberty:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - first_evaluation_pct (OUTB, 1111, 0.0531 ns, 15 fF, OUT at 15 fF)
     - 8.93
     - 8.96
   * - first_transition_pct
     - 5.99
     - 5.69

Both miss the project rows of 5% and are listed in ``signoff/pending``. About 4 points of the
delay figure come from OUT at its ``min_capacitance`` rather than at the held 25 fF (section
Race and other load), and the rest from the history. Precharging the series nodes to VDD by
CLK-gated pfets removes the history, but it slows the tree, and OUT dips further while M9
conducts. At the loads that the Liberty allows the cell still evaluates right, but OUTB's fall
then moves by about 12% over OUT's load range, against the 5% of the sizing bound and of the
other-load row (design review, finding 30), so the cell keeps its present form.

Clock stopped high
------------------

With the clock held high, every node of the evaluated state is driven. Where OUT has fallen,
M12 holds XB at VDD, so M9 keeps X and OUT low, and where OUTB has fallen, M3 holds OUT high
and the tree holds XB low. The characteriser takes the leakage of each state from its DC
operating point, and every output settles within 10% of its rail there.
