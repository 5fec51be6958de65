Design review
=============

The plan of the library (the Judcel architecture) has been put to reviewers five times,
each time by reviewers who had only the Judcel specification and the plan, and
for the fourth the EDCVSL paper too. They looked for faults that they could show
with a failing case, and the plan was fixed for each one. The first review came
before any design work. The third read the characteriser, row template and block
as we had changed them after the second review, the fourth the redesign of
the EDCVSL Type II cell, and the fifth the precharge of the trees' inner nodes.

Findings of the plan's review
-----------------------------

The nine findings below are those of the design review of the Judcel plan. The
library holds eight cells: judcel_tap_1, judcel_fill_1, judcel_conb_1,
judcel_inv_1 and judcel_buf_4 (build step 1), the clocked judcel_dcvsl_and4_1
(step 2), the EDCVSL Type II judcel_edcvsl2_and4_1 (step 3) and the threshold
gate judcel_th22_1 (step 4). All eight pass signoff's drc, abutment, lvs, pex,
lef, original, rebuilt, routed, logic, liberty and arcs checks at tt and ss in a
whole ``signoff run signoff/judcel.toml``. The cells of steps 5 and 6 are not
built, and nothing was simulated for them. A finding is closed once its fix is in
place and the test or run in its row passes. It stays open until the part that
brings its test is built.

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
     - ``judcel/characterize/plan.py`` counts the planned library (the count
       is in Characterisation, section Transient budget).
       ``test_library_within_budget`` and ``test_library_past_budget`` hold it
       under the budget, and ``test_planned_transients_are_the_session``
       compares each built cell's count with the transients that its session
       ran at each corner. ``make bench`` prints the transients, time and peak
       memory of each corner.
     - the characteriser
     - closed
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
     - Type I support in the characteriser, and judcel_edcvsl1_and4_1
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
     - The race bench at tt and ss on extracted netlists (``signoff sim
       signoff/judcel.toml race_edcvsl2_and4``). On judcel_edcvsl2_and4_1,
       with X and XB precharged to VDD and ``min_capacitance`` at 15 fF on
       both outputs, both rails end right in every case, and the rail that
       stays high keeps 610.7 mV above the droop limit at tt and 529.7 mV at
       ss (doc/edcvsl.rst, section Race and other load).
     - judcel_edcvsl2_and4_1, then each further EDCVSL cell
     - closed for judcel_edcvsl2_and4_1; open for the cells still to come
   * - 4
     - The XOR2 row bounded the lag of the rising rail behind the falling rail
       on each edge. In a static DCVSL the rising rail waits for the falling
       one (about 100% at tt), and the row could not be met by any sizing.
     - high
     - The rows bound fall skew and rise skew, as the Judcel specification
       words its sizing rule, and the lag is printed as a stretch row. The
       locked limits already hold these rows.
     - The skew_dcvsl_xor2 bench, and its test with unequal edges in both
       orders. Neither the cell nor the bench is built.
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
     - The block eq4 uses each row cell built so far. ``make`` routes it after
       rebuilding its cells in the same run, and its place-and-route script
       writes DEF. ``test_block_uses_every_row_cell`` compares its masters
       with the library, and ``signoff run --only routed`` passes in CI on a
       fresh clone.
     - the block
     - closed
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
     - The Vtp bench (``judcel/characterize/vtp.py``) finds Vtp at tt and ss
       by constant current and by maximum-gm extrapolation, and the two agree
       within 50 mV (values in Characterisation, section Clocked cells).
       ``test_ngspice_thresholds_agree`` in tests/test_vtp.py runs it at both
       corners. The V_low bench at tt and ss, read at three instants near the
       clock edge, is not built.
     - judcel_edcvsl1_and4_1
     - open (the Vtp bench is in place)
   * - 7
     - Signoff holds each vector for its default step time (at least 2 ns),
       which is shorter than the 5 ns phases of our benches. A Type I output
       then starts precharge 30 to 45 mV higher and its rise delay moves by
       about 9%, beyond the 5% arc tolerance.
     - medium
     - ``step_ns = 5`` on the clocked cells, and the characteriser holds both
       phases for 5 ns.
     - ``signoff run --only arcs`` on judcel_edcvsl1_and4_1. The fix is in
       place for judcel_dcvsl_and4_1 and judcel_edcvsl2_and4_1, whose arcs
       pass at tt and ss with ``step_ns = 5``. The run that shows the effect
       needs a Type I cell.
     - judcel_edcvsl1_and4_1
     - open (in place for the two clocked AND4s)
   * - 8
     - A Type II cell balanced with M9 at tt lands at 11 to 20% skew at ss.
       M9's gate only reaches VDD - Vtn, and its overdrive drops faster than
       that of the tree.
     - medium
     - The sizing minimises the larger of the tt and ss skews and balances
       T(OUT) with M6.
     - The Type II sizing (doc/sizing_edcvsl2_and4.rst) minimises the larger
       of the tt and ss skews. With M10 and M11, M9's gate starts at VDD at
       both corners, and the point taken holds 2.2% (tt) and 3.9% (ss) on the
       schematic. On the extracted layout, skew_edcvsl2_and4 gives a fall
       skew of 1.65% and 3.61% and a rise skew of 4.65% and 8.58%
       (doc/edcvsl.rst, section Skew).
     - judcel_edcvsl2_and4_1
     - closed
   * - 9
     - ``make`` wrote LEF, Liberty and Verilog over the committed files.
       ``[[rebuilt]]`` then had nothing independent to compare, and Verilog was
       not compared at all.
     - medium
     - Generators write under build/ and ``make views`` copies the results to
       the committed folders. ``[[rebuilt]]`` pairs each committed glob,
       Verilog included, with its build glob.
     - ``make`` writes LEF, Liberty and Verilog under build/, and ``make
       views`` copies them to lef/, lib/ and verilog/. Three ``[[rebuilt]]``
       entries of the signoff configuration pair those folders with build/,
       and the rebuilt check passes in CI.
     - the row template (LEF), the characteriser (Liberty and Verilog)
     - closed

