NCL threshold gate TH22
=======================

``judcel_th22_1`` is the library's first state-holding cell, the two-input threshold gate
of NULL Convention Logic with hysteresis (a C-element). Its output Y rises once both inputs
are 1, falls once both are 0, and holds its value while the inputs differ. In an NCL block
it makes two rails agree: a rail of its output changes only after both of its inputs have.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A, B
     - input
     - data
   * - Y
     - output
     - 1 after A = B = 1, 0 after A = B = 0, held otherwise
   * - VPWR, VGND, VPB, VNB
     - inout
     - supplies and wells

Devices
-------

The gate is static: every node is driven in every state, so it holds with no clock and for
any time. Z is the internal node, the complement of Y. Every device has L = 0.15 um; all
nfets are 0.42 um wide and all pfets 0.77 um, as ``python -m judcel.sizing_threshold`` chose
them (the sizing report of the cell).

.. list-table::
   :header-rows: 1

   * - Network
     - Devices
     - Between
     - Gates
     - Does
   * - set
     - MNA, MNB (nfet, in series)
     - Z to VGND
     - A, B
     - pulls Z low when A = B = 1
   * - reset
     - MPA, MPB (pfet, in series)
     - VPWR to Z
     - A, B
     - pulls Z high when A = B = 0
   * - hold1
     - MNF in series with MNHA and MNHB in parallel
     - Z to VGND
     - Y; A, B
     - keeps Z low while Y = 1 and an input is still 1
   * - hold0
     - MPF in series with MPHA and MPHB in parallel
     - VPWR to Z
     - Y; A, B
     - keeps Z high while Y = 0 and an input is still 0
   * - output
     - MPO, MNO (inverter)
     - VPWR and VGND to Y
     - Z
     - Y = !Z

MNF and MPF are the feedback devices, gated by Y: they give the gate its hysteresis. With
them bypassed, the hold networks would pull Z whichever way Y stands, and an input pair 01
or 10 would no longer hold Y but drive it to the level of the hold network that conducts.

Operation
---------

A sequence that sets, holds at (1, 0) and at (0, 1), and resets:

.. list-table::
   :header-rows: 1

   * - Step
     - A B
     - Conducting
     - Y
   * - 1
     - 0 0
     - reset
     - 0
   * - 2
     - 1 0
     - hold0 (MPF, MPHB)
     - 0, held
   * - 3
     - 1 1
     - set
     - 1
   * - 4
     - 1 0
     - hold1 (MNF, MNHA)
     - 1, held
   * - 5
     - 0 1
     - hold1 (MNF, MNHB)
     - 1, held
   * - 6
     - 0 0
     - reset
     - 0

A hold network is off whenever the opposite set or reset network conducts, so the two never
fight once the inputs are at the rails. In step 3 the set stack turns MPHA and MPHB off, and
in step 6 the reset stack turns MNHA and MNHB off.

Views
-----

The Liberty describes the state with a ``statetable ("A B", "IQ")`` whose rows set IQ at
``H H``, reset it at ``L L`` and hold it (``N``) at ``H L`` and ``L H``; Y's function is
``IQ``. The arcs from A and from B to Y are ``positive_unate``, each measured at the slowest
state that its ``when`` allows, and the cell has no setup or hold. The Verilog model holds
the state in an ``always`` block and takes its ``specify`` delays from the tt Liberty.

Sizing
------

``python -m judcel.sizing_threshold`` sweeps the one nfet width and the one pfet width of the
cell on its schematic at tt and ss, with four judcel_inv_1 inputs and 4 fF of wire on Y, and
keeps the point of least skew between the rise and the fall of Y, where each is the slower of
A and B switching last. A point where Y ends a step away from the level that the set, reset
or hold asks for is refused. The report is ``doc/sizing_th22.rst``; the kept point, 0.42 um
nfets and 0.77 um pfets, gives a rise over fall of 0.957 at tt and 0.944 at ss there.

Layout
------

``python -m judcel.layout judcel_th22_1`` (``judcel/cells/threshold.py``) draws the gate 8
sites wide (3.68 x 4.08 um, 15.0 um²) in one nfet and one pfet island of six gates each. The
kit has no threshold gate; its sky130_fd_sc_hd__maj3_1, a static three-input majority, takes
10.0 um² and stands beside it as a size reference only. The generator takes the threshold and
the inputs as parameters (``Threshold``), so that judcel_th23_1 can follow, though only the
two-input placement is drawn. Z and the two hold nodes join over met1; Y, A and B are li1
pins with 6, 4 and 4 met1 landings by ``python -m judcel.landings``.

Figures
-------

FO4 delays from the tables of the committed Liberty of this landing, into four judcel_inv_1
inputs and 4 fF of wire (14.5 fF at tt, 14.3 fF at ss), at the slew that this load gives
(``judcel.characterize.fo4.lookup``):

.. list-table::
   :header-rows: 1

   * - Arc
     - tt rise (ps)
     - tt fall (ps)
     - ss rise (ps)
     - ss fall (ps)
   * - A to Y
     - 269.0
     - 298.7
     - 424.2
     - 452.7
   * - B to Y
     - 278.3
     - 293.8
     - 433.6
     - 445.6

The input capacitance is 4.0 to 4.2 fF, since each input drives a set or reset device and a
hold device in each row.

Planted fault
-------------

``tests/faults/th22_feedback_bypassed.patch`` ties the source of both feedback devices to
their drain in the generator and the schematic together: the hold nodes become Z. Its
``[[fault]]`` entry must fail signoff's logic check of judcel_th22_1. The project's own test
(``tests/test_threshold.py``) shorts the same two devices in the extracted netlist and steps
A and B through 00, 11, 10, 01, 00, 01, 10 and 11: the good cell ends every step at its
level and holds through 10 and 01, and the bypassed one leaves a held value on 10.
