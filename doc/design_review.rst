Design review
=============

The plan was read by three reviewers side by side, with the requirements and
nothing else. One followed ordinary operation through every hand-off, one
pushed the parts to their limits, errors and mode changes, and one recomputed
the budgets. They worked by reading and hand calculation, and each finding
comes with a failing case. The plan was changed to fix rows 1 to 12. Rows 13
to 16 are the cases of a second reading of the plan and the specification by
one reader (issue 4), whose fixes are rules in ``doc/cells.rst``. That issue
gives no severities. We rate each case major, because each lets a cell pass
signoff and then fail in a block. Nothing was simulated in either review. The
last two columns name the test or run that covers each fix, and whether it
exists now or comes with the part it concerns.

The work of the first issue changed the plan in places: static forms only for
XOR2 and MUX2, fingers drawn as gate columns of their own, a pin-access rule
that counts the router's landing, Metal2 inside a cell, and a planted fault
built early. One fresh reviewer, who had not worked on the project, read those
changes against the plan and reported rows 17 to 22. That review read the
drawings, the Liberty files and the code, and ran the layout engine and
KLayout's space check; it ran no simulation.

Rows 23 to 27 are the second round of the plan's own review (its findings 13
to 17), with the tests and runs that now cover them. The work that built the
routed block and npl_dff_tg_1 was then read by one more fresh reviewer, who
took the flow and the sequential characterisation against the plan, ran
single decks, OpenSTA and Icarus in a copy of the project, and reported rows
28 to 33.

The sizing loop was read against the plan by one more fresh reviewer, who ran
the loop on model evaluators and on the real evaluator with planted ngspice
output, and the command line on bad input, but no real loop run and no
``signoff sim`` confirmation. That review reported rows 34 to 45.

The two dynamic flip-flops (npl_dff_c2mos_1 and npl_dff_tspc_1) and their
benches were read against the plan by one more fresh reviewer, who ran short
ngspice decks on the extracted cells at their hand seeds (the glitch over
clock slews and after long phases, charge sharing, a shift register at
mos_ff and -40 C, retention at the skewed corners, the leakage decks) and the
overhead bench on a schematic cut into a latch. That review ran no
``signoff`` check and did not read the energy bench, the routed block or the
documents. It reported rows 46 to 51.

Several fixes concern parts that are not built yet: the SR latch and its
``sr_ratio`` bench, the demonstrator arrays and their stream bench,
``flow/tapcell.tcl``, and the planted faults that come with them. Their tests
are written together with those parts.