Second review of the plan
-------------------------

A second review read the Judcel architecture against the Judcel specification
and found four more cases. Case 1 was first simulated once judcel_dcvsl_and4_1
was drawn. With CLK high and ABCD = 0111, A rising 2 ns after the clock edge
left OUT at 0 V and OUTB at 1.8 V to the end of the evaluation (extracted cell,
tt, 14 fF on each output), where the function gives OUT = 1. The fixes of cases
1 and 2 are now in the clocked AND4's Liberty and Verilog and in the
characteriser, and an extracted-cell test covers each. Cases 3 and 4 need the
Type I cells, which are not built; case 4 was measured on
judcel_edcvsl2_and4_1. The delays in case 2 are an example that shows the
mechanism, not a measurement.

.. list-table::
   :header-rows: 1
   :widths: 3 22 16 20 24 10

   * - No.
     - Failing case
     - How the plan allowed it
     - Fix
     - Test or run
     - Status
   * - 1
     - Data changes while CLK is high. judcel_dcvsl_and4_1 has evaluated
       ABCD = 0111 (OUT = 0, OUTB = 1). 2 ns after CLK rise, A goes to 1 and
       A_N to 0, with setup and hold to CLK rise met. The true tree now
       conducts, but M5 is off (its gate is OUT = 0) and OUTB stays at 1. The
       complement tree is off and OUT floats low. Verilog and Liberty gave
       OUT = 1 and OUTB = 0. The EDCVSL cells behave in the same way.
     - The stability rule of the Judcel architecture, in its section Clocked
       DCVSL (reference), ended at the hold time after CLK rise and allowed
       the change, and the Verilog model followed f while CLK was high. The
       benches in the plan all set data while CLK is low, and none of them
       would have shown the mismatch between gate-level simulation and
       silicon.
     - Data must stay unchanged for the whole CLK-high phase. The cell
       documents state this, and the Liberty has ``nochange_high_high`` and
       ``nochange_low_high`` groups on each data pin, with the setup value
       before the clock and 0 after it. Icarus Verilog skips specify timing
       checks, so the Verilog model reports a data edge while CLK is high from
       behavioural code and drives both outputs to x until CLK falls. The
       functions, setup and hold stay as they are.
     - ``test_data_edge_while_clock_high`` and
       ``test_data_edge_while_clock_low`` run the model in Icarus
       (tests/test_verilog.py). On the extracted cell,
       ``test_evaluation_keeps_the_data_at_the_clock_rise``
       (tests/test_clocked_decks.py) shows the cell right with the data held
       and wrong with A moved 2 ns after CLK rise. OpenSTA reads no-change
       groups but does not check them, so ``block/sta.tcl`` fails when a path
       into a clocked data pin is launched at the rising edge of ``clk``, shown
       by ``test_inputs_after_rising_edge_fail`` (tests/test_sta.py).
     - closed
   * - 2
     - Scalar setup and hold taken at middle conditions are too short for
       loads and slews that Liberty allows. Hold grows with output load,
       because the input must stay until the output has fallen. If OUTB takes
       0.2 ns to fall at the middle load and 0.6 ns at the largest, the search
       gives a hold near 0.2 ns. With ABCD = 1111, the largest load on OUTB and
       A falling 0.3 ns after CLK rise, STA passes while OUTB is only partly
       discharged, and both rails can end wrong. A slow CLK edge with fast data
       lengthens hold, and slow data with a fast CLK lengthens setup.
     - The Judcel architecture (section Views) took each constraint once at
       the middle slews and named no load, and STA applies the scalar value at
       any slew and load that Liberty allows. Signoff's arcs check tries each
       setup and hold at one grid point only.
     - Constraints stay scalar, but each search runs at its worst allowed slew
       pair and the largest loads instead of the middle point. Hold is
       searched at the slowest CLK slew and the fastest data slew, and setup at
       the slowest data slew and the fastest CLK slew. The transient count
       stays the same.
     - ``constraint_point`` in ``judcel/characterize/clocked.py`` picks the
       point, and ``test_constraint_points`` (tests/test_clocked.py) checks it
       on unequal values in both orders. The ABCD = 1111 hold case, at the
       largest load on OUTB with A falling at the Liberty's hold time, is
       ``test_hold_keeps_both_rails`` on the extracted cell
       (tests/test_clocked_decks.py). At tt the hold of pin A is 2.78 ns with
       the data rising and 2.64 ns with it falling, far longer than the
       example's 0.2 to 0.6 ns, because at the largest load and the slowest
       clock the falling rail needs most of the evaluation.
     - closed
   * - 3
     - Four of the five Type I cells (judcel_edcvsl1_and4p_1,
       judcel_edcvsl1_or4s_1, judcel_edcvsl1_or4_1 and judcel_edcvsl1_xor4_1,
       all build step 6) have no V_low bench or limit. Only
       judcel_edcvsl1_and4_1 has one. Each of the four has a different tree
       and M9, and its raised low level rises with load. Their race rows check
       the rail that must stay high, not the raised low level.
     - The sign-off table of the Judcel architecture (section Sign-off) had a
       V_low row for judcel_edcvsl1_and4_1 only. The ``levels`` swing of the
       other cells is a fixed voltage, not a bound at the largest allowed load
       against the corner's Vtp.
     - The same V_low bench for each Type I cell at the largest allowed load,
       with a margin of min 0 mV, as a binding row of the project's
       configuration.
     - A V_low row for each Type I cell at tt and ss. It comes with
       judcel_edcvsl1_and4_1 (step 5) and the four Type I cells of step 6.
     - open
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
     - The Judcel architecture (section Views) stated no load on the other
       rail during characterisation, and a Liberty table has no index for it.
       The size of the error is unknown until the cell is simulated.
     - Measure each falling delay in the race bench at both extremes of the
       other rail's load and tabulate the slowest, or tighten the capacitance
       limits until the delay stays within 5% of Liberty.
     - The race bench's falling delays at both load extremes, compared with
       Liberty at tt and ss (row edcvsl2_and4_other_load). The characteriser
       holds the other output at 25 fF while it measures a table, the sizing
       bounds the movement over the other output's load range, and
       ``min_capacitance`` is 15 fF. With both outputs between 15 fF and their
       max_capacitance, no fall of judcel_edcvsl2_and4_1 lies further than
       4.50% (tt) and 3.64% (ss) from the Liberty (doc/edcvsl.rst, section
       Race and other load). Type I cells are not built.
     - closed for judcel_edcvsl2_and4_1; open for the Type I cells

