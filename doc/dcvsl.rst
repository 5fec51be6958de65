Clocked DCVSL AND4
==================

``judcel_dcvsl_and4_1`` is the clocked DCVSL AND4/NAND4 of the EDCVSL paper (Section 2,
Fig. 1(b) and Fig. 2(b)), and the reference that every EDCVSL cell and both tables of the
study are measured against. While CLK is low both outputs are precharged high. When CLK
rises, the true tree pulls OUTB low if A, B, C and D are all 1, and otherwise the
complement tree pulls OUT low. The accelerator on the losing side turns off as the winning
rail falls, so the losing side is cut from its tree. Unlike the paper's figures, the cell
also precharges X, XB, foot_c and the series nodes of the true tree through CLK pfets, so that
every evaluation starts from the same charge however long CLK has stayed low (section Clock
stopped low).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A, B, C, D
     - input
     - true rails of the data
   * - A_N, B_N, C_N, D_N
     - input
     - complement rails of the data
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

Each output needs at least 4 fF of load (section Load on the other output).

The data rails must be a legal dual-rail code (each input and its complement opposite) and
must stay unchanged for the whole time that CLK is high. In a block they come from static
gates and change only while CLK is low. Note that a data edge while CLK is high is not
recovered by the cell. With CLK high and ABCD = 0111, A rising 2 ns after the clock edge
leaves OUT below 10% and OUTB above 90% of VDD to the end of the evaluation (extracted cell,
tt, 14 fF on each output, ``test_evaluation_keeps_the_data_at_the_clock_rise``), where the
function gives OUT = 1. The setup and hold to CLK rise
alone therefore do not describe the cell, and its Liberty and Verilog views must check
that the data does not change while CLK is high.

Devices
-------

Device names follow the EDCVSL paper's figures. ``python -m judcel.sizing`` sweeps the
widths (``doc/sizing_dcvsl_and4.rst``), and every device has L = 0.15 um.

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
   * - M5
     - nfet_01v8
     - OUTB to XB
     - OUT
     - 0.84
   * - M6
     - nfet_01v8
     - OUT to X
     - OUTB
     - 0.5
   * - MA, MB, MC, MD
     - nfet_01v8
     - XB to foot_t, in series
     - A, B, C, D
     - 0.84
   * - MAN, MBN, MCN, MDN
     - nfet_01v8
     - X to foot_c, in parallel
     - A_N, B_N, C_N, D_N
     - 0.42
   * - M8, M7
     - nfet_01v8
     - foot_t and foot_c to VGND
     - CLK
     - 0.84, 0.42
   * - M10, M13
     - pfet_01v8
     - VPWR to X, X to foot_c
     - CLK
     - 0.42
   * - M11, M14, M15, M16
     - pfet_01v8
     - VPWR to XB, XB to t1, t1 to t2, t2 to t3, in series
     - CLK
     - 0.42

While CLK is low, M10, M11 and M13 to M16 hold X, XB, foot_c and the series nodes t1 to t3
at VPWR. A node that the last evaluation left low is therefore charged again however long
the clock stays low, and the first evaluation after a clock parked low starts from the
same state as one after a 5 ns precharge. Only foot_t, between MD and M8, has no pfet.

The precharge pfets are at the least width of the row. The sweep of the sizing report, run
on the schematic with these pfets, takes a 0.96 um tree with 0.64 and 0.84 um for M1 and M2
(3.2% worst skew on the schematic), and lists the widths above at 9.7% (tt) and 7.9% (ss).
On the extracted layout the order turns round: the sweep's point gives 7.3% fall and 8.3%
rise skew at ss on ``skew_dcvsl_and4``, and the widths above 4.1% and 4.2% (section Skew),
so the cell keeps them.

Layout
------

The cell is 21 sites wide (9.66 x 4.08 um, 39.4 um²). The kit's sky130_fd_sc_hd__and4_1 and
sky130_fd_sc_hd__nand4_1 together take 15.0 um². Each diffusion island carries one width,
so the sizing moves islands rather than single devices. Islands of 0.84 and 0.42 um can't
share a contact, because the wider diffusion then ends 15 nm from the narrower island's
first gate, and Magic reports poly.4. The table gives each island's box.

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
   * - nfet, M5
     - 0.95 to 1.90
     - OUTB, XB
     - M5
   * - nfet, true stack
     - 1.95 to 5.99
     - XB, t1, t2, t3, VGND (foot_t has none)
     - MA to MD, M8
   * - nfet, complement tree
     - 6.10 to 8.77
     - VGND, foot_c, X, foot_c, X, foot_c
     - M7, MAN to MDN
   * - pfet, keepers
     - 0 to 1.38
     - OUT, VPWR, OUTB
     - M3, M4
   * - pfet, chain
     - 1.38 to 4.89
     - VPWR, XB, t1, t2, t3
     - M11, M14, M15, M16
   * - pfet
     - 5.01 to 5.96, 6.10 to 7.05
     - OUTB and VPWR, OUT and VPWR
     - M2, M1
   * - pfet
     - 8.25 to 9.63
     - foot_c, X, VPWR
     - M13, M10