.. list-table::
   :header-rows: 1
   :widths: 3 24 7 24 30 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - At the slow corner a PRBS7 feedback path of flip-flop, XOR2 and the
       LOAD MUX2 needs 712 to 750 ps before wiring, against a 666.7 ps bit
       period at 1.5 Gb/s.
     - blocker
     - No MUX2 in the loop (slice 1 takes XOR2 of Q6 and Q7, LOAD held for
       two clocks seeds slices 2 to 7). Rows of 400 ps for the flip-flop
       overhead and 180 ps for XOR2 and MUX2, folded slices, and a path
       budget with 57 ps of slack.
     - ``xor2_delay`` and ``mux2_delay`` at both corners. The overhead rows
       and the stream bench at both corners.
     - Delay rows exist. Overhead rows and stream bench are not built yet and
       come with the flip-flops and the demonstrator.
   * - 2
     - Candidates scored in parallel write the same extraction files, so
       most of them are scored on another candidate's devices, and the 1 %
       size tolerance of LVS hides it.
     - major
     - Each candidate gets its own scratch root with copies of the
       configuration and limits, and its extracted widths are compared with
       its sizing before simulation.
     - ``tests/test_shrink_run.py``, two sizings of npl_mux2_1 prepared at
       once in their own scratch roots, each extraction checked against its
       own schematic and refused against the other's; and
       ``tests/test_shrink.py``, two groups of one width on different gate
       nets told apart (row 36).
     - Fixed. Every candidate of every run in ``doc/shrink.rst`` was checked.
   * - 3
     - The platform's tap script only cuts rows, so no npl_tap_1 is placed,
       and its fill list holds decap cells that break M1.b.
     - major
     - ``flow/tapcell.tcl`` places npl_tap_1 and then cuts rows, and
       FILL_CELLS names our fill cells alone. Later corrected (the plan's
       review, "Later correction"): a held-out routed block with the
       platform's decap cells was clean, so FILL_CELLS keeps the platform's
       list, and the platform's tap script serves while every logic cell
       carries its own ties.
     - signoff's routed check on the block of ``doc/block.rst``, which keeps
       the platform's tap script and fill list; a test that the tapcell
       stage's database holds npl_tap_1.
     - The routed check passes in every CI run with the platform's fill and
       decap cells (``doc/block.rst``). ``flow/tapcell.tcl`` and its test
       come with npl_tap_1 (``signoff/pending``, plan:block:tapcell).
   * - 4
     - With S, R and CLK high both pull-down stacks act, Q and QN sit near
       0.2 V, and the state after release depends on input order, so a
       correct latch fails logic and the planted fault proves nothing.
     - major
     - ``legal = "!(S & R)"`` for npl_srlatch_1, with Verilog and Liberty
       for the legal inputs only.
     - ``signoff run --only logic`` on the clean latch at both corners, then
       the pull-down fault failing logic and ``sr_margin``.
     - Not built yet. Comes with the SR latch and its fault.
   * - 5
     - A bisection that alters M7 and M8 by name finds no such devices in
       the extracted netlist, where devices are renumbered and fingers are
       split, so ``sr_margin`` fails on a correct latch.
     - major
     - ``sr_ratio`` finds M5 to M8 by their connections, sums fingers, fails
       unless it finds exactly those devices, bisects between fixed bounds
       and prints a margin below 1 for a latch that cannot switch.
     - Unit test on an extracted netlist with its device lines shuffled, and
       ``signoff sim`` of ``sr_ratio`` at both corners.
     - Not built yet. Comes with the SR latch.
   * - 6
     - Area counts whole sites and width runs vertically, so no width move
       saves area. The loop stops at the seed or walks every width down,
       about 7,300 evaluations for the TG flip-flop, with no limit.
     - major
     - Area moves remove a whole gate column, width moves shrink a group by
       10 % and are judged on energy alone, and the loop stops at 600
       evaluations.
     - ``tests/test_shrink.py``, a single-finger seed (npl_mux2_1) has no
       area move, and the cap of evaluations holds; ``tests/test_shrink_run.py``,
       a two-finger seed (npl_xor2_1) loses two sites by its area move. The
       runs of ``doc/shrink.rst`` give each cell's evaluation count.
     - Fixed. Only npl_xor2_1 has an area move so far; a column freed by
       merging diffusion is not built (row 39).
   * - 7
     - The loop stops within about 1 ps of a row that signoff judges with its
       own runs, so a 0.3 % difference fails it.
     - major
     - The loop aims 3 % inside each row (margin 1.25 for the 1.2 row) and
       confirms its final sizing with ``signoff sim`` before writing
       ``sizing/``.
     - ``tests/test_shrink.py``, a figure and a candidate at 98.5 % of the
       row refused and one at 96.9 % taken, and a lower bound mirrored; the
       ``signoff sim`` confirmation ends every run, the CI run included
       (``tests/test_shrink_run.py`` reads its result).
     - Fixed.
   * - 8
     - Verilog must equal its rebuild while Liberty may drift by 1 % or
       0.5 ps, so a specify block written from the rebuilt Liberty breaks the
       rebuild, and a set-up found in 1 ps steps can move by a whole step.
     - major
     - The specify block is read from the committed Liberty of the typical
       corner, and the last bisection bracket is interpolated.
     - ``tests/test_rebuilt.py`` (a rebuilt Liberty changed by 0.3 % in a
       copy still passes ``signoff run --only rebuilt``) and
       ``tests/test_verilog.py`` (specify block from the committed typical
       Liberty).
     - Both tests exist. The set-up, hold and pulse-width searches of
       ``naplait/sequential.py`` interpolate their last bracket (under
       0.5 ps) on clock to Q; ``tests/test_sequential.py`` covers the
       interpolation and a picosecond short of each result failing.
   * - 9
     - A seed that misses its target has no accepted move and is returned, a
       candidate that breaks the latch stops the whole run, and widths under
       0.30 um give uncontacted diffusion that only CI finds.
     - major
     - Upsizing moves first, a non-zero exit naming the missed target,
       circuit failures returned as results, tool failures stop the run, a
       0.30 um width floor, and the kit's DRC on every accepted candidate.
     - ``tests/test_shrink.py``: a seed at 101 % of the row upsized until it
       meets it, a seed that cannot be upsized enough naming the missed row,
       a circuit failure rejected while the round goes on, a candidate that
       fails the DRC not taken, a tool failure stopping the run, 0.25 um and
       an off-grid width refused. ``tests/test_bench.py``: garbled search
       output stops the run. ``tests/test_shrink_run.py``: a candidate that
       cannot be drawn, or lies under the floor, is rejected with its reason.
     - Fixed. signoff's DRC and logic checks run on every candidate before it
       is taken.
   * - 10
     - The kit's NWell edge and its Activ near the cell edge leave a window
       for our NWell bottom that no rule alone gives (NW.d against NW.b), so
       edges derived from rules fail DRC next to kit cells.
     - major
     - The template reads the edge geometry (NWell edge and overhang, pSD
       bands, tie strips) from the kit's fill cell and asserts that the
       device region from the rules fits inside it.
     - ``tests/test_template.py`` (edges from the kit's fill cell), the
       abutment check with sg13g2_xor2_1 in ``library.abuts``, and a DRC run
       on a row of kit cell, npl_fill_2, kit cell.
     - Template test and abutment exist. The fill-row DRC is not built yet
       and comes with the fill cells.
   * - 11
     - Set-up and hold bisections, signoff's re-simulation of the arcs and
       the transistor-level stream runs take 50 to 75 minutes on two cores,
       against 56 in the plan.
     - major
     - Bisections start from the neighbouring grid point, the reversed-tap
       fault is caught at the Verilog level, each fault rebuilds only its
       part, and every stage logs its wall time.
     - CI run pinned to two cores that logs each stage's time against the
       plan's table.
     - Bisections start from the neighbouring grid point and every stage
       logs its time (``build/stages.txt``). The stage times of a CI run on
       eight cores and of one pinned to two cores are in the closing note of
       the work that built npl_dff_tg_1. The stream bench and two faults are
       not built yet.
   * - 12
     - A Via1 pad on the tracks at y = 0.42 um and 3.36 um is 0.055 um from a
       rail (M1.b asks 0.18 um), and the platform's tracks use other
       pitches than our pins assume.
     - minor
     - Pins use the tracks at j = 2 to 7 only, and the block flow uses
       ``flow/make_tracks.tcl`` (0.48 um in x, 0.42 um in y, Metal1 to
       Metal5).
     - Pin-access unit test in ``tests/test_template.py`` (two legal access
       points for every signal pin), and signoff's routed check.
     - Unit test exists. The block flow uses ``flow/make_tracks.tcl``, and
       signoff's routed check passes on it in every CI run.
   * - 13
     - A MUX2 of two transmission gates wins on sites and supply energy, and
       passes its row from an ideal source. In a block the driver of A0 also
       charges X's load, which a fixed Liberty input capacitance cannot show.
     - major
     - Only forms whose signal inputs go to gates alone and whose output is
       driven from VDD and VSS by a static stage. Pass gates may sit inside
       the cell. Already handled: npl_mux2_1 and npl_xor2_1 are static (see
       ``doc/cells.rst``).
     - ``benches/cases/passgate_mux2.sp``, run by
       ``benches/cases/run_passgate_mux2.sh`` (tt, 1.2 V, 25 C, S = 0,
       minimum pass gates, figures as A0 falling / rising). From an ideal
       ramp of 50 ps slew, A0 to X takes 56/55 ps at 10 fF and 355/427 ps at
       100 fF. Behind sg13g2_inv_1, IN to X takes 94/108 ps at 10 fF and
       534/686 ps at 100 fF, so the driver adds 38/52 ps at 10 fF and
       179/259 ps at 100 fF. The driver delivers 15 fC at 10 fF and
       121 to 123 fC at 100 fF (equal to 13 fF and 101 to 103 fF at 1.2 V). The
       same driver into npl_mux2_1 (its schematic in ``spice/``, three NAND2
       and a select inverter) delivers 4.8 fC and takes 34.9/36.9 ps at both
       loads.
     - Already handled. The deck's run exists.
   * - 14
     - Two clocked-CMOS latches make pin Q of npl_dff_c2mos_1 a storage node
       that nothing drives while CLK is low, so coupling from routed
       neighbours can pull a stored 1 near the next gate's threshold.
     - major
     - Q is driven by a static inverter, with an inverter at D to keep the
       polarity (``doc/cells.rst``).
     - ``tests/test_dynamic_flops.py``: a stored 1 with two neighbours
       coupled into Q by 4 fF each, falling while CLK is low at the slow
       corner, is back within 10 % of VDD a nanosecond later on both dynamic
       flip-flops, while the schematic cut to put the slave's node on the pin
       stays at 0.66 V.
     - Fixed.
   * - 15
     - While npl_dff_tspc_1 holds 0, each rising clock edge can discharge
       the last stage's output with the middle one and pulse Q, and no row
       looks at Q between real transitions.
     - major
     - A loop target and a bench: with 0 repeated, Q's peak stays under
       20 % of VDD at both corners, at the extreme clock slews and the least
       and greatest loads (``doc/cells.rst``).
     - Row dff_tspc_glitch (bench ``dff_tspc``) at both corners, a target of
       the loop's runs (``doc/shrink.rst``), and ``tests/test_glitch.py``:
       the peaks read again from the waveforms, the slews and loads against
       the Liberty tables, and a third stage that outruns the second failing
       the row.
     - Fixed.
   * - 16
     - Retention measured at ss only takes the corner that leaks least, so a
       typical or fast die at 125 C loses its bit inside the stated time.
     - major
     - Retention of both stored values at 125 C with mos_tt, mos_ss, and
       mos_ff at the highest supply, and the shortest time is stated
       (``doc/cells.rst``).
     - The command bench ``retention`` (rows dff_c2mos_retention and
       dff_tspc_retention) and ``tests/test_retention.py``, with a hand
       estimate of the worst C2MOS case.
     - Fixed.
   * - 17
     - A change of size can need a new plan. Widths are capped by the row
       (NMOS 0.96 um, PMOS 1.24 um) and by poly straps, fingers are columns of
       the plan, and wiring names columns by number. A 10 % move of
       npl_xor2_1's nor_n finds no room for a contact, and two moves of
       npl_mux2_1 drew poly 160 nm from the S strap without an error, so the
       loop's upsizing moves have no legal step.
     - blocker
     - Now: the engine refuses Metal1 or poly of two nets under M1.b or
       Gat.b with a PlanError, so no move yields a broken GDS. With the loop:
       fingers become part of a size (one plan column split in n), or the
       loop searches one plan per finger count.
     - ``tests/test_size_moves.py``: every 10 % width move within the floor
       and the row must draw. Four moves fail today and are listed there.
     - The four misses are mended: the plans of npl_xor2_1 and npl_mux2_1
       now take every coordinate from the geometry, and every move of the
       loop draws (``tests/test_size_moves.py``, ``tests/test_mux2_layout.py``,
       ``tests/test_fingers.py``). A finger count is a size where the cell
       names a finger set, and the plan of npl_xor2_1 holds one and two
       fingers. npl_dff_tg_1's growth of tm_p and ts_p to 1.22 um is a listed
       miss, because a plan that drew it took an 18th site
       (``signoff/pending``, plan:loop:fingers). The engine's own spacing
       check still covers M1.b and Gat.b only (plan:engine:spacing).
   * - 18
     - npl_xor2_1's inputs each drive six gates (A 7.7 fF, B 6.5 fF) and X
       rises in 114 to 123 ps at the slow corner. In the PRBS7 loop that adds
       about 48 ps outside every row (flip-flop load, slow Q edge into the
       XOR2, slow X edge into D), which leaves about 9 ps of the 57 ps slack
       once the wiring takes its 30 ps. Estimated with the kit's
       sg13g2_dfrbpq_1 as stand-in flip-flop.
     - major
     - Score XOR2 and MUX2 from a real driver into a flip-flop's D pin, or
       bound X's slew, and give pin load and D slew lines in the budget.
     - A slow-corner path bench: flip-flop, extracted npl_xor2_1 and the
       wiring load, into a flip-flop's D, closing within 636.7 ps.
     - Not built yet. Comes with the flip-flops and the demonstrator
       (``signoff/pending``, plan:bench:prbs7_path).
   * - 19
     - npl_mux2_1's S arc is the slowest (219 ps at review, 224 ps now, at the
       slow corner and 10 fF), and no row bounds it. If LOAD leaves a
       CLK-clocked flip-flop and drives the eight S pins of SER8 (38 fF), the
       path misses 666.7 ps by about 80 ps.
     - major
     - State how the stream bench times LOAD. Then add a row and a budget
       line for the S arc, or launch LOAD early, or buffer it.
     - The stream bench at the slow corner with LOAD from a CLK-clocked
       flip-flop.
     - Not built yet. Comes with the SER8 array (``signoff/pending``,
       plan:bench:ser8_load).
   * - 20
     - The pin-access check counted a crossing whose via landing leaves a
       notch under M1.b against the pin's own metal (npl_xor2_1 pin B at
       1.92, 1.68). B had two other points, so no cell failed.
     - minor
     - The landing is merged with the pin's Metal1, and KLayout's notch
       check must find no new notch.
     - ``tests/test_template.py`` (a landing that leaves a notch is refused).
     - Fixed. The test exists.
   * - 21
     - At the bench's point some arcs rise and fall within 3 % of each
       other, so a swapped edge there stays inside the 1.5 % comparison, and
       the test planted a swap only on the widest arc.
     - minor
     - Plant the swap on every arc. Where rise and fall lie within twice the
       tolerance, the swap moves each figure by less than the tolerance and
       cannot be seen at that point.
     - ``tests/test_bench_liberty.py``, one planted swap per arc.
     - The test exists, and now compares the built Liberty with the bench on
       the extracted netlists. npl_xor2_1's A arc with B low (rise and fall
       0.2 % apart) is a listed miss, and since the sizing loop's run so are
       npl_mux2_1's two A1 arcs (rise and fall 0.9 % and 0.8 % apart at the
       typical corner).
   * - 22
     - Stale text: the XOR2's transistor count, "NAND3" for the MUX2's
       output stage, a misplaced comment in the rule check, and a machine
       path in ``tests/conftest.py``.
     - minor
     - Corrected.
     - None needed.
     - Fixed.
   * - 23
     - The plan's second round, finding 13. The rows are taken at 10 fF and
       50 ps slews, and nothing bounds how fast Q slows with load, so the
       loop could spend the PRBS7 path's slack under the slices' real loads.
     - major
     - The locked row prbs7_loop_period and its bench ``prbs7_path``, which
       the loop will take as a target for npl_dff_tg_1 and npl_xor2_1.
     - ``benches/prbs7_path.sp`` in signoff's spec check at both corners
       (two rings of npl_dff_tg_1 and npl_xor2_1 with an XOR2 input, a MUX2
       data input and 5 fF on each Q), and ``tests/test_dff_benches.py``.
     - The row passes at both corners. It is a target of npl_xor2_1 and
       npl_dff_tg_1 in ``naplait/shrink.py``, run at both corners for every
       candidate before it is taken (``doc/shrink.rst``).
   * - 24
     - The plan's second round, finding 14. The budget table did not close
       against the issues' bounds.
     - major
     - The routed block's measured time and the loop's CI run in the table,
       and each stage's logged time.
     - A CI run on eight cores and one pinned to two cores, each stage's
       time from ``build/stages.txt``.
     - Measured for the present library (closing note), with the loop's CI
       run (``make shrink-ci``, four evaluations of npl_mux2_1) as a stage of
       its own.
   * - 25
     - The plan's second round, finding 15. Energy per bit from ideal sources
       leaves out the charge of the CLK pin, about 4 fJ a cycle on the kit's
       flip-flop.
     - major
     - CLK and D are driven through sg13g2_inv_1 on the measured supply.
     - ``naplait.energy.energy_per_bit``, with its hand calculation on ideal
       switches in ``tests/test_dff_benches.py``, and
       ``tests/test_flop_liberty.py``, which sums the Liberty's internal
       energies event by event over the same PRBS7 bits and compares the
       cell's own supply to 5 % (see row 28).
     - Both tests exist.
   * - 26
     - The plan's second round, finding 16. Width moves add no site, so
       "delay gained per site" divides by zero for every upsizing width move.
     - minor
     - Width moves ranked by delay gained per energy added, column moves only
       when no width move reaches the target.
     - ``tests/test_shrink.py``: the seed at 101 % of a row, width moves
       ranked by gain per energy added in both orders, a width move that adds
       no energy first, column moves by gain per site in both orders, and a
       column added only when no width move was taken.
     - Fixed.
   * - 27
     - The plan's second round, finding 17. The least D-to-Q delay exceeds
       clock to Q plus set-up by the push-out that the set-up allows, more
       than the difference between the D edges, so a sum cannot show a
       swapped edge.
     - minor
     - For each D edge, D to Q at that edge's Liberty set-up against the
       set-up plus 110 % of that edge's clock to Q.
     - ``tests/test_flop_liberty.py``, at 100 ps data and clock slews (a
       point of both grids), to 1 ps, with the set-up tables swapped, the
       clock-to-Q tables swapped and the set-up doubled, each failing.
     - The test exists. At that point the two edges' set-ups lie about
       21 ps apart and their clock to Q about 5 ps (typical corner), so both
       swaps show.
   * - 28
     - Fresh review of the flow and the sequential characterisation, finding
       1. The CLK pin's energy was given only for D equal to Q, so a falling
       clock edge after D moved while CLK was high (64 of 127 cycles of
       PRBS7) had no group. It costs 24.8 fJ against 16.0 fJ with D equal to
       Q (typical, 50 ps), and a sum by each group's ``when`` fell 30 % short
       of the cell's supply. The hand check had reached 2.4 % only by
       counting D's edges at the energy for CLK low.
     - major
     - Groups ``D&!Q`` and ``!D&Q`` on the CLK pin, their fall measured after
       D moved while CLK was high, their rise zero because Q's arc carries
       that edge, as in the kit's Liberty. The hand sum takes each group only
       where its ``when`` holds.
     - ``tests/test_flop_liberty.py``, energy per bit against the Liberty
       summed group by group, to 5 %.
     - Fixed. The sum agrees to 1.4 % at the typical corner.
   * - 29
     - Finding 2. The block's SDC gave the outputs no budget, so its setup
       slack held only for that reason, repair still put a buffer into the
       PRBS7 feedback (117.8 ps), and one input delay served both min and max,
       which hid hold misses at SER8 inputs that may change at the clock
       edge.
     - major
     - A stated output budget with the misses listed in ``signoff/pending``,
       separate min and max input delays, and the PRBS7 feedback nets kept
       free of repair buffers.
     - ``flow/corners.tcl`` slack under those budgets, a test that no buffer
       sits on the feedback nets in the routed netlist, and an Icarus test of
       the block's PRBS7 and SER8 logic.
     - See ``doc/block.rst`` and ``signoff/pending`` for the state of this
       work.
   * - 30
     - Finding 3. At 200 and 600 ps of clock slew the pulse-width search
       stopped at the full-swing ramp with no failing trial, so the table
       held the ramp itself, at least 30 % above the real limit (a 233 ps
       pulse still stored the bit where the table said 333 ps).
     - minor
     - Pulses narrower than a ramp turn back short of the rail at the
       clock's slope, the search runs on the 50 % width, and a search that
       never saw a failing trial is refused.
     - ``tests/test_sequential.py``: a 600 ps slew pulse searched below its
       full swing, a search without a failure refused, and a picosecond short
       of the high and the low pulse failing.
     - Fixed. The slow corner's widths at 200 and 600 ps are now 228 and
       402 ps for the high pulse.
   * - 31
     - Finding 4. The flip-flop's leakage counted VDD alone, while the plan
       asks for all supplies. A high input's source delivers about 34 pW of
       gate current at the typical corner, so D&CLK&Q read 402 pW against
       469 pW.
     - minor
     - Leakage sums every source of each state's operating point, as the
       combinational cells' does.
     - signoff's arcs check (three leakage states at each corner), which now
       passes with the input sources counted.
     - Fixed.
   * - 32
     - Finding 5. Every check of the constraint tables read a point on their
       diagonal, so transposed set-up and hold tables passed our tests.
     - minor
     - A second point off the diagonal (600 ps data slew, 10 ps clock slew).
     - ``tests/test_flop_liberty.py``, with a transposed set-up table
       failing at that point.
     - Fixed for set-up. Hold has no D-to-Q cross-check of its own, and
       signoff's arcs check samples its off-diagonal point.
   * - 33
     - Finding 6. ``doc/block.rst`` still described the kit's flip-flop after
       the block changed, and read the report's -73.8 ps as a negative
       set-up, where OpenSTA prints the set-up subtracted from the required
       time.
     - minor
     - The document rewritten for the run with npl_dff_tg_1, with the sign
       corrected.
     - None beyond reading.
     - Fixed.
   * - 34
     - Fresh review of the sizing loop, finding 1. A run that was cut off and
       started again with another seed, other code or other cells' netlists
       resumed from the old history and returned a sizing grown from the old
       seed.
     - major
     - The first round records the seed, the corners and digests of the
       code, the configuration, the limits, the benches and the other cells'
       layouts and netlists. A resume on other inputs stops and names what
       changed.
     - ``tests/test_shrink.py``, a resume on another seed refused.
     - Fixed.
   * - 35
     - Finding 2. Each candidate takes the other cells' netlists from
       ``build/``, so two cells that both hold ``prbs7_loop_period`` and run
       at once each spend the row's slack against the other's old netlist.
     - major
     - A run is tied to the netlists it began on (row 34). npl_mux2_1 and
       npl_xor2_1 run first, npl_dff_tg_1 after both are rebuilt, and
       signoff's spec check judges the row on the rebuilt library.
     - signoff's spec check of ``prbs7_loop_period`` at both corners in every
       CI run.
     - Fixed in the order of the runs of ``doc/shrink.rst``. npl_xor2_1's
       run used npl_mux2_1's seed, whose MUX2 input loads Q in the bench;
       npl_mux2_1 holds no ``prbs7_loop_period`` target of its own.
   * - 36
     - Finding 3. The width check compared only widths, so six PMOS groups of
       npl_dff_tg_1 at one width passed against each other's schematic.
     - minor
     - Each finger is compared with its model, gate net, width and length;
       a gate net that extraction renamed is left out on both sides.
     - ``tests/test_shrink.py``, two devices of one width on CLK and D
       swapped and refused.
     - Fixed.
   * - 37
     - Finding 4. When every width move that gained was refused by the DRC,
       the loop stopped without trying a column move that would have met
       the target.
     - minor
     - An upsizing round tries the width moves, and the moves that add a
       column only when none of them is taken.
     - ``tests/test_shrink.py``, a single-finger npl_xor2_1 whose width moves
       gain nothing takes the column move after them.
     - Fixed. We read the plan's "only when none of them reaches the target"
       as "only when none of them is taken".
   * - 38
     - Finding 5. The finger move was said to keep the total width, but the
       row's cap and the plan held it lower, and the label did not say so.
     - minor
     - A finger taken keeps as much of the total width as the row and the
       plan hold, stepping back a tenth of the widening at a time until the
       cell draws, and the label gives the share kept.
     - ``tests/test_shrink_run.py``, the two-finger npl_xor2_1 losing two
       sites with widths between one and two fingers' worth.
     - Fixed.
   * - 39
     - Finding 6. npl_mux2_1 and npl_dff_tg_1 have no area move, and the
       plan's column freed by merging diffusion is not built.
     - minor
     - Open, in ``signoff/pending`` (plan:loop:merged_diffusion).
     - None yet.
     - Open. Both cells meet their area goals.
   * - 40
     - Finding 7. The history was written outcome by outcome, so a run cut
       off inside a round resumed on part of it and counted its evaluations
       again, and a run that had ended resumed and ran its last round again.
     - minor
     - A round is written in one piece and closed by a line of its own; a
       resume drops an unclosed round, and a run that ended starts over.
     - ``tests/test_shrink.py``, a history cut inside its third round gives
       the uninterrupted run's result and count.
     - Fixed.
   * - 41
     - Finding 8. The sizing file's header gave the last session's time
       after a resume, and the machine's worker count rather than the run's.
     - minor
     - The time is summed over every round in the history, and the header
       gives the evaluator's workers.
     - None beyond reading.
     - Fixed.
   * - 42
     - Finding 9. ``--evaluations 0`` ran 600 evaluations, and negative
       counts were taken.
     - minor
     - Counts must be positive whole numbers.
     - ``tests/test_shrink.py``, 0 refused with a message.
     - Fixed.
   * - 43
     - Finding 10. Most rejected candidates carried no reason, and the front
       could not tell a miss from a move that was only passed over.
     - minor
     - Every rejected candidate says why: a failure, the rows it missed, no
       gain, no saving, or passed over for a better move.
     - ``tests/test_shrink.py``, every rejected outcome of a run has a reason.
     - Fixed.
   * - 44
     - Finding 11. A negative delay from a broken deck met a row's maximum.
     - minor
     - A delay, period or energy of zero or less is a tool failure that names
       its deck.
     - ``tests/test_shrink.py``, -3 and 0 stop the run with the deck's path.
     - Fixed.
   * - 45
     - Finding 12. A missing kit file or a garbled history ended in a
       traceback, a garbled figure gave no deck path, and an energy bench
       that could not be set up was taken for a circuit failure.
     - minor
     - ``naplait shrink`` ends such runs with one line naming the cause, a
       missing figure names its deck, and only a wrong output counts as the
       circuit's failure.
     - ``tests/test_shrink.py``, a garbled history, a missing figure, and a
       wrong output (rejected) against an energy run that cannot be set up
       (run stopped).
     - Fixed.
   * - 46
     - Fresh review of the dynamic flip-flops, finding 1. Their leakage was
       the supplies' mean current over 0.2 ns that began 0.4 ns after D
       settled, which is mostly nodes still settling (-516 pW in one state of
       npl_dff_c2mos_1 at the slow corner, 31.7 nW over all states). A DC
       operating point in turn lets a storage node float to its leakage
       balance, losing the bit or leaving it mid-rail.
     - major
     - Each state is the DC operating point, seeded with the transient's
       levels, as for npl_dff_tg_1 and as signoff's arcs check compares it.
       For a dynamic cell that is the current once the clock has stopped for
       longer than the retention, and ``doc/cells.rst`` says so; a state
       whose bit the operating point loses gives the current of its inputs
       with the bit gone. The leakage while the bit is still held is not
       characterised (``signoff/pending``, plan:characterise:held_leakage).
     - signoff's arcs check (leakage, within a factor of 1.35) and
       ``tests/test_sequential.py``, a state that loses Q failing a static
       cell only.
     - Partly fixed, the rest open.
   * - 47
     - Finding 2. The overhead bench passed a C2MOS schematic whose slave
       clocks were swapped, a latch open while CLK is low, at 234 ps with a
       clock to Q of -165 ps.
     - minor
     - A point whose Q crosses at or before the clock's 50 % point fails the
       search: the cell is transparent.
     - ``tests/test_dff_benches.py``, a point 260 ps before the edge on
       either D edge, and one just after it accepted.
     - Fixed.
   * - 48
     - Finding 3. The test of the bare storage node wrote its netlist into
       the folder that the run empties first, so it never ran.
     - minor
     - The netlist and the run have folders of their own.
     - ``tests/test_dynamic_flops.py``.
     - Fixed.
   * - 49
     - Finding 4. The hold search's floor let D's return start before the
       edge that set up the captured bit had ended, which ngspice takes
       without an error.
     - minor
     - The floor keeps the return after that edge.
     - ``tests/test_sequential.py``, the timeline at the floor for three
       slew pairs.
     - Fixed.
   * - 50
     - Finding 5. No test ran the ``dff_c2mos`` or ``dff_tspc`` bench, on a
       stuck cell or on the cell, and no D-to-Q run checked their set-up.
     - minor
     - The stuck-cell case and the slow-corner run with its clock to Q
       against the slow Liberty cover all three flip-flop benches, and the
       D-to-Q runs at each edge's Liberty set-up cover both dynamic cells.
     - ``tests/test_dff_benches.py`` and ``tests/test_flop_liberty.py``.
     - Fixed.
   * - 51
     - Finding 6. A measure at a transient's last point failed once the stop
       time rounded past it (the leakage states, and a hold search's
       reference run at a new ceiling).
     - minor
     - Every characterisation transient runs one largest step past the time
       it is read at.
     - The characterisation runs of ``make test``.
     - Fixed.
   * - 52
     - npl_dff_tg_1's Liberty CLK capacitance was 10 to 13 % below its
       settled charge per edge, because D moved before the falling edge had
       settled.
     - minor
     - D now waits until that edge has settled.
     - ``tests/test_clock_capacitance.py``.
     - Fixed.
