Characterisation
================

The Liberty files come from our own characteriser, ``judcel.characterize``, because the
usual scripts assume one output and no precharge phase. It simulates the netlists that
``signoff extract`` writes (``build/extracted/CELL.spice``) with the kit's own device models,
so that signoff's arcs check re-simulates exactly what we measured.

Flow
----

``make lib`` starts one ngspice 45 process per corner, tt and ss at once, each in its own
folder under ``build/characterize`` and each on one thread. Python drives ngspice in pipe
mode (``ngspice -p``, ``judcel/characterize/ngspice.py``) one block of commands at a time, so
a search can choose its next point from the last result. Every block ends with an echoed
marker, and a block that has not answered within its time-out (300 s for a transient) kills
the process, which stops a hung simulation as well as a silent one.

For each cell the session sources a bench (a jinja2 template,
``judcel/characterize/templates/static.cir.j2``) and moves between points with
``alterparam`` and ``reset``. The bench saves only the port voltages and the supply and
input currents, every transient's waveforms are written with ``wrdata`` and then dropped
with ``destroy all``, and the circuit is removed with ``remcirc`` before the next cell. Memory
therefore stays flat: in a one-off run of 400 transients of judcel_buf_4 in one process,
ngspice stayed at 30 MB. The measurements are made in Python (``judcel/characterize/measure.py``).

The session does not load the corner's whole section of ``libs.tech/combined/sky130.lib.spice``.
That section takes about 9 s to read, and nearly all of it goes on bipolar, diode, resistor,
capacitor and legacy RF models that no cell uses. The session writes
``build/characterize/CORNER/models_CORNER.spice`` instead, which keeps the section's
``.param`` lines and includes, from the kit by path, its parameter files,
``models_global.spice``, ``models_fet.spice`` and the ``special_nfet_01v8`` files. A cell
then loads in about 0.2 s. The models are the kit's own files, and an operating point of
nfet_01v8, special_nfet_01v8 and pfet_01v8 gave the same currents to all printed digits with
either deck. A netlist with any other device stops the session, and the independent deck of
the tests (``tests/cases/inv_delay.sp``) uses the whole library.

The session stops with an error that names the cell, the arc and the point when ngspice
reports an error or a missing vector, when a figure line cannot be parsed, when a waveform
file is missing or has a line that does not parse, when an edge never crosses a threshold,
or when an output has not settled. Each cell prints its transients, its time and the peak
memory of ngspice, and each corner ends with the same for the whole run. The counts per
cell are written to ``build/characterize/CORNER/transients.json``. The Liberty file is
rendered in full before it is written, and it replaces the old one only then, so a failed
run leaves no file behind.

``make verilog`` writes ``build/verilog/CELL.v`` from the tt Liberty. Each ``specify`` delay
is the table value at slew index 2 and load index 2. ``make views`` copies LEF, Liberty and
Verilog to ``lef/``, ``lib/`` and ``verilog/``, and signoff's rebuilt check compares the
committed copies with the build.

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - Input waveform
     - a straight ramp; the full ramp lasts slew / 0.6
   * - Delay
     - input 50% to output 50%
   * - Slew
     - output 20% to 80% (rise) or 80% to 20% (fall)
   * - Transients
     - one per grid point; the input rises and then falls, so each gives both edges
   * - Internal energy
     - supply energy over the edge's half period, less leakage over that time; on an
       output rise the C x VDD² that the supply puts into the load is also taken out
   * - Pin capacitance
     - input charge over the swing on each edge, at the fastest slew and the lightest load,
       the largest over the arcs of the pin
   * - Leakage
     - DC supply current in every input state at gmin = 1e-18 S, times VDD; their mean is
       ``cell_leakage_power``
   * - max_transition
     - 1.5 ns, the kit's, on every output and as the library default
   * - max_capacitance
     - the load at which the slowest edge of the output reaches max_transition, with the
       input at 1.5 ns

Each half period lasts at least 2 ns, and longer for a slow ramp or a heavy load (twice
the ramp plus ten times the drive resistance times the load, where the drive resistance is
taken from the capacitance search). An output that has not settled within 5% of its rail at
the end of a half period is an error. The largest time step is a tenth of the faster of the
input ramp and the output edge, at most 20 ps. The output edge is taken at its lightest
(the drive into the load plus 10 ps), because a buffer's output can be far faster than its
input ramp. A time step taken from the input ramp alone made judcel_buf_4's rise slew 2 ps
too slow at 0.19 ns and 3 fF, beyond the arcs check's 2 ps.

