Design review
=============

Before any design work, the plan (the Judcel architecture) went to reviewers
who had only the Judcel specification and the plan. They looked for faults that
they could show with a failing case, and the plan was fixed for each one before
the cells were drawn.

Findings of the plan's review
-----------------------------

The nine findings below are those of the design review of the Judcel plan. This
landing holds three cells of build step 1 (judcel_tap_1, judcel_fill_1 and
judcel_inv_1). They are drawn and have been run through signoff's drc,
abutment, lvs, pex, lef, original and rebuilt checks. There is no characteriser,
clocked cell, block or bench yet, and nothing in the tables below has been
simulated in this landing. A finding stays open until the part that brings its
test is built.

.. list-table::
   :header-rows: 1
   :widths: 3 24 6 22 20 12 8

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Comes with
     - Status
   * - 1
     - The characterisation budget counted each constraint point once. With
       3 x 3 constraint tables, 10 bisection steps and 56 data pins, one corner
       needs 12,000 to 26,000 transients, which is 90 to 160 minutes of CI.
     - high
     - Scalar constraints, one search for each dual-rail pair, a bracketed
       bisection of 8 steps and one slowest vector per arc, found at the grid's
       middle point. The count stays under 4,000 transients per corner. Case 2
       of the second table moves the search point.
     - A test that computes the transient count from the configuration,
       ``make bench`` on 2 cores and the CI wall time.
     - the characteriser
     - open
   * - 2
     - The diode-side output of a Type I cell settles at 0.4 to 0.6 V. It does
       not cross the 20% slew point (0.36 V at tt) or come within 10% of
       ground. The characteriser would stop at the first Type I cell,
       and signoff's logic and arcs checks would fail.
     - high
     - ``levels`` states the swing of that output. The characteriser measures
       its fall slew on the swing that it reaches and treats a fall that stays
       above the stated level as an error.
     - Characteriser unit cases for a fall that settles at 0.5 V (gives a
       slew) and at 0.95 V (must fail), and ``signoff run --only logic,arcs``
       on judcel_edcvsl1_and4_1.
     - the characteriser and judcel_edcvsl1_and4_1
     - open
   * - 3
     - Both EDCVSL paths conduct at the start of evaluation. With f = 1, OUT at
       the smallest load and OUTB at the largest, the lighter rail can fall
       below VDD - Vtp first and the cell latches OUT = 0. No bench loaded the
       rails unequally.
     - high
     - A race bench for each EDCVSL cell at the extreme load ratio that its
       Liberty allows, in both orders, as binding rows of the project's
       configuration. ``max_capacitance`` and ``min_capacitance`` bound the
       ratio.
     - The race bench at tt and ss on extracted netlists.
     - judcel_edcvsl2_and4_1, then each further EDCVSL cell
     - open
   * - 4
     - The XOR2 row bounded the lag of the rising rail behind the falling rail
       on each edge. In a static DCVSL the rising rail waits for the falling
       one (about 100% at tt), and the row could not be met by any sizing.
     - high
     - The rows bound fall skew and rise skew, as the Judcel specification
       words its sizing rule, and the lag is printed as a stretch row. The
       locked limits in this landing already hold these rows.
     - The skew_dcvsl_xor2 bench, and its test with unequal edges in both
       orders.
     - the XOR2 (judcel_dcvsl_xor2_1)
     - open
   * - 5
     - The block used step 5 cells although steps 1 to 4 must route first. It
       was routed before its cells were rebuilt, wrote no DEF for the GDS merge
       and used none of the step 6 cells.
     - high
     - The block grows with the build steps (match reducer at steps 1 to 4,
       full checker at step 5, further votes at step 6). It is routed after its
       cells are rebuilt in the same run and writes DEF. A test compares its
       masters with the cell list.
     - CI on a fresh clone, ``signoff run --only routed`` and the master-list
       test.
     - the block
     - open
   * - 6
     - V_low was read at the 50% point of the falling clock, where the
       precharge pfet is already on, at 10 fF instead of the largest load, and
       against a Vtp defined apart from the one used for sizing. Once these are
       corrected, a 3 um M9 fails by 30 to 60 mV.
     - medium
     - V_low is read at the last instant of evaluation, at the largest load
       that Liberty allows, after an f = 0 and an f = 1 cycle, against the
       bench's Vtp at each corner's temperature. M9 is chosen from the
       extracted bench with a stated margin. The ss threshold that had been
       read at 27 C was removed.
     - The V_low bench at tt and ss, read at three instants near the clock
       edge, and the Vtp bench against a maximum-gm extrapolation (within
       50 mV).
     - judcel_edcvsl1_and4_1
     - open
   * - 7
     - Signoff holds each vector for its default step time (at least 2 ns),
       which is shorter than the 5 ns phases of our benches. A Type I output
       then starts precharge 30 to 45 mV higher and its rise delay moves by
       about 9%, beyond the 5% arc tolerance.
     - medium
     - ``step_ns = 5`` on the clocked cells, and the characteriser holds both
       phases for 5 ns.
     - ``signoff run --only arcs`` on judcel_edcvsl1_and4_1.
     - the characteriser and judcel_edcvsl1_and4_1
     - open
   * - 8
     - A Type II cell balanced with M9 at tt lands at 11 to 20% skew at ss.
       M9's gate only reaches VDD - Vtn, and its overdrive drops faster than
       that of the tree.
     - medium
     - The sizing minimises the larger of the tt and ss skews and balances
       T(OUT) with M6.
     - skew_edcvsl2_and4 at ss on the tt-sized schematic, then on the layout.
     - judcel_edcvsl2_and4_1
     - open
   * - 9
     - ``make`` wrote LEF, Liberty and Verilog over the committed files.
       ``[[rebuilt]]`` then had nothing independent to compare, and Verilog was
       not compared at all.
     - medium
     - Generators write under build/ and ``make views`` copies the results to
       the committed folders. ``[[rebuilt]]`` pairs each committed glob,
       Verilog included, with its build glob.
     - ``signoff run --only rebuilt`` after a generator change without its
       views. In this landing the Makefile writes LEF under build/lef,
       ``make views`` copies it to lef/, and the rebuilt check compares
       ``lef/judcel_*_?.lef`` with build/lef.
     - this landing (LEF), the characteriser (Liberty and Verilog)
     - open (the LEF pair is in place)

