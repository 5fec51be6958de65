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

Transient budget
----------------

``judcel/characterize/plan.py`` counts the transients per corner that the whole planned
library of 19 cells will need. Built static cells are counted from their set-up, as the
session runs them, and a test checks each against ``transients.json``. Where a cell has
several switching states of one sense the session may run fewer grids than planned, so the
plan is then an upper bound. The clocked cells are planned on the 5 by 5 grid of the
architecture and the cells not drawn yet on nine slews by seven loads, until each is built
and meets the 3% test. A test holds the count under 4,000.

.. list-table::
   :header-rows: 1

   * - Cells
     - Transients per corner
   * - judcel_conb_1 (built)
     - 8
   * - judcel_inv_1, judcel_buf_4 (built)
     - 85 each
   * - each clocked AND, OR or XOR cell (16 vectors, capacitance search, 50 grid points,
       128 constraint steps)
     - 202
   * - judcel_th22_1, judcel_dcvsl_xor2_1, judcel_th23_1
     - 146, 544 and 423
   * - the planned library
     - 3,513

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
