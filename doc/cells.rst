Cells
=====

Naplait's cells sit on the kit's CoreSite (0.48 um by 3.78 um), so they share
rows with the SG13G2 standard cells and abut them on either side. Every logic
cell carries its own well and substrate ties. Pins are listed in port order,
which is the order of the schematic's ``.subckt`` line and of the LEF.

.. list-table::
   :header-rows: 1
   :widths: 18 22 22 26 12

   * - Cell
     - Function
     - Pins
     - Circuit
     - Status
   * - npl_xor2_1
     - X = A ^ B
     - A B X VDD VSS
     - NOR2 feeding an AOI21 with two-finger inputs, static
     - built, first release
   * - npl_mux2_1
     - X = S ? A1 : A0
     - A0 A1 S X VDD VSS
     - select inverter and three NAND2, static
     - built, first release
   * - npl_dff_tg_1
     - D flip-flop, rising edge
     - D CLK Q VDD VSS
     - static master-slave with transmission gates
     - built, first release
   * - npl_dff_c2mos_1
     - D flip-flop, rising edge
     - D CLK Q VDD VSS
     - inverter, two clocked-CMOS latches, static Q inverter
     - built, first release
   * - npl_dff_tspc_1
     - D flip-flop, rising edge
     - D CLK Q VDD VSS
     - true single-phase clock, static Q inverter
     - built, first release
   * - npl_srlatch_1
     - clocked SR latch, S and R never high together
     - S R CLK Q QN VDD VSS
     - clocked SR flip-flop with ratioed pull-down, Figure 6.13 of
       Designing Sequential Logic Circuits
     - not built yet, full set
   * - npl_dff_tg_2
     - as npl_dff_tg_1, drive 2
     - D CLK Q VDD VSS
     - as npl_dff_tg_1, larger output stage
     - not built yet, full set
   * - npl_mux2_2
     - as npl_mux2_1, drive 2
     - A0 A1 S X VDD VSS
     - as npl_mux2_1, larger output stage
     - not built yet, full set
   * - npl_tap_1
     - well and substrate tie
     - VDD VSS
     - one site
     - not built yet, full set
   * - npl_fill_1, npl_fill_2
     - fill
     - VDD VSS
     - rails, wells and implants, no Activ
     - not built yet, full set

The flip-flops have no reset. Pins of the cells that are not built yet are
those of the plan and can still change order.

Combinational cells
-------------------

Both combinational cells are static. Every signal input drives transistor
gates only, and the output is driven from VDD and VSS by a static stage. A
driver therefore sees the same input capacitance whatever the cell's output
load is, which is what a single Liberty pin capacitance assumes. A pass-gate
MUX2 needs fewer sites and less supply energy and looks fast from an ideal
source, but in a block the driver of the selected input charges the output
load through the pass gate. The driver's delay then grows with that load,
which a fixed input capacitance does not show (row 13 of
``doc/design_review.rst`` gives the measured numbers). Pass gates may still
be used inside a cell, behind a static input stage and ahead of a static
output stage.

Among the static forms we use the smallest that serve the delay rows, which
ask for 180 ps at the slow corner (ss, 1.08 V, 125 C) into 10 fF. The
circuits are in ``naplait/cells/xor2.py`` and ``naplait/cells/mux2.py``, and
the sizes in ``sizing/``.

npl_xor2_1
~~~~~~~~~~

A NOR2 of the inputs feeds an AOI21, which drives X directly:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Stage
     - Transistors
     - Output
   * - NOR2
     - 4
     - n1 = !(A | B)
   * - AOI21
     - 10
     - X = !(A & B | n1)

X is low when both inputs are high (A & B) and when both are low (n1), and
high otherwise. The AOI21's A and B PMOS are each drawn as two fingers, and
so is its series NMOS pair (two B-over-A stacks), which makes 14 transistors
in 10 sites (4.80 um). The three groups form one finger set
(``FINGER_SETS`` in ``naplait/cells/xor2.py``), and the plan also draws them
as one finger each, 10 transistors in 8 sites, which is the sizing loop's
area move for this cell.