Review of the changed plan
--------------------------

After the second review we changed the characteriser, the row template and the
block, and the changed plan was reviewed once more against the Judcel
specification. The review showed five faults, on schematic netlists with
guessed tree sizes or on small OpenSTA cases, and the plan now carries a fix for
each. The failing cases in the table are the review's, and those runs were not
repeated. Of the fixes, the characteriser holds the single droop limit and the
check of each bracket's settled end (case 2). The Type II sizing bound and the
race bench of judcel_edcvsl2_and4_1 are in place, and the ``make sta`` checks of
cases 3 to 5 came with the block repairs.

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
     - At fan-out 4, a Type II AND4 had T(OUT)/T(OUTB) of 1.30 at tt and 3.03
       at ss with M9 = 6 um, and 1.12 and 1.96 with M9 = 24 um. The gate of
       M9, XB, starts near 1.0 V at ss and sags as X and OUT fall. The
       fall-skew row may then fail on a good cell, and the planted design
       fault that puts M9 on its own rail can no longer be shown by that row.
     - high
     - The sizing holds OUT within 10% of VDD by the end of evaluation at ss
       and the largest load as a hard bound. A miss of the skew rows is listed
       with its figures. The design fault gets a second entry that signoff's
       logic check must catch, because a diode-connected M9 leaves OUT near
       0.5 V.
     - The Type II sizing report, and both fault entries. The sizing holds
       the bound (OUT within 10% of VDD at ss with 57 fF on the output), which
       no point of the redrawn cell misses, since M9's gate starts at VDD. The
       extracted layout meets both skew rows at tt and ss. In the whole
       ``signoff run signoff/judcel.toml``, the design fault fails
       spec:edcvsl2_and4_fall_skew and logic:judcel_edcvsl2_and4_1, and the
       layout fault fails lvs.
     - judcel_edcvsl2_and4_1
     - closed
   * - 2
     - The constraint search required the rail that stays high to stay above
       0.9 VDD, while the race bench allows it down to VDD - Vtp. An EDCVSL
       rail dips to 1.42 to 1.57 V at tt by design. Both ends of each bracket
       would then fail, and the characteriser would stop on every EDCVSL cell.
     - high
     - One droop limit, VDD - Vtp from the Vtp bench, serves the constraint
       search and the race benches. The settled end of a bracket is checked
       before the bisection starts. The Vtp bench comes with the clocked
       characterisation.
     - The characteriser takes VDD - Vtp from the Vtp bench at tt and ss
       (values in Characterisation, section Clocked cells).
       ``test_droop_limit``, ``test_bisection_with_a_failing_settled_end`` and
       ``test_bisection_that_never_flips`` cover the search
       (tests/test_clocked.py). The race benches that share the limit are not
       built.
     - the characteriser, then judcel_edcvsl2_and4_1
     - closed for the constraint search, open for the race benches
   * - 3
     - OpenSTA reads ``nochange_*`` groups without a warning and does not
       check them. An input launched 1 ns after CLK rise met hold by 0.84 ns
       and setup by 8.86 ns.
     - high
     - ``make sta`` fails when a data pin of a clocked cell is reached by a
       path launched at the rising clock edge. The Verilog model reports a
       data edge while CLK is high.
     - ``test_inputs_after_rising_edge_fail`` (tests/test_sta.py) runs
       ``block/sta.tcl`` on an SDC that launches the inputs 1 ns after the
       rising edge, and it fails. The Verilog report is tested under case 1 of
       the second table.
     - the block repairs
     - closed
   * - 4
     - CLK to OUT is a combinational arc from a clock pin, so STA captures the
       evaluated output a whole period later. An evaluation of 6 ns at
       100 MHz showed +1.87 ns of slack, although precharge starts at 5 ns.
     - medium
     - The block's SDC captures clocked outputs at the falling edge
       (``set_output_delay -clock_fall``).
     - ``test_slow_evaluation_fails_at_the_falling_edge`` (tests/test_sta.py)
       times a Liberty copy whose DCVSL evaluates in 6 ns, which fails, and
       shows that a whole-period capture would pass it.
     - the block repairs
     - closed
   * - 5
     - An EDCVSL fall is 13 to 25% slower with 5 fF on the other output than
       with 14 fF, so a ``min_capacitance`` near 10 fF is needed. eq4 loads
       clocked outputs with one inv_1, and no step reads OpenSTA's
       capacitance checks.
     - medium
     - ``make sta`` fails on max_transition, max_capacitance and
       min_capacitance violations, and eq4 loads each EDCVSL output within its
       limits.
     - ``block/sta.tcl`` fails on any max_transition, max_capacitance or
       min_capacitance violation, and ``test_overloaded_output_fails``
       (tests/test_sta.py) shows the max_capacitance case.
       ``test_underloaded_edcvsl_output_fails`` takes the load off ``and2_t``,
       whose judcel_edcvsl2_and4_1 output then lies below its
       ``min_capacitance`` of 15 fF, and ``make sta`` fails.
     - the block repairs, then judcel_edcvsl2_and4_1
     - closed

