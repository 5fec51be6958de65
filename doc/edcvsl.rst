EDCVSL Type II AND4
===================

``judcel_edcvsl2_and4_1`` is the Type II gate of the EDCVSL paper (Design of Enhanced
Differential Cascode Voltage Switch Logic (EDCVSL) Circuits for High Fan-in Gate, Section 3
and Fig. 6), drawn as a 4-input AND/NAND with a series tree. It keeps the DCVSL reference's
precharge devices, keepers, accelerators and true tree, and replaces the whole complement
tree by one nfet, M9, whose gate is XB, the other rail's intermediate node. The inputs are
single-rail, so a block needs no complements for it.

While CLK is low both outputs are precharged high, and XB charges through M5 to about
VDD - Vtn. When CLK rises with A, B, C and D all 1, the true tree pulls XB and OUTB down,
M9 turns off and M6 cuts OUT from its path. With any input 0 the tree stays off, XB stays
high, and M9 pulls OUT down through M6 and M7. M9 conducts at the start of every
evaluation, so OUT dips briefly even when OUTB is the rail that falls.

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
CLK is high.

Devices
-------

Device names follow the paper's figures. Every device has L = 0.15 um. The widths come from
``python -m judcel.sizing judcel_edcvsl2_and4_1`` (the sizing report of the cell), except
the tree's, which was widened from 0.5 to 0.6 um on the extracted layout (section Skew).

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
     - 1.0, 1.0
   * - M3, M4
     - pfet_01v8
     - VPWR to OUT, VPWR to OUTB
     - OUTB, OUT
     - 0.42
   * - M5
     - nfet_01v8
     - OUTB to XB
     - OUT
     - 1.26
   * - M6
     - nfet_01v8
     - OUT to X
     - OUTB
     - 0.84
   * - MA, MB, MC, MD
     - nfet_01v8
     - XB to foot_t, in series
     - A, B, C, D
     - 0.6
   * - M8
     - nfet_01v8
     - foot_t to VGND
     - CLK
     - 0.6
   * - M9
     - nfet_01v8
     - X to foot_c
     - XB
     - 24, as 20 fingers of 1.2
   * - M7
     - nfet_01v8
     - foot_c to VGND
     - CLK
     - 0.6

M9 is this wide because of the sizing's hard bound. At ss its gate starts near 1.0 V and
sags while X and OUT fall, and OUT must still come within 10% of VDD before CLK falls at a
load of four times fan-out 4. That bound refused 193 of the sweep's 288 points, and all ten
best points that met it have M9 at 24 um, the top of the sweep.

On the schematic, the sweep reached no point under 24 um that meets both skew aims. A one-off run of the same
sweep code, with every other island held at the chosen width and M9 at 2.4, 3.6, 6, 12 and
24 um (the other accelerator at 0.84 and 1.2 um), gave these worst skews over the two
corners at 0.84 um: 32.5% at 2.4 um, 22.8% at 3.6, 14.1% at 6, 10.1% at 12 and 3.9% at 24.

Layout
------

``python -m judcel.layout judcel_edcvsl2_and4_1`` (``judcel/cells/edcvsl.py``) draws the cell
31 sites wide (14.26 x 4.08 um, 58.2 um²), against 15 sites (28.2 um²) for
judcel_dcvsl_and4_1. The issue's aim of 11 sites is missed, and M9 is the reason: its 24 um
take 20 fingers of 1.2 um, 9.1 um of the row on their own. Each diffusion island carries one
width, so the nfets take four islands:

.. list-table::
   :header-rows: 1

   * - Island
     - x (um)
     - Contacts, west to east
     - Devices
   * - nfet, accelerator
     - 0 to 0.95
     - OUT, X
     - M6
   * - nfet, current source
     - 0.95 to 10.07
     - X and foot_c in turn, X at both ends
     - M9, 20 fingers
   * - nfet, tree
     - 10.07 to 13.17
     - foot_c, VGND, XB (the series nodes have none)
     - M7, M8, MD, MC, MB, MA
   * - nfet, accelerator
     - 13.31 to 14.26
     - XB, OUTB
     - M5
   * - pfet
     - 0 to 0.95, 10.07 to 11.48, 13.31 to 14.26
     - OUT and VPWR; OUT, VPWR and OUTB; VPWR and OUTB
     - M3; M1 and M2; M4

Each pfet sits over the nfet that shares its gate (M3 over M6, M1 over M7, M2 over M8, M4
over M5), so those gates are single poly columns through the channel. The row over M9 holds
no pfet. All wires lie on the sky130hd tracks:

- X: M6's source and M9's even columns on li1 at y = 0.51 um. M9's odd columns keep only
  their top contact, so this wire passes under them.
- foot_c: M9's odd columns rise to li1 at y = 1.87 um, which runs on to the M7 drain on the
  li1 track at x = 10.35 um.
- XB: M9's gates meet on a poly bar over the diffusion, and the last gate rises to a contact
  at y = 2.55 um. From there XB runs on met1 at y = 2.21 um to x = 13.09 um, and down met1
  to the li1 wire at y = 0.51 um that joins the tree's top and M5's source.
