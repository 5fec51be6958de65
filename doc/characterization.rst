Characterisation
================

The Liberty files come from our own characteriser, ``judcel.characterize``, because the
usual scripts assume one output and no precharge phase. It simulates the netlists that
``signoff extract`` writes (``build/extracted/CELL.spice``) with the kit's combined models,
so that signoff's arcs check re-simulates exactly what we measured.

Flow
----

``make lib`` starts one ngspice 45 session per corner, tt and ss at once, each in its own
folder under ``build/characterize``. A session sources each cell's bench in turn (a jinja2
template, ``judcel/characterize/templates/static.cir.j2``) and moves between grid points
with ``alterparam`` and ``reset``, so the models are loaded once per cell. Every transient
writes its waveforms with ``wrdata``, and the measurements are made in Python
(``judcel/characterize/measure.py``). The session prints one progress line per cell and
corner.

The session stops with an error that names the cell, the arc and the grid point when
ngspice reports an error, when a marker or a figure line cannot be parsed, when a waveform
file is missing or has a line that does not parse, or when an edge never crosses a
threshold. The Liberty file is rendered in full before it is written, and it is written to
a temporary file that replaces the old one, so a failed run leaves no file behind.

``make verilog`` writes ``build/verilog/CELL.v`` from the tt Liberty. Each ``specify`` delay
is the table value at slew index 2 and load index 2 (0.15 ns and the middle load of the
cell's grid). ``make views`` copies LEF, Liberty and Verilog to ``lef/``, ``lib/`` and
``verilog/``, and signoff's rebuilt check compares the committed copies with the build.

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
   * - Index grid
     - 5 input slews (0.01, 0.05, 0.15, 0.4 and 1.0 ns) by 5 loads per cell
   * - Transients
     - one per grid point; the input rises and then falls, so each gives both edges
   * - Internal energy
     - supply energy over the edge's half period, less leakage over that time; on an
       output rise the C x VDD² that the supply puts into the load is also taken out
   * - Pin capacitance
     - input charge over the swing on each edge, at the fastest slew and the lightest load
   * - Leakage
     - DC supply power in every input state, and their mean as ``cell_leakage_power``
   * - max_capacitance
     - the largest load of the cell's grid

Each half period lasts at least 2 ns, and longer for a slow ramp or a heavy load (twice
the ramp plus ten times the cell's drive resistance times the load). An output that has
not settled within 5% of its rail at the end of a half period is an error.

Transient budget
----------------

``judcel/characterize/plan.py`` counts the transients per corner that the whole planned
library of 19 cells will need, from the grid and the bisection depth of the constraint
searches. A test holds the count under 4,000 and checks that the count of each built cell
equals the number of transients that its session really runs.

.. list-table::
   :header-rows: 1

   * - Cells
     - Transients per corner
   * - judcel_inv_1, judcel_buf_4 (built)
     - 25 each
   * - each clocked AND, OR or XOR cell (16 vectors, 50 grid points, 128 constraint steps)
     - 194
   * - judcel_dcvsl_xor2_1, judcel_th22_1, judcel_th23_1
     - 108, 54 and 87
   * - the planned library
     - 2,433

Results of step 1
-----------------

The FO4 delays below are printed by ``python -m judcel.characterize.fo4
lib/judcel__tt_025C_1v80.lib`` on the committed tt Liberty of this landing. Each cell is
loaded by four of its own inputs, with the input slew equal to the output slew that this
load gives, by bilinear interpolation in our tables and in the kit's tt Liberty alike. The
kit's cells use hvt pfets, ours the standard pfet_01v8. Areas are signoff's
``CELL.area_um2`` figures.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
     - Input cap (fF)
     - FO4 rise (ps)
     - FO4 fall (ps)
   * - judcel_inv_1
     - 5.63
     - 2.60
     - 101.7
     - 71.1
   * - sky130_fd_sc_hd__inv_1
     - 3.75
     - 2.30
     - 95.1
     - 65.9
   * - judcel_buf_4
     - 13.14
     - 2.79
     - 97.5
     - 124.0
   * - sky130_fd_sc_hd__buf_4
     - 7.51
     - 2.40
     - 104.4
     - 133.8