The kit's cell is the same circuit with single fingers in 8 sites, and it
gives 208 ps at the slow corner on ``benches/xor2.sp``
(``benches/cases/kit_cells.sh``, on the kit's schematic). Our own 8-site
layout of it gave 241 ps extracted. At the widest single fingers that the
row holds (PMOS 1.24 um, NMOS 0.96 um) it still gives 188 ps
(``benches/cases/xor2_single_finger.sp``, run by ``kit_cells.sh``, with 1 fF
of wire on X in place of extraction), because X rises through two PMOS in
series. Doubling the AOI21's
input PMOS halves that pull-up's resistance. The seed with every device at
its row's width gave 159.8 ps at the slow corner, and the sizing loop then
narrowed the devices to 173.7 ps at the slow corner and 115.4 ps at the
typical one, and from 15.58 to 13.57 fJ per bit (``doc/shrink.rst``). The
loop's one-finger candidates, with as much of the two fingers' width as the
plan holds, gave 196.5 ps at best. The seventh gate column and the diffusion
break cost two sites, so npl_xor2_1 misses its area goal of 14.5152 um2 (see
``signoff/pending``).

The gate columns are, from the left, A, B, B, A, A, B and n1. The NOR2 sits
next to the n1 column, so that n1 carries little wire: the worst arcs pass
through n1, at about 14 ps per fF of its load. Poly straps above the PMOS row
join the A columns and the B fingers, and one under the NMOS row joins the A
fingers, so the B NMOS fingers above it cannot take the row's full 0.96 um. X
reaches the stacks' drain through one Metal2 jumper, which the LEF declares as
an obstruction. Every coordinate of the wiring follows from the rules, the
template's rows and tracks and the columns' places, so each 10 % width move
draws the same plan.

npl_mux2_1
~~~~~~~~~~

A select inverter makes sb from S. Two NAND2 gates pick the data input, and a
third NAND2 combines them and drives X:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Stage
     - Transistors
     - Output
   * - select inverter
     - 2
     - sb = !S
   * - NAND2
     - 4
     - u = !(A0 & sb)
   * - NAND2
     - 4
     - v = !(A1 & S)
   * - NAND2
     - 4
     - X = !(u & v)

The cell has 14 transistors and is 10 sites (4.80 um) wide, as the kit's
sg13g2_mux2_1. A0 and A1 each drive two gates and S drives four. X rises
through one PMOS and falls through two NMOS in series, and each data arc
passes two NAND2 stages.

We tried the kit's form first: a select inverter, an AOI22 and an output
inverter, 12 transistors in 10 sites. Its data arcs pass an AOI22, whose
output rises through two PMOS in series, and the inverter. At the slow
corner our own layout of that form, at the widest devices that it allowed
(PMOS 0.98 um, NMOS 0.73 and 0.96 um), gave 204 ps after extraction in
``signoff sim`` on ``benches/mux2.sp``. The kit's sg13g2_mux2_1 gives 220 ps
on the same bench (``benches/cases/kit_cells.sh``, on the kit's schematic).
The NAND2 form's seed gave 166.1 ps at the slow corner, and the sizing loop
narrowed it to 173.8 ps at the slow corner and 116.0 ps at the typical one,
extracted, and from 17.92 to 15.88 fJ per bit (``doc/shrink.rst``).

The gate columns are, from the left, S, sb, A0, u, v, S and A1. S joins its
two gates by a Metal2 jumper between the rows, with a Via1 at each gate
contact, so no poly strap caps the PMOS under it. The S pin is a Metal1 strip
over the jumper's middle, and A0 and A1 land on the tracks at 0.84 and
1.26 um. Every device sits against its row's outer edge. The sb gate contact
is raised above the lower track, clear of the S contact's poly, which holds
the two PMOS beside it (sel_p and nand1_p) to 0.92 um. Every coordinate of
the wiring follows from the rules, the template's rows and tracks and the
columns' places, so each 10 % width move draws the same plan. The sizes are
the loop's, in ``sizing/npl_mux2_1.toml``.

The S arc is the slowest of the cell (224 ps at the slow corner, X rising
as S falls with A0 high and A1 low), because it passes the select inverter.
No row of the specification bounds it; row 19 of ``doc/design_review.rst``
covers what it means for the SER8 array.

Internal energy
~~~~~~~~~~~~~~~

Every arc is simulated one input edge at a time, from a settled state. The
energy of an output edge is the charge drawn from VDD over the edge's
window, less the standing (leakage) current at the end of the window over
the same time, times VDD. On a rising output the load's C VDD^2 is taken
off as well, because that is the charge C VDD that VDD delivers into the
load. Half of it is stored on the load and half is burnt in the pull-up. A
falling output empties the load into VSS and draws nothing from VDD for it,
so nothing is taken off the fall. The ``rise_power`` and ``fall_power``
tables therefore hold the cell's own energy on each edge, which hardly
changes with load, and a power tool adds the load's share from the net's
capacitance. signoff's arcs check compares each pin's rise plus fall with
its own runs and cannot see energy moved from one edge to the other, so
``tests/test_energy.py`` checks the split. It runs the two edges of
npl_xor2_1's A arc (B low, 50 ps, 10 fF, typical corner) again in
``naplait.energy`` with ngspice's own integration and a DC run for the
leakage, and compares each edge with its table entry to 3 % or 0.3 fJ. The
two entries lie 12 fJ apart and the load's C VDD^2 is 14.4 fJ there, so
swapped edges or a C VDD^2 on the wrong edge fail. The same file requires
every entry of both built libraries to change by less than a quarter of
VDD^2 per unit of load. The steepest entry of the present libraries changes
by 0.065 VDD^2, and an entry that held the load's energy would change by
VDD^2.

Some fall entries of npl_xor2_1 are negative (down to -2 fJ at the typical
corner). When A rises with B high, X falls, and so does the NOR2's output n1,
which draws nothing from VDD. Meanwhile the rising input pushes charge
through the gate capacitance of the PMOS that A drives, whose sources and
well sit on VDD, back into the supply. The edge deck of ``naplait.energy``
for A rising with B high (50 ps, 10 fF, typical corner, on the extracted
cell) shows 1.8 fC flowing into VDD in the first 150 ps of the edge, and
1.2 fC net over the whole 3 ns window, while the input's source delivers
10 fC. That
energy is paid by the gate that drives A, whose load includes A's pin
capacitance, so the cell's rise plus fall over a cycle stays positive (13 fJ
for this arc).

Flip-flops
----------

Every flip-flop of the library is a rising-edge D flip-flop without reset,
with the pins D, CLK and Q. D drives transistor gates only, and Q is driven
by a static inverter that sits outside every feedback loop, so a load or a
coupled neighbour on Q can never disturb the stored bit. CLK drives one local
inverter, so the pin's capacitance stays small and the cell makes its own
clock phases.

npl_dff_tg_1
~~~~~~~~~~~~

The static master-slave flip-flop with transmission gates of Designing
Sequential Logic Circuits, section 6.2.4. It has 24 transistors:

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Stage
     - Transistors
     - Function
   * - clock inverters
     - 4
     - cb = !CLK, c = !cb
   * - D inverter
     - 2
     - dn = !D, so that D reaches gates only
   * - master gate
     - 2
     - passes dn to m1 while CLK is low (PMOS on c, NMOS on cb)
   * - master inverter
     - 2
     - m2 = !m1
   * - master keeper
     - 4
     - clocked inverter from m2 back to m1, on while CLK is high
   * - slave gate
     - 2
     - passes m2 to s1 while CLK is high (PMOS on cb, NMOS on c)
   * - slave inverter
     - 2
     - s2 = !s1
   * - slave keeper
     - 4
     - clocked inverter from s2 back to s1, on while CLK is low
   * - output inverter
     - 2
     - Q = !s2

While CLK is low the master follows D and the slave holds. The rising edge
shuts the master gate and turns its keeper on, and opens the slave, so Q
takes the value that D had just before the edge. The keepers are clocked
inverters rather than plain weak inverters, so a transmission gate never
fights a keeper that is still driving the old value, and the keepers can stay
at the 0.30 um width floor. The path from D to Q passes four inverting
stages (D inverter, master inverter, slave inverter, output inverter) and two
transmission gates. Both phases come from the cell's own inverters. The slave
gate's PMOS opens on cb, one inverter after CLK, and its NMOS on c, one
inverter later.

The seed sizing puts the widest devices that the rows hold (PMOS 1.24 um,
NMOS 0.96 um) on the clock and data paths and the keepers at the floor. The
specification allows 400 ps of overhead (clock to Q plus set-up at the
optimum, the flip-flop's share of the cycle in Eq. (6.1) of the textbook
chapter) at the slow corner, and the kit's sg13g2_dfrbpq_1, whose reset
gates sit in both latches, takes 517 ps on the same bench. Narrower data-path
devices of 0.42 um, as in the kit's cell, came out near that row on the
schematic, so the seed starts wide and leaves the sizing loop room to shrink.
The loop's run (``doc/shrink.rst``, capped at 240 evaluations) took 15 moves,
all on the clock inverters: the first clock inverter went to 0.66 um PMOS and
0.51 um NMOS and the second clock inverter's NMOS to 0.70 um, which saved 8 %
of the energy per bit and added 27 ps of overhead at the slow corner.

The cell is 17 sites wide (8.16 um, 30.84 um2, against the area goal of
39.19 um2) and keeps the circuit's order from left to right: the CLK
inverter, the second clock inverter, D's inverter, then the master
transmission gate, the keeper's clock and data columns, the master inverter,
the same three columns for the slave, and the slave and output inverters.
Both rows share that order, so dn, m1, m2 and s1 each sit in one diffusion
gap under both their PMOS and NMOS. The diffusion breaks only after the
second clock inverter and after the slave inverter, because c and s2 are
drains that no other device shares. The transmission gates and the keepers'
clocked devices are split gate columns, whose poly is cut between the rows
so that each half carries its own row's clock phase. Each transmission gate
joins one half to its keeper by a poly jog between the rows and gives the
other half its own contact, which is why the transmission gates' PMOS are
1.11 um rather than the row's 1.24 um. cb runs on a Metal1 track under the
VDD contacts and c on one above the NMOS contacts. dn, m1, m2 and s1 cross
between the rows in short Metal2 jumpers, and s1 reaches the slave
inverter's gate in Metal2 over the slave keeper's clock wiring, so the LEF
declares that Metal2 as an obstruction. Every 10 % width move draws without
a new plan except the transmission gates' PMOS at 110 %, and
``tests/test_dff_tg_layout.py`` runs the kit's DRC on all the others in one
run.

npl_dff_c2mos_1
~~~~~~~~~~~~~~~

A master-slave flip-flop of two clocked-CMOS latches (Designing Sequential
Logic Circuits, section 6.3.3), 14 transistors:

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Stage
     - Transistors
     - Function
   * - clock inverter
     - 2
     - cb = !CLK
   * - D inverter
     - 2
     - dn = !D, so that D reaches gates only
   * - master
     - 4
     - m = !dn while CLK is low (PMOS stack dn over CLK, NMOS stack cb over
       dn), m floats while CLK is high
   * - slave
     - 4
     - s = !m while CLK is high (PMOS stack m over cb, NMOS stack CLK over
       m), s floats while CLK is low
   * - output inverter
     - 2
     - Q = !s

Two clocked-CMOS latches in series are non-inverting, so the slave's output
could be pin Q. Q would then be a storage node that nothing drives while CLK
is low, and a routed neighbour could couple it toward the next gate's
threshold (row 14 of ``doc/design_review.rst``). Q is therefore driven by a
static inverter, and the inverter at D keeps the polarity, so both storage
nodes (m and s) stay inside the cell. ``tests/test_dynamic_flops.py`` stores
a 1, lets two neighbours couple into Q with 4 fF each and fall while CLK is
low (10 fF load, slow corner), and requires Q back within 10 % of VDD a
nanosecond later. The extracted cell dips to about 0.82 V and comes back to
1.08 V. The same test on the schematic without the output inverter, with s
on the pin, drops to 0.66 V and stays there.

Each latch puts its clocked devices next to its output, so a rising CLK cuts
the master off at once through its PMOS and a moment later, when cb falls,
through its NMOS. While both CLK and cb are high only pull-downs are on in
both latches, and a new bit could only pass by pulling m down and then s
down, which the inversion between them forbids. The cell's hold times are
negative at both corners (table below), and the fresh review of
``doc/design_review.rst`` (rows 46 to 51) ran a three-flop shift register of
each dynamic cell at mos_ff, -40 C and 1.32 V with clock slews of 50, 200
and 600 ps, which shifted correctly at the hand seeds. At mos_ff, 1.32 V
and 125 C, two dynamic flip-flops in series on one clock fail to shift with
600 ps clock edges, because the first cell's Q moves before the second
cell's hold has passed, so on a fast die such chains need sharp clock edges.
No Liberty covers a fast die.

The cell is 12 sites wide (5.76 um, 21.77 um2, against the area goal of
29.39 um2). Its gate columns are, from the left, D, dn, the master's clocked
pair (PMOS on CLK, NMOS on cb), the clock inverter, the slave's clocked pair
(PMOS on cb, NMOS on CLK), m and s, with a diffusion break after the master
and one after the clock inverter. Two breaks are the least that any order
allows, because five chains of devices end on VDD. With both clocked pairs
beside the clock inverter CLK joins its three gates in poly, by a strap over
the PMOS row and one under the NMOS row, and only the pin needs a gate
contact. Each cb half leaves its column in a short poly jog just past its own
row and takes its contact in the neighbouring break, next to cb's drains.
Poly links between the rows, as in npl_dff_tg_1, would have capped the
PMOS widths. m is the one net in Metal2 (a jumper over cb's and s's drains),
which the LEF declares as an obstruction. The columns lie where the gate
lengths and the rules put them, so every width move keeps 12 sites, and
``tests/test_c2mos_layout.py`` runs the kit's DRC on the seed, every 10 %
move, and every group at its floor and at its row's maximum in one run.

npl_dff_tspc_1
~~~~~~~~~~~~~~

The true single-phase clock flip-flop of section 6.3.5, 12 transistors:

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Stage
     - Transistors
     - Function
   * - first stage
     - 3
     - x = !D while CLK is low (PMOS D over CLK, NMOS D)
   * - second stage
     - 3
     - y precharged high while CLK is low, y = !x after the rising edge
       (NMOS x over CLK)
   * - third stage
     - 4
     - qb = !y while CLK is high (PMOS y in two fingers, NMOS CLK over y),
       qb floats while CLK is low
   * - output inverter
     - 2
     - Q = !qb

Only CLK clocks the cell, with no inverter of its own, so the CLK pin
carries every clocked gate. D drives the first stage's gates only, and Q
comes from a static inverter. The third stage's pull-up is drawn as two
fingers of one group, because the NMOS row has six devices and every gate
column pairs one PMOS with one NMOS.

While the cell holds 0, y is precharged high and qb is high. On each rising
edge y and qb begin to discharge together, because the third stage's
pull-down is on until y has fallen. qb then dips and Q pulses although its
value does not change (row 15 of ``doc/design_review.rst``). The bench
``dff_tspc`` measures Q's highest level over four clock edges with D held
low, at 10 and 600 ps of clock slew (the Liberty table's extremes) and 1 and
60 fF of load, and prints the worst as ``q_glitch_pct``, which the row
dff_tspc_glitch bounds at 20 % of VDD at both corners. The loop's sizing
gives 1.7 % at the typical corner and 1.6 % at the slow one. The sizing loop
has that row among its targets, so no move can buy energy with a glitch.
``tests/test_glitch.py`` reads the four peaks a second time from the
waveforms, checks the slews and loads against the Liberty tables, and
requires a cell whose second stage is at the width floor against a
full-width third stage to fail the row (it gives over 100 %, since Q
captures the wrong value).

The cell is 10 sites wide (4.80 um, 18.14 um2, against the goal of
24.49 um2), drawn in poly and Metal1 alone. The rows are::

    PMOS  VDD MP1 a MP2 x | VDD MP3 y | VDD MP5a qb MP5b VDD MPq Q
    NMOS  x MN1 VSS MN4 b MN3 y | qb MN5 c MN6 VSS MNq Q

so the gate columns are D, CLK, a split column (the precharge PMOS on CLK
over the x NMOS), a split column (a y PMOS over the third stage's CLK NMOS),
y and qb. CLK joins in poly, by a strap over the PMOS row from column 1 to
column 2 and a jog between the rows from column 2's PMOS half to column 3's
NMOS half. y's drains meet in one straight Metal1 strip over that jog, and x
and qb each join their drains along a low Metal1 wire. In this order no two
nets cross, so the cell needs no Metal2. The order that puts x's drains at
both ends of the rows needed two jumpers and 11 sites. Between the rows the
two split columns stack the x gate contact, the CLK jog and the y gate
contact, so eval_n and out_p share that height (their sum at most
1.59 um), and the plan cannot draw every group at its row's maximum
(``signoff/pending``). ``tests/test_tspc_layout.py`` runs the kit's DRC on
the seed, every 10 % move and the all-floor sizing, and keeps the
all-maximum sizing as a listed miss.

Retention
~~~~~~~~~

The C2MOS and TSPC flip-flops keep their bit as charge on a node that
nothing drives for one clock phase, so each has a longest safe phase. The
charge leaks away through subthreshold current, which grows as the
threshold falls, so a typical or fast die at 125 C holds its bit for less
time than a slow one. The command bench ``retention``
(``naplait/retention.py``) therefore runs each cell with the kit's mos_tt,
mos_ss and mos_ff models at 125 C and 1.32 V, whatever the sign-off corner.
For each phase (CLK held high or low) and each stored value v it stores v
with normal clock edges, moves D to !v, which leaves one off device between
each storage node and the wrong rail, and holds CLK for the trial time. The
bit has come out right if Q stays within 10 % of v's rail until the edge
that captures !v, and then takes !v. One ngspice run per case tries the 1 us
bound first, then 1 ns, then bisects on a log scale to 2 %. A case that holds
at 1 us is printed as that bound and flagged, never as a measured time.

The runs below are of ``build/venv/bin/python -m naplait.retention`` on the
committed sizings (Sun Dec 20 2026, 08:56 UTC, 24 cases in 5 s on eight
cores). Every case not listed held to the 1 us bound.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 12 20 20

   * - Cell
     - Model
     - CLK held
     - Stored
     - Longest phase held
     - Lost at
   * - npl_dff_c2mos_1
     - mos_ff
     - high
     - 0
     - 266.6 ns
     - 270.2 ns
   * - npl_dff_c2mos_1
     - mos_ff
     - low
     - 1
     - 277.6 ns
     - 281.3 ns
   * - npl_dff_tspc_1
     - mos_ff
     - high
     - 1
     - 105.1 ns
     - 106.5 ns
   * - npl_dff_tspc_1
     - mos_ff
     - low
     - 1
     - 166.2 ns
     - 168.5 ns
   * - npl_dff_tspc_1
     - mos_tt
     - high
     - 1
     - 640.7 ns
     - 649.4 ns
   * - npl_dff_tspc_1
     - mos_ff
     - high
     - 0
     - 827.9 ns
     - 839.1 ns

The retention rows ask for 5 ns, and both cells keep far more. A clock phase
may last up to 266 ns in npl_dff_c2mos_1 and 105 ns in npl_dff_tspc_1, so
with an even duty cycle the clock must run at 1.9 MHz or more for the C2MOS
flip-flop and at 4.8 MHz or more for the TSPC one. These figures are without
mismatch, which shortens them on a given die, so the rates carry no margin.
A stopped or gated clock loses the bit in both cells after that time,
wherever it stops. The worst TSPC case is y floating high while CLK is
high: once it has leaked below the third stage's threshold, qb rises and Q
falls.

A hand estimate checks the bench at one C2MOS case: the slave's node s at
mos_ff in the low phase, storing 1 with D at 0, where the off PMOS above s
charges it. The node is held at each level from 0 V up in a DC run, which
gives the net leakage into it and Q, and a 1 MHz AC run at each level gives
its capacitance (about 4 fF). The integral of C over I from 0 V to the level
at which Q leaves its band gives 274.5 ns, against the bench's 277.6 ns on
the committed sizing (``tests/test_retention.py`` requires them within 25 %,
so a factor of 2 fails).

Against the kit's flip-flop
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below sets our three flip-flops against the kit's sg13g2_dfrbpq_1
at both corners (typ is typ_1p20V_25C, slow is slow_1p08V_125C). Ours come
from the committed Liberty and the extracted cells, the kit's from its own
Liberty and its schematic netlist (no wiring), and all were printed by
``benches/cases/dff_table.py`` (Sun Dec 20 15:17 UTC 2026, on the library of
this commit). Clock to Q is at 50 ps clock slew into 10 fF, set-up and hold
at 100 ps data and clock slews, for rising and falling D. Overhead is each
cell's own bench (50 ps slews, 10 fF, worse D edge), the kit's cell on
``dff_tg``. Energy per bit is the supply energy per cycle with the PRBS7
sequence on D at 1.5 GHz and 10 fF on Q, with CLK and D from sg13g2_inv_1 on
the measured supply (``naplait.energy``). Leakage is the mean over the
Liberty's states, and retention the ``retention`` bench's shortest case,
which runs its own corners.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - npl_dff_tg_1
     - npl_dff_c2mos_1
     - npl_dff_tspc_1
     - sg13g2_dfrbpq_1
   * - Sites, area
     - 17, 30.84 um2
     - 12, 21.77 um2
     - 10, 18.14 um2
     - 27, 48.99 um2
   * - Clock to Q, rise / fall, typ
     - 187 / 189 ps
     - 109 / 145 ps
     - 200 / 151 ps
     - 198 / 191 ps
   * - Clock to Q, rise / fall, slow
     - 289 / 295 ps
     - 166 / 222 ps
     - 320 / 239 ps
     - 300 / 295 ps
   * - Set-up, rise / fall, typ
     - 35 / 5 ps
     - 172 / 103 ps
     - 8 / 123 ps
     - 127 / 121 ps
   * - Set-up, rise / fall, slow
     - 57 / 9 ps
     - 237 / 150 ps
     - 17 / 167 ps
     - 208 / 187 ps
   * - Hold, rise / fall, typ
     - -7 / 28 ps
     - -129 / -52 ps
     - 57 / -75 ps
     - -72 / -43 ps
   * - Hold, rise / fall, slow
     - -9 / 43 ps
     - -169 / -64 ps
     - 77 / -107 ps
     - -115 / -58 ps
   * - CLK / D capacitance, typ
     - 2.37 / 3.64 fF
     - 3.58 / 2.38 fF
     - 2.79 / 1.52 fF
     - 2.77 / 1.42 fF
   * - CLK / D capacitance, slow
     - 2.29 / 3.50 fF
     - 3.49 / 2.32 fF
     - 2.72 / 1.47 fF
     - 2.59 / 1.35 fF
   * - Leakage, typ
     - 469 pW
     - 1.69 uW
     - 4.23 nW
     - 511 pW
   * - Leakage, slow
     - 2.56 nW
     - 2.35 nW
     - 694 pW
     - 2.38 nW
   * - Overhead, typ
     - 229 ps
     - 255 ps
     - 253 ps
     - 324 ps
   * - Overhead, slow
     - 358 ps
     - 381 ps
     - 387 ps
     - 517 ps
   * - Energy per bit, typ
     - 49.5 fJ
     - 24.7 fJ
     - 17.7 fJ
     - 45.1 fJ
   * - Energy per bit, slow
     - 39.9 fJ
     - 20.1 fJ
     - 14.4 fJ
     - 36.1 fJ
   * - Retention
     - static
     - 267 ns (mos_ff, CLK high)
     - 105 ns (mos_ff, CLK high)
     - static

All three of ours are smaller than the kit's cell (63 %, 44 % and 37 % of
its area) and have less overhead at both corners. npl_dff_tg_1 spends 10 %
more energy per bit than the kit's cell, because the loop's run only
narrowed its clock inverters and left the wide data path that also makes its
D pin the largest. The two dynamic cells
spend about half of the kit's energy per bit (C2MOS) and 40 % of it (TSPC),
since neither has a keeper and the TSPC cell has no clock inverter either.
The C2MOS cell has the largest CLK pin (3.58 fF at the typical corner),
because CLK drives its own inverter, the master's clocked PMOS and the
slave's clocked NMOS. The TSPC cell has a positive hold for a rising D
(57 ps at the typical corner, 77 ps at the slow one), because its first
stage's NMOS is not clocked, so a D that rises just after the edge can still
pull x down before y has fallen. Its least clock to Q (151 and 239 ps) is
well over that hold, so at both library corners a chain of TSPC cells
shifts, with 94 and 162 ps to spare for clock skew. Its Q rises slowly under
load, since the loop took Q's PMOS to the width floor (see
``doc/shrink.rst``). The dynamic cells' leakage is their current once the
clock has stopped (below), which puts the C2MOS cell's mean at the typical
corner at 1.69 uW.

Characterisation of the flip-flops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Set-up, hold and the least pulse widths come from bisections on the
extracted netlist, one ngspice run each (``naplait/sequential.py``). A
constraint holds while Q takes the right value no later than 110 % of its
settled clock to Q, and the last bracket (under 0.5 ps) is interpolated on
clock to Q. Each search starts around its neighbour's result on the grid.
The constraint grid is 10, 100 and 600 ps of data by clock slew, and the
pulse widths are taken at 10, 50, 200 and 600 ps of clock slew. At the
slower clock slews the least pulse is narrower than a full-swing ramp, so
the search shapes it as a triangle that turns back short of the rail. The
CLK pin's energy is given for D = Q at both levels (Q still on both edges)
and for D against Q, where the falling edge opens the master on the new bit
and the rising edge's energy sits on Q's arc, so that group's rise is zero.
D's energy is given with CLK high and with CLK low.

The dynamic cells need more. A D edge that comes late can leave a storage
node part-way, and Q is then right at first and falls back later, as the
node leaks, while CLK stays high. In npl_dff_tspc_1 a falling D 57 ps before
a 100 ps clock edge at the typical corner leaves y at 0.64 V against 0.95 V
after a settled capture, and Q falls 7.6 ns after the edge (3.2 ns at
-60 ps, 1.1 ns at -65 ps). A dynamic cell's trials therefore read Q 5 ns
later than a static cell's, so that a capture at the constraint keeps its bit
for more than the 5 ns of the retention rows. It can keep it for less than
the retention bench's figure, which is taken after settled captures. We also
tried requiring every storage node to end within a tenth of VDD of its
settled level, which moved the TSPC's hold by up to 60 ps, but signoff's
arcs check then found the hold and pulse-width tables too large by more than
its 30 % (the cell works well short of them by Q), so the Liberty judges Q
alone, as signoff does. The hold searches also set D up for the captured bit
while CLK is still high after the first edge, which leaves the TSPC's stack
node under y low rather than precharged and is the harder history, and they
reach back as far as D's edges allow, since a clocked-CMOS master keeps the
old bit for a D edge more than 350 ps before a slow clock edge. signoff's
arcs check and ``tests/test_dynamic_flops.py`` found these as hold tables
that were too optimistic, and the test now holds a late falling D at the
table's hold with CLK high for 50 ns.

Leakage is a DC solution per state (D, CLK and the stored bit), seeded with
each net's level at the end of a transient that stored the bit, because the
keepers' stack nodes of npl_dff_tg_1 float and take hundreds of nanoseconds
to settle in a transient. It counts every source, the inputs' gate current
too. In the dynamic cells the same operating point lets a storage node that
nothing drives float to its leakage balance, so their leakage is the current
once the clock has stopped for longer than the retention. Where the bit
cannot survive that, the state gives the current of its inputs with the bit
gone, and where a storage node settles mid-rail under a static stage, it
gives that stage's crossover current. At the typical corner
npl_dff_c2mos_1 draws 6.1 uW with D high and CLK low, where the slave's node
floats under the output inverter, and 0.69 uW with D low and CLK high, where
the master's node floats under the slave. npl_dff_tspc_1 draws 16 nW with D
and CLK high, once y has leaked down. A clock that stops low with D low
keeps both cells near their static leakage (6.3 nW and 0.27 nW). Their
leakage while the bit is still held is not characterised
(``signoff/pending``).