Leakage
-------

ngspice puts gmin across both junctions of every device. At its default of 1e-12 S this
shunt carried most of the current of judcel_inv_1 with A low (3.44e-3 nW against 2.05e-4 nW).
The session runs each leakage point at gmin = 1e-18 S, and takes a state's current only if
the shunts (gmin x VDD across two junctions of every device) would carry less than 1% of it.
A current below that floor, zero or negative is an error that names the cell and the state.

judcel_conb_1 is the one exception. In its only state every device is fully on with no
voltage across it, so the models give it no leakage at all: the supply current comes out at
-1.4e-17 A, which is rounding. For a tie cell a current within the floor on either side is
taken as no leakage, and its Liberty has no leakage groups. A current above the floor would
still be written, and a negative one beyond it is still an error.

Index grids
-----------

Every static cell has the same nine input slews, 0.01, 0.0187, 0.0531, 0.0994, 0.1859,
0.3479, 0.6507, 0.988 and 1.5 ns, and nine loads per output, geometric from 0.5 fF up to the
output's max_capacitance. The slews are nine points of a 25-point geometric ladder, denser
at the slow end where the delay bends most. They were picked on dense 25 by 25 tables of
judcel_inv_1 and judcel_buf_4 at tt and ss (2,500 transients in a one-off study whose
script is not committed), so that the
bilinear interpolation that STA uses stays within 3% (or 1 ps, where the delay is under
33 ps) of ngspice. The worst point between the chosen grid points was 2.84%, a fall of
judcel_inv_1 at tt between 0.988 and 1.5 ns. With seven slews and seven loads it was 5.8%.

A test (``test_delay_between_grid_points``) runs a fresh transient of each cell between
grid points, at the centre of the last slew interval and the middle load interval, and
compares both delays with the Liberty's interpolation within 3% or 1 ps.

The capacitance limit is searched in four transients per switching state, a fixed count:
two loads from the cell's first guess of its drive resistance, then two secant steps on the
slowest edge. The limit is rounded down to three digits, and the grid's top corner must then
show the slowest edge within 3% of 1.5 ns, or the run stops. A tie cell has no input, so its
outputs are searched on their settling from the wrong rail (an ``.ic`` with ``uic``).

Side inputs
-----------

An arc is measured in every state of the other inputs that makes its output switch, found
from the output's function. Where there are several, each is simulated once at the middle
grid point. States of one sense whose delays lie within 5% of each other on both edges
become one arc without ``when``, whose rise tables come from the slowest rise and its fall
tables from the slowest fall. States further apart, or of another sense (an XOR), get an
arc each with its own ``when``. The test cell ``tests/cases/nand2.spice`` switches only with
its side input at 1, and the test checks that both of its arcs are measured there.

Clocked cells
-------------

A clocked cell has its own bench (``templates/clocked.cir.j2``) and its own part of the
characteriser (``judcel/characterize/clocked.py``). Every transient runs three cycles of
10 ns, CLK low in the first half. The first two cycles hold one vector that makes each output
fall, so that the inner nodes carry the charge of a normal sequence, and the third is the
measured one. The second cycle makes the other output fall, so the measured evaluation
directly follows one of the other kind, the slower of the histories that a running clock
gives wherever an inner node keeps charge from one evaluation to the next. A clock that
stops low gives another history, described under Clock stopped low. Data rails switch in pairs, 2.5 ns into the low phase, and only legal codes are
simulated; a cell with single-rail inputs has no pairs. Evaluation and precharge each last 5 ns, as ``step_ns = 5`` makes signoff hold
them too.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - CLK to OUT and OUTB
     - ``negative_unate`` combinational arcs: ``cell_fall`` from CLK rise (evaluation) and
       ``cell_rise`` from CLK fall (precharge), on five CLK slews (0.01, 0.0531, 0.1859,
       0.6507 and 1.5 ns) by five loads of the measured output, the other output loaded as
       described under Load on the other output
   * - Slowest vector
     - every legal vector once at 0.1859 ns and 10 fF; each output's fall tables hold its
       slowest evaluation and its rise tables the vector that precharges slowest, which is
       a second grid where the two differ
   * - max_capacitance
     - as for static cells, with the slowest evaluation and, where another vector precharges
       slower, with that one too, keeping the lower limit; a load at which the output does not
       fall in full within the 5 ns evaluation bounds the search from above. The other output
       is loaded as in the grids' last column
   * - min_capacitance
     - written where the cell's set-up names a bound, which is then the lightest load of the
       output's index (otherwise 0.5 fF); judcel_dcvsl_and4_1 names 4 fF (doc/dcvsl.rst) and
       judcel_edcvsl2_and4_1 15 fF (doc/edcvsl.rst)
   * - Setup and hold
     - scalar ``setup_rising`` and ``hold_rising`` of each pair and data edge, searched at
       its worst allowed point: setup at 1.5 ns data slew, 0.01 ns CLK slew and the largest
       loads, hold at 1.5 ns CLK slew, 0.01 ns data slew and the largest loads
   * - Push-out criterion
     - the right rail falls past 10% of VDD before CLK starts to fall, crosses 50% no more
       than 10% later than with the data settled, and the other rail stays above VDD - Vtp
   * - No-change
     - ``nochange_high_high`` and ``nochange_low_high`` of each data pin, the setup value
       before the clock and 0 after its fall
   * - Pulse widths
     - ``min_pulse_width_high`` is the time from CLK rise to the falling rail at 10% of VDD,
       ``min_pulse_width_low`` from CLK fall to the rising rail at 90%, both at the grid's
       slowest CLK slew and largest load
   * - Pin capacitance
     - data pairs rise and then fall one pair at a time late in a precharge, each edge
       integrated over its own 0.35 ns; CLK on both edges at the fastest slew and lightest
       load
   * - Leakage
     - every legal vector with CLK low and with CLK high, by an operating point at
       gmin = 1e-18 S whose ``.nodeset`` starts the outputs at their evaluated levels