Review of the Type II redesign
------------------------------

The Type II form with intermediate precharge (M10 to M12), the sizing's
robustness rule, the study's paper form and the characterisation budget were
reviewed once more against the Judcel specification and the plan, with the
EDCVSL paper. Five failing cases were shown on schematic netlists with guessed
widths, and the plan was fixed for each. They are findings 19 to 23 of the design
review of the Judcel plan, section Review of the Type II redesign. The review
also ran both M9 faults on the new form: the design patch gave a fall skew of
150% at tt and left OUT at 1.12 V at ss, so both entries still fail their checks.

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
   * - 19
     - With M9's gate at VDD, M9 starts about as strong as the tree and OUT
       dips, which slows OUTB. With ABCD = 1111 and OUTB at fan-out 4 at tt,
       T(OUTB) was 285.8 ps with OUT at 0 fF, 236.6 ps at fan-out 1,
       211.6 ps at 10 fF and 197.6 ps at 100 fF. Whatever load the
       characteriser holds OUT at, the 5% other-load row fails at one end of
       a wide load range.
     - high
     - The fall of one output may move by at most 5% over the other output's
       allowed load range, a hard bound of the sizing sweep, so M9 and M11 are
       chosen under it. ``min_capacitance`` follows from it, and the block
       loads every output within it.
     - The sizing bound (15 to 57 fF, doc/sizing_edcvsl2_and4.rst: 4.9% at
       tt and 4.6% at ss for the point taken), ``min_capacitance`` of 15 fF,
       the held load of 25 fF, and the race bench's other-load row at 4.50%
       (tt) and 3.64% (ss) on the extracted cell. ``test_other_load_*`` in
       tests/test_sizing.py cover the bound just past and just under 5% in
       both orders.
     - judcel_edcvsl2_and4_1
     - closed
   * - 20
     - A robustness row over fan-out 1 to 5 and 50 to 200 ps edges: twelve
       width combinations all spread the signed fall skew by 27 to 43 points
       over that set, more than the 20 that a 10% row allows.
     - medium
     - The bound row covers fan-out 4 over 50 to 200 ps edges. The fan-out 1
       to 5 spread is printed as a stretch figure and reported by the study's
       fan-out sweep.
     - The skew benches print the worst skew over 50, 100 and 200 ps edges,
       and the rows dcvsl_and4_*_skew_edges and edcvsl2_and4_*_skew_edges
       hold it to 10%. The sizing report prints the fan-out 1 to 5 spread of
       the point taken (34.4 points at tt, 35.6 at ss). The study's fan-out
       sweep is not built.
     - the skew benches, then the study
     - closed for the rows; open for the study's sweep
   * - 21
     - The study's paper form drawn by the same generator kept the new cell's
       0.6 um M9: 478 ps against 181 ps at fan-out 4 and tt, and OUT ended at
       0.46 V at ss against the 0.16 V bound, so Table 2 would measure the
       width, not the form.
     - medium
     - The paper form is sized by the same sweep and bounds on its own
       netlist, and its widths are printed beside Table 2.
     - ``python -m judcel.sizing judcel_edcvsl2_and4_paper`` on
       schematics/judcel_edcvsl2_and4_paper.sch (doc/sizing_edcvsl2_and4_paper.rst)
       takes M9 at 24 um, which meets the end level. No point of that form
       meets the edge and other-load bounds, and the report lists its misses.
       The study run is not built.
     - the paper form's sizing, then the study
     - closed for the sizing; open for the study
   * - 22
     - The end-level bound (within 10% of VDD at ss) applied to every clocked
       tree, but a Type I diode-side output never gets there: 1.08 V at
       M9 = 0.6 um and 0.46 V at 24 um, at ss and fan-out 4. The Type I sweep
       has no feasible point.
     - medium
     - The end-level bound applies to full-swing outputs. The Type I diode
       side is bound by its V_low margin at ss and the largest load.
     - The Type I sizing report and the V_low row. judcel_edcvsl1_and4_1 is
       not built.
     - judcel_edcvsl1_and4_1
     - open
   * - 23
     - The 4,000-transient cap assumed 0.3 s a transient. At the measured
       0.43 s of a clocked cell, 3,999 transients take 28.7 minutes a corner
       and CI 61.7 minutes, and no gate fails first because time is only a
       benchmark.
     - high
     - The count test weights each cell kind's transients by a committed cost
       factor from ``make bench`` and bounds the weighted count at 15 minutes
       per corner. It stays a count.
     - The weighted count test, just under and just past the bound. Not
       built: the count test still bounds the plain count at 4,000.
     - the characterisation budget
     - open