- OUT: the M6 and M3 drains on the li1 track at x = 0.23 um, and met1 at y = 2.89 um to the
  M1 drain and to the M5 and M4 gate.
- OUTB: the M5 and M4 drains on the li1 track at x = 14.03 um, and met1 at y = 2.55 um to
  the M2 drain and to the M6 and M3 gate.

The three met1 lines cut three of the ten inner tracks, across the whole cell for OUT and
OUTB. Each input is an li1 wire over two met1 track crossings; ``python -m judcel.landings``
on the built GDS counts two landings for each input and CLK and three for each output.

Skew
----

``benches/skew_edcvsl2_and4.sp`` (written by ``python -m judcel.benches``) is the DCVSL
reference's bench with single-rail inputs: a 100 MHz clock of 100 ps edges, four
judcel_inv_1 inputs and 4 fF of wire on each output, and every vector measured twice, once
after an f = 0 and an f = 1 cycle and once after the reverse. ``python3 -m judcel.skew``
keeps the slowest vector of each rail. The cell has a supply of its own in the bench, whose
energy per cycle over the whole sequence is printed as ``energy_fj``.

The first layout, with the tree at the sweep's 0.5 um and the OUT and OUTB met1 lines on
neighbouring tracks, missed the fall skew at tt: ``signoff sim signoff/judcel.toml
skew_edcvsl2_and4`` gave T(OUT) 456.7 ps and T(OUTB) 554.9 ps, 19.4%, where the schematic
gives 2.7% on the same bench (``--schematic``); at ss it met the row at 3.9%. With f = 1 both
paths conduct at the start of the evaluation, and OUT dips while M9 and M6 draw on it. In a
one-cycle deck on each netlist (1111 after 0000, fan-out 4) OUT fell to 1.597 V on the
extracted layout and to 1.737 V on the schematic, and T(OUTB) took 448 ps against 350 ps,
since OUT is M5's gate. Magic extracted 1.48 fF between the two lines, which pulls OUT down
as OUTB falls, and M9's drains carry less junction capacitance in the shared diffusion than
the schematic's twenty single devices, so X and OUT fall faster at the start.

Two changes brought the cell inside both rows. The OUT line now keeps a free track from the
OUTB line between its ends. The tree island was widened to 0.6 um, which speeds the OUTB fall
through the series tree and, through M7, the OUT fall as well. It was chosen by running the
bench at both corners on copies of the extracted netlist with the widths of one island
scaled, a one-off search that is not committed: the tree at 0.6 um gave 8.8% and 6.8%, and
M6 at 0.64 um with it 3.2% at tt but 10.8% at ss. The schematic carries the same 0.6 um.

The figures on the extracted layout of this landing (``signoff sim signoff/judcel.toml
skew_edcvsl2_and4`` at each corner), beside the DCVSL reference on its own bench:

.. list-table::
   :header-rows: 1

   * - Figure
     - EDCVSL tt
     - EDCVSL ss
     - DCVSL tt
     - DCVSL ss
   * - T(OUT), ps
     - 405.8
     - 843.9
     - 266.9
     - 469.2
   * - T(OUTB), ps
     - 443.8
     - 788.0
     - 253.2
     - 433.6
   * - fall skew, %
     - 8.96
     - 6.85
     - 5.25
     - 7.89
   * - R(OUT), ps
     - 248.4
     - 296.2
     - 193.5
     - 235.2
   * - R(OUTB), ps
     - 269.6
     - 321.7
     - 184.1
     - 219.3
   * - rise skew, %
     - 8.20
     - 8.26
     - 4.99
     - 7.03

Both rows hold at both corners, with 1 to 3 points to spare. The slowest fall of the EDCVSL
gate takes 1.7 times that of the DCVSL reference at tt and 1.8 times at ss: its series tree
is 0.6 um wide against the DCVSL's 0.84 um, and M9's 24 um of gate hang on XB.

Clock stopped high
------------------

With A to D not all 1, OUT is held low in the evaluation through M6, M9 and M7, and M9's gate
is XB, which nothing drives once M5 has turned off. The DC solution of such a state is not
the state that the cell holds: at ss, 100 °C, XB leaks down at DC and OUT settles at 0.240 to
0.261 V, 15 to 16% of VDD (``python -m judcel.characterize --corner ss`` prints each state).
In time the state holds far longer than a clock period. A one-off deck (the extracted cell at
ss, 100 °C, inputs 0000, 5 fF on each output, CLK high from 5 ns for 20 us) kept OUT below
0.5 mV and XB at 0.62 V from 100 ns to 10 us. The characteriser's ``dynamic`` field names
OUT and XB, and for the states in which OUT falls it prints the DC level and takes the
leakage of the DC state rather than stopping; a level more than 10% of VDD off on any other
output, or on OUT where it stays high, still stops it. A block may stop its clock high for
microseconds, but a clock stopped for long belongs low, where the precharge drives every node.

Race and other load
-------------------