Each search is a bracketed bisection of 8 steps. Its settled end runs first, gives the
delay that the push-out is measured against, and must itself pass. A bracket that never
flips is an error. Setup is searched between the data's 50% point 1 ns plus half its ramp
before the clock and 0.5 ns plus half its ramp after it. Hold is searched between 1 ns before
the clock and 0.25 ns before CLK starts to fall, because at the largest load and the slowest
clock the falling rail takes most of the evaluation to get past the point where a data edge
upsets it.

The droop limit, VDD - Vtp, comes from the Vtp bench (``judcel/characterize/vtp.py``):
abs(Vth) of a pfet_01v8 of 1 um by 0.15 um at 100 nA x W/L and abs(Vds) = 0.05 V, at the
corner's temperature and models. It is compared with a maximum-gm extrapolation of the same
device, and the two must agree within 50 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vtp, constant current (V)
     - Vtp, maximum gm (V)
     - Droop limit (V)
   * - tt
     - 0.766
     - 0.743
     - 1.034
   * - ss
     - 0.656
     - 0.634
     - 0.944

Leakage is taken by operating point and not at the end of a transient. A precharged state
keeps charging its inner nodes through subthreshold devices long after the clock edge: with
CLK low, judcel_dcvsl_and4_1 with ABCD = 1110 still drew 61 nA 5 ns into the phase, and
after 20 us the current was still falling at around 10 pA, where the operating point gives
0.04 pA. With CLK high the operating point and the end of the
evaluation agree (224 pA for both). These were one-off runs at tt whose scripts are not
committed.

Clock stopped low
~~~~~~~~~~~~~~~~~

STA applies the same table to every evaluation, including the first one after the clock has
been parked low, which is ordinary use of a precharged cell. An inner node that is precharged
only through an nfet reaches about VDD - Vtn within the 5 ns phase and then keeps charging by
subthreshold current, roughly one subthreshold slope per decade of time, so a long precharge
leaves more charge for the next evaluation to remove. ``python -m judcel.stopped CELL`` times
that evaluation. signoff runs it once for each corner as the bench ``stopped_CELL`` (for
example ``stopped_dcvsl_and4``), and it reads the tables from the committed Liberty of the
corner.

Every instance of its deck holds its data from the start, and CLK stays low until 1 ns, so the
transient starts from the precharge's own DC state (an operating point at gmin = 1e-18 S).
A first transient runs every vector at a 0.1859 ns clock slew and the lightest load and keeps
the slowest vector of each output. A second one runs those vectors at CLK slews of 0.0531,
0.1859 and 0.6507 ns and at the lightest and the middle load of the index. The other output
is loaded as the characteriser loads it: at the same place of its own index, or, where the
cell states a held load, at that load and at its ``min_capacitance``. Each fall must end
right. The bench prints ``first_evaluation_pct`` and ``first_transition_pct``, the largest
difference of the delay and of the fall transition from the ``cell_fall`` and
``fall_transition`` tables, in percent of the table, where a difference within 2 ps counts as
none. The project rows ``CELL_first_evaluation`` and ``CELL_first_transition`` hold both
within 5% at tt and ss.