Review of inner-node precharge
------------------------------

One reviewer read the change that precharges every inner node of the clocked trees by
CLK-gated pfets, with the Judcel specification and the plan only, and worked cases through it on
schematic netlists with guessed widths. Two faults were shown (findings 30 and 31). The Type I
low level, CLK slews up to 1.5 ns, leakage with the clock stopped and the precharge pulse width
were not checked. Finding 29 is the fault that the change answers.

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
   * - 29
     - After CLK stood low, nfet-precharged inner nodes kept charging; first evaluations
       ran 15.1% (DCVSL) and 8.9% (Type II) over tables, tt.
     - high
     - DCVSL: CLK pfets precharge X, XB, foot_c, t1 to t3.
     - Rows ``CELL_first_evaluation``, ``CELL_first_transition``.
     - judcel_dcvsl_and4_1
     - closed; Type II open
   * - 30
     - Type II with the series nodes precharged to VDD, ABCD = 1111, ss, 3.6 fF on each
       output: OUTB ends at 1.50 V and OUT drops to 0.69 V, because M9 pulls OUT down while
       the tree still discharges the nodes. A 2.4 um tree ends the same way. Within the
       Liberty's loads the cell evaluates right, but the sizing sweep with the pfets finds no
       point whose falls move by less than 11.9% over the other output's load range.
     - high
     - The Type II keeps its tree as it is, and its stopped-clock rows are listed as unmet.
     - The race bench and ``stopped_edcvsl2_and4`` at tt and ss.
     - judcel_edcvsl2_and4_1
     - open
   * - 31
     - The pfets make the DCVSL reference 18 to 32% slower at fan-out 4, raise its energy per
       cycle by 23% and its CLK capacitance by 64% (schematic, guessed widths), and both
       tables of the study are normalised to it.
     - medium
     - The cell's document gives delay, energy and CLK capacitance of the drawn cell, and the
       study states the reference's form.
     - ``skew_dcvsl_and4`` and the committed Liberty; the study run.
     - judcel_dcvsl_and4_1, then the study
     - closed for the cell, open for the study

Checked and not counted
-----------------------

The design review of the Judcel plan also looked at two points that it did not
count as faults. The first was whether ``alterparam`` with ``reset`` reloads the
model deck at each grid point. In one ngspice 45 session, 40 points of a small
bench took 8.3 s against 4.3 s for a single point, which puts a point at about
0.1 s. The second was that two stacked NMOS rows below the well line fit only
devices of W <= 0.37 um. The plan offers stacked rows as an option, not as the
layout style.