The chain lies over the true stack with its XB, t1, t2 and t3 columns straight above the
stack's, and each stack column runs up on li1 into the chain column above it. The pins of
A, B and C stand upright between those columns, so the stack's fingers take the pitches
0.68, 1.02, 0.72, 0.67 and 0.43 um rather than the contacted pitch. Each of these pins
must cover a met1 track for its landings and an li1 track for its label, and that places
the columns. B's contact sits 0.17 um east of its gate. M5 has an island of its own beside
the keepers, since the pins place the stack's XB column, and one diffusion from the M5
gate to that column would only add capacitance to XB.

M3 sits over M6 and M1 over M7, and each pair shares one gate column. M13 and M10 stand
east of the complement tree. Their foot_c column runs down onto the tree's last column,
and their X column runs down the east end to the X line. All wires lie on the sky130hd
tracks. OUT joins the M6 and M3 drains on the li1 track at x = 0.23 um, and OUTB joins
the M5 and M4 drains at x = 1.15 um. OUT reaches the M5 gate contact and the M1 drain over
a met1 line at y = 2.55 um, and a poly bar at the same height joins the M4 gate to that
contact under the OUTB column. OUTB reaches the M2 drain over met1 at y = 3.23 um, X joins
M6, the complement's two X columns and M13 over met1 at y = 0.51 um, and foot_c joins on
li1 at y = 1.19 um. A poly bar at y = 1.53 um joins M8 and M7, and a second one above the
pfet diffusion joins every clocked pfet gate from M11 to M10.

Each signal pin is an li1 wire on a y track, or an upright li1 strip, over at least two
met1 track crossings, and the met1 pad of each such landing clears the cell's met1 by
0.14 um. ``python -m judcel.landings`` on the built GDS counts these landings.

.. list-table::
   :header-rows: 1

   * - Pin
     - Landings
   * - A, B, C
     - 3
   * - D, A_N, B_N, C_N, D_N, CLK
     - 2
   * - OUT
     - 5
   * - OUTB
     - 6

Skew
----

``benches/skew_dcvsl_and4.sp`` (written by ``python -m judcel.benches``) drives the cell
with a 100 MHz clock of 100 ps edges and loads each output with four judcel_inv_1 inputs
and 4 fF of wire. It measures every input vector twice, once after an f = 0 and an f = 1
cycle and once after the reverse. ``python3 -m judcel.skew`` then keeps the slowest vector
of each rail and prints the figures of the specification's skew rows.

The same bench holds two more copies of the cell, each with its own clock of 50 ps or
200 ps edges (20-80%) and its own fan-out 4 load, on the same period, data and vector
sequence. Their delays carry the edge in the name (``fall_14_1_e50``). Only the 100 ps copy
is fed from its own supply (Vdut), so ``energy_fj`` is the energy per cycle of one
cell with its loads, 75.6 fJ at tt and 59.3 fJ at ss. Beside the 100 ps figures,
``python3 -m judcel.skew`` prints the skews of the other two edges (``fall_skew_e50_pct``,
``rise_skew_e200_pct`` and so on) and the worst over all three edges as
``fall_skew_edges_pct`` and ``rise_skew_edges_pct``. The project rows
``dcvsl_and4_fall_skew_edges`` and ``dcvsl_and4_rise_skew_edges`` hold these two under 10%
at tt and ss. The table gives the figures of ``signoff sim signoff/judcel.toml
skew_dcvsl_and4 --corner tt`` and ``--corner ss`` on the extracted layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK edge (ps)
     - T(OUT) (ps)
     - T(OUTB) (ps)
     - OUT rise (ps)
     - OUTB rise (ps)
     - Fall skew (%)
     - Rise skew (%)
   * - tt
     - 100
     - 320.1
     - 337.0
     - 159.8
     - 157.3
     - 5.2
     - 1.6
   * - tt
     - 50
     - 303.8
     - 325.1
     - 139.5
     - 137.2
     - 6.8
     - 1.6
   * - tt
     - 200
     - 348.2
     - 358.0
     - 200.8
     - 198.3
     - 2.8
     - 1.2
   * - ss
     - 100
     - 568.8
     - 592.7
     - 198.2
     - 190.0
     - 4.1
     - 4.2
   * - ss
     - 50
     - 547.7
     - 577.9
     - 177.1
     - 169.1
     - 5.4
     - 4.6
   * - ss
     - 200
     - 608.2
     - 620.7
     - 240.5
     - 232.6
     - 2.0
     - 3.4