Second review of the plan
-------------------------

A second review found four more cases by reading the Judcel architecture
against the Judcel specification. Only case 1 has been simulated, once
judcel_dcvsl_and4_1 was drawn: with CLK high and ABCD = 0111, A rising 2 ns
after the clock edge left OUT at 0 V and OUTB at 1.8 V to the end of the
evaluation (extracted cell, tt, 14 fF on each output), where the function gives
OUT = 1. The parts of cases 2 to 4 are not built, so nothing was simulated for
them. The delays in case 2 are an example to show the mechanism, not a
measurement. Each fix is applied when its part is built, and its test comes
with that part.

.. list-table::
   :header-rows: 1
   :widths: 3 25 18 20 16 10

   * - No.
     - Failing case
     - Holds for the plan
     - Fix when the part is built
     - Test that comes with the part
     - Status
   * - 1
     - Data changes while CLK is high. judcel_dcvsl_and4_1 has evaluated
       ABCD = 0111 (OUT = 0, OUTB = 1). 2 ns after CLK rise, A goes to 1 and
       A_N to 0, with setup and hold to CLK rise met. The true tree now
       conducts, but M5 is off (its gate is OUT = 0) and OUTB stays at 1. The
       complement tree is off and OUT floats low. Verilog and Liberty give
       OUT = 1 and OUTB = 0. The EDCVSL cells behave in the same way.
     - Holds, and the simulation above shows it. The stability rule of the
       Judcel architecture, in its section Clocked DCVSL (reference), ends at
       the hold time after CLK rise and allows the change, and the Verilog
       model follows f while CLK is high.
       The benches in the plan all set data while CLK is low, and none of them
       would show the mismatch between gate-level simulation and silicon.
     - Data must stay unchanged for the whole CLK-high phase. The cell
       documents state this, Liberty gets ``nochange_high_high`` and
       ``nochange_low_high`` arcs of each data pin to CLK, and the Verilog
       model reports a violation. Icarus Verilog skips specify timing checks,
       so the model reports it from behavioural code. The functions, setup and
       hold stay as they are.
     - A Verilog test with a data edge during CLK high that must report the
       violation, and a bench on the extracted cell with the same data edge.
     - The rule is stated in the cell's document. The Liberty and Verilog
       checks come with the cell's characterisation: listed in
       signoff/pending
   * - 2
     - Scalar setup and hold taken at middle conditions are too short for
       loads and slews that Liberty allows. Hold grows with output load,
       because the input must stay until the output has fallen. If OUTB takes
       0.2 ns to fall at the middle load and 0.6 ns at the largest, the search
       gives a hold near 0.2 ns. With ABCD = 1111, the largest load on OUTB and
       A falling 0.3 ns after CLK rise, STA passes while OUTB is only partly
       discharged, and both rails can end wrong. A slow CLK edge with fast data
       lengthens hold, and slow data with a fast CLK lengthens setup.
     - Holds. The Judcel architecture (section Views) takes each constraint
       once at the middle slews and names no load, and STA applies the scalar
       value at any slew and load that Liberty allows. Signoff's arcs check
       tries each setup and hold at one grid point only.
     - Constraints stay scalar, but each search runs at its worst allowed slew
       pair and output load instead of the middle point. Hold is searched at
       the slowest CLK slew, the fastest data slew and the largest load.
       Setup is searched at the slowest data slew and the fastest CLK slew. The
       transient count stays the same.
     - The constraint search at the worst slew pair and largest load, a
       characteriser test that picks that point from unequal results in both
       orders, and the ABCD = 1111 hold case at the largest load.
     - not built yet: listed in signoff/pending
   * - 3
     - Four of the five Type I cells (judcel_edcvsl1_and4p_1,
       judcel_edcvsl1_or4s_1, judcel_edcvsl1_or4_1 and judcel_edcvsl1_xor4_1,
       all build step 6) have no V_low bench or limit. Only
       judcel_edcvsl1_and4_1 has one. Each of the four has a different tree
       and M9, and its raised low level rises with load. Their race rows check
       the rail that must stay high, not the raised low level.
     - Holds. The sign-off table of the Judcel architecture (section Sign-off)
       has a V_low row for judcel_edcvsl1_and4_1 only. The ``levels`` swing
       of the other cells is a fixed voltage, not a bound at the largest
       allowed load against the corner's Vtp.
     - The same V_low bench for each Type I cell at the largest allowed load,
       with a margin of min 0 mV, as a binding row of the project's
       configuration.
     - A V_low row for each Type I cell at tt and ss.
     - not built yet: listed in signoff/pending
   * - 4
     - EDCVSL delay depends on the load of the other output, which the Liberty
       tables ignore. In judcel_edcvsl2_and4_1 with f = 1, OUTB falls through
       M5, whose gate is OUT. M9 first discharges OUT as well, and OUT dips
       deeper when it is lightly loaded. The race bench accepts a dip down to
       VDD - Vtp, so M5's gate may fall from 1.6 V to about 1.1 V at ss and
       T(OUTB) grows. Liberty indexes the OUTB delay by CLK slew and OUTB load
       only. A cell characterised with equal loads and used with the smallest
       load on OUT is slower than STA reports. Type I cells, whose diode M9
       also draws on OUT until OUTB has fallen, are alike.
     - Holds. The Judcel architecture (section Views) states no load on the
       other rail during characterisation, and a Liberty table has no index
       for it. The size of the error is unknown until the cell is simulated.
     - Measure each falling delay in the race bench at both extremes of the
       other rail's load and tabulate the slowest, or tighten the capacitance
       limits until the delay stays within 5% of Liberty.
     - The race bench's falling delays at both load extremes, compared with
       Liberty at tt and ss.
     - not built yet: listed in signoff/pending

Checked and not counted
-----------------------

The design review of the Judcel plan also looked at two points that it did not
count as faults. The first was whether ``alterparam`` with ``reset`` reloads the
model deck at each grid point. In one ngspice 45 session, 40 points of a small
bench took 8.3 s against 4.3 s for a single point, which puts a point at about
0.1 s. The second was that two stacked NMOS rows below the well line fit only
devices of W <= 0.37 um. The plan offers stacked rows as an option, not as the
layout style.