``python -m judcel.race judcel_edcvsl2_and4_1`` is the race bench (finding 3 of the design
review) and the other-load bench (case 4 of the second review). signoff runs it once for each
corner as the bench ``race_edcvsl2_and4``. It writes its own deck, because it reads the load
bounds from the committed Liberty of the corner and the droop limit, VDD - Vtp, from the Vtp
bench at that corner, the limit that the constraint search also uses. Each of the 16 vectors
runs twice, once right after a cycle that drops the other rail and once right after one that
drops its own, and each with each output at its ``min_capacitance`` and its
``max_capacitance``, in all four pairs. It prints
``right`` (1 when both rails end right in every case), ``droop_margin_mv`` (the least margin
of the rail that must stay high above the droop limit) and ``other_load_pct`` (the largest
difference of a fall, with the other rail at either bound, from the Liberty delay at the
rail's own load and a 0.1 ns clock slew, in the history that the Liberty holds).

The bench's first form ran each vector after one history only, right after a cycle of its
own kind. With ``min_capacitance`` at 2 fF on both outputs, it showed finding 3 at tt: with
f = 1, OUT at 2 fF and OUTB at its 59.9 fF, OUT fell 286 mV below the droop limit, the
keeper turned OUTB's fall round, and the cell ended wrong. In runs of that form on copies of
the Liberty with other bounds, a lower bound of 5 fF still dipped 11.8 mV below the limit
and 10 fF cleared it by 252 mV, so ``min_capacitance`` is 10 fF on both outputs. The
figures of ``signoff sim signoff/judcel.toml race_edcvsl2_and4`` at each corner, with the
committed Liberty of this landing:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Load bounds, OUT (fF)
     - 10 to 86.6
     - 10 to 25.3
   * - Load bounds, OUTB (fF)
     - 10 to 59.8
     - 10 to 29.0
   * - right
     - 1
     - 1
   * - droop_margin_mv (Vtp)
     - 183.9 (766.3 mV)
     - 394.4 (655.2 mV)
   * - other_load_pct
     - 61.8
     - 16.0

The other-load row is missed at both corners, and stands in ``signoff/pending`` with these
figures. The worst case at both is OUTB falling at its largest load with OUT at 10 fF: a
light OUT dips deeper while M9 and M6 draw on it, and OUT is M5's gate. Liberty indexes
OUTB's fall by OUTB's load alone, and the characteriser loads both outputs from the same
column of their indexes. The effect is steep: in a run of the bench's first form at tt with
both outputs between 15 and 30 fF, OUTB's fall at 30 fF took 691.7 ps with OUT at 30 fF and
767.7 ps with OUT at 15 fF, 11% apart. No bound that leaves the cell a usable load range
holds it to 5%.

Timing views
------------

``python -m judcel.characterize`` writes the cell's Liberty at tt and ss, and
``python -m judcel.characterize.verilog`` its Verilog model, as for the DCVSL reference
(doc/characterization.rst). The inputs are single-rail, so no ``legal`` expression is
configured, and the vectors are the 16 codes of A to D; ``precharge = "!CLK"``. Figures of
the committed Liberty of this landing:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Load bounds, OUT and OUTB (fF)
     - 10 to 86.6, 10 to 59.8
     - 10 to 25.3, 10 to 29.0
   * - Data pin capacitance (fF)
     - 0.68 to 0.82
     - 0.68 to 0.82
   * - CLK capacitance (fF)
     - 4.8
     - 4.6
   * - Setup of A, rising and falling data (ns)
     - 0.734 and -0.016
     - 0.766 and -0.141
   * - Hold of A, rising and falling data (ns)
     - 2.639 and 2.744
     - 2.639 and 2.938
   * - cell_leakage_power (nW)
     - 0.202
     - 1.095
   * - FO4 T(OUT) and T(OUTB), from the tables (ps)
     - 430.6 and 473.5
     - 899.5 and 841.8

The FO4 figures are the tables read at a 0.1 ns clock slew and four judcel_inv_1 inputs with
4 fF of wire (14.5 fF at tt, 14.3 fF at ss), by ``judcel.characterize.fo4.lookup``. They lie
6 to 7% above the skew bench's slowest vectors (T(OUT) 405.8 and 843.9 ps, T(OUTB) 443.8 and
788.0 ps), because every table holds the evaluation right after one of the other kind.

That history is the characteriser's since this landing. Tables measured after an evaluation
of the same kind gave OUT falls 6.4% (tt) and 8.4% (ss) faster than signoff's arcs check,
which starts each run from the DC precharge. After one of the other kind, XB discharged by an
f = 1 evaluation is not charged again by the end of the 5 ns precharge, and the delays lie
within 5% of signoff's. The fall transitions of OUT do not: at the points that signoff picks
they are 10.0% (tt) and 9.0% (ss) slower than its runs from the DC precharge, so the arcs
check fails on these two slews, and they stand in ``signoff/pending`` with these figures.
The slews err on the slow side, which STA reads as pessimism.

A negative setup means the data may still arrive after CLK rises. The Verilog model writes
such a ``$setup`` as 0, since its no-change watch refuses any data edge while CLK is high.