The slowest OUT fall is vector ABCD = 1110 at tt and 1101 at ss, and the only OUTB fall is
1111. OUTB is the slower rail in the evaluation and OUT in the precharge. The fall skew is
worst at 50 ps edges (6.8% at tt, 5.4% at ss), and so is the rise skew (1.6% and 4.6%).
The inner precharge costs speed and energy: the slowest fall at fan-out 4 is 337.0 ps at tt
and 592.7 ps at ss, and ``energy_fj`` is 95.2 fJ at tt and 76.5 fJ at ss, because the
series nodes and X and XB now swing fully in every cycle in which they are discharged.

Clock stopped low
-----------------

STA applies one table to every evaluation, so the first one after a clock parked low must
match it too. The precharge pfets give every inner node but foot_t the same level at the end
of any precharge, short or long. The bench ``stopped_dcvsl_and4`` (doc/characterization.rst,
section Clock stopped low) times that evaluation against the committed tables:
``first_evaluation_pct`` is 2.81 at tt and at ss and ``first_transition_pct`` 3.48 and 3.71,
where every difference within 2 ps counts as none. The project rows hold both within 5%. The
history itself moves the evaluation by less than 1%, and the rest is the other output at its
``min_capacitance`` rather than at the held load.

Load on the other output
------------------------

A falling output pulls the other one down through the gate capacitance of M3 and M6 (or M4
and M5), and the other output is the gate of the falling side's accelerator. A lightly loaded
neighbour therefore dips further and slows the fall, by up to 14% at 0.5 fF against a
neighbour at the same place of its own index. The characteriser holds the other output at
10 fF while it measures one output's tables (``held_load``, doc/characterization.rst), and
each output has a ``min_capacitance`` of 4 fF, which keeps the movement over the allowed
range within about 7%. ``python -m judcel.other_load judcel_dcvsl_and4_1``, the bench
``other_load_dcvsl_and4``, runs the characteriser's history with the other output at 4 fF and
at its ``max_capacitance`` and compares each fall with the tables. Figures of ``signoff sim``
with the committed Liberty:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - other_load_delay_pct
     - 3.29
     - 3.16
   * - other_load_transition_pct
     - 3.50
     - 3.71

Both project rows hold these within 5%. In the block each DCVSL output drives one
judcel_inv_1 and a block output of 5 fF.

Timing views
------------

The Liberty view comes from ``make lib`` (see the characterisation document, section Clocked
cells). The table gives the figures of the committed Liberty files. The
FO4 delays are read from the tables at 0.1 ns CLK slew and the skew bench's load (four
judcel_inv_1 inputs and 4 fF, 14.5 fF at tt), and sit 3.4 and 3.5% above the skew bench's own figures
at tt, which load the outputs with the inverters' transistors rather than their Liberty
capacitance.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - T(OUT) at FO4, CLK rise to OUT fall (ps)
     - 331.0
     - 591.2
   * - T(OUTB) at FO4 (ps)
     - 348.8
     - 614.0
   * - OUT and OUTB precharge rise at FO4 (ps)
     - 161.6, 158.9
     - 203.4, 194.5
   * - min_capacitance and max_capacitance of OUT (pF)
     - 0.004, 0.0867
     - 0.004, 0.0457
   * - min_capacitance and max_capacitance of OUTB (pF)
     - 0.004, 0.0962
     - 0.004, 0.0527
   * - Setup of A, data rising and falling (ns)
     - 0.484, 0.578
     - 0.422, 0.609
   * - Hold of A, data rising and falling (ns)
     - 2.762, 2.674
     - 2.920, 2.850
   * - No-change of A, before CLK rise and after CLK fall (ns)
     - 0.484 or 0.578, 0
     - 0.422 or 0.609, 0
   * - min_pulse_width_high and _low of CLK (ns)
     - 2.839, 1.899
     - 3.031, 1.583
   * - CLK capacitance (fF)
     - 9.13
     - 8.87
   * - cell_leakage_power (nW)
     - 0.221
     - 1.36

The hold is long because it is taken at its worst allowed point: at the slowest CLK slew and
the largest load the falling rail needs most of the evaluation, and a data edge before it has
fallen far enough turns the other tree on while M5 or M6 still conducts. It changes nothing
in use, since the data may not move while CLK is high anyway. The setup is taken with the
slowest data ramp (1.5 ns), whose 50% point must come 0.5 ns before the clock.

The Verilog model ``verilog/judcel_dcvsl_and4_1.v`` assigns both outputs from their
functions, carries the setup and hold in its ``specify`` block and reports any data edge
while CLK is high, naming the pin and the time. It then drives both outputs to x until CLK
falls, because the transistors do not recover from such an edge either.