Load on the other output
~~~~~~~~~~~~~~~~~~~~~~~~

While the tables of one output are measured, the other output carries a load as well, and that
load moves the fall. In judcel_edcvsl2_and4_1, M9 starts to conduct at every evaluation and OUT
dips, deeper when it is lightly loaded, and OUT is the gate of M5 on the path of OUTB. In
judcel_dcvsl_and4_1 the falling output pulls the other one down through the gate capacitance of
the keeper and accelerator that it drives, with the same effect on the accelerator of its own
side. Liberty indexes a delay by the load of its own output only, so a clocked
cell can state a held load for each output in its set-up (``held_load``, in pF). The other
output then stays at that load at every point of the grid while the measured output moves
along its index. The capacitance search holds it there too, because the top corner of each
table must be the point at which the slowest edge reaches 1.5 ns. A held load must lie within
the range of its own output, from the lightest load of the index (the ``min_capacitance``) to
the max_capacitance found. Otherwise the tables would describe a neighbour that the Liberty
does not allow, and the run stops with an error that names the cell and the output.
Both clocked cells state a held load, and its value and the reason for it are given in each
cell's document. Their other-load benches (``race_edcvsl2_and4`` and
``other_load_dcvsl_and4``) time each fall with the other rail at its ``min_capacitance`` and at
its ``max_capacitance``, and compare it with these tables.

A cell that states no held load loads the other output at the same place of its own index, so
the two loads move together along the grid. Its capacitance search then runs in two passes, the first with both outputs at the searched load and the
second with the other output at the limit that the first pass found for it. The setup and
hold searches load every output at its largest load in both kinds of cell. The held load
describes the tables only, and a scalar constraint must stand at the loads that STA allows.

Transient budget
----------------

``judcel/characterize/plan.py`` counts the transients per corner that the whole planned
library of 19 cells will need. Built cells are counted from their set-up, as the session
runs them, and a test checks each against ``transients.json``. Where a static cell has
several switching states of one sense, or a clocked output is made to fall by several
vectors, the session may run fewer grids than planned, so the plan is then an upper bound.
The clocked cells are planned on the 5 by 5 grid of the architecture and the static cells
not drawn yet on seven slews by seven loads, until each is built and meets the 3% test. A
test holds the count under 4,000.

.. list-table::
   :header-rows: 1

   * - Cells
     - Transients per corner
   * - judcel_conb_1 (built)
     - 8
   * - judcel_inv_1, judcel_buf_4 (built)
     - 85 each
   * - each clocked AND or OR cell (16 vectors, 24 search transients in two passes, three
       grids of 25, one for data capacitance, 144 constraint transients)
     - 260
   * - judcel_dcvsl_and4_1 and judcel_edcvsl2_and4_1 (built; a held load, so one search pass
       of 12 transients)
     - 248 each
   * - each clocked XOR cell (four grids)
     - 293
   * - judcel_th22_1 (built), judcel_dcvsl_xor2_1, judcel_th23_1
     - 170, 432 and 177
   * - the planned library
     - 3,859

Results of step 1
-----------------

The FO4 delays below are printed by ``python -m judcel.characterize.fo4
lib/judcel__tt_025C_1v80.lib`` on the committed tt Liberty of this landing. Each cell is
loaded by four of its own inputs, with the input slew equal to the output slew that this
load gives, by bilinear interpolation in our tables and in the kit's tt Liberty alike. The
kit's cells use hvt pfets, ours the standard pfet_01v8. Areas are signoff's
``CELL.area_um2`` figures, and max_capacitance is the tt Liberty's.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
     - Input cap (fF)
     - max_capacitance (pF)
     - FO4 rise (ps)
     - FO4 fall (ps)
   * - judcel_inv_1
     - 5.63
     - 2.60
     - 0.176
     - 101.3
     - 71.6
   * - sky130_fd_sc_hd__inv_1
     - 3.75
     - 2.30
     - 0.181
     - 95.1
     - 65.9
   * - judcel_buf_4
     - 13.14
     - 2.79
     - 0.729
     - 97.8
     - 124.4
   * - sky130_fd_sc_hd__buf_4
     - 7.51
     - 2.40
     - 0.561
     - 104.4
     - 133.8
