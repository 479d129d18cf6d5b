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
     - not built yet, first release
   * - npl_dff_c2mos_1
     - D flip-flop, rising edge
     - D CLK Q VDD VSS
     - inverter, two clocked-CMOS latches, static Q inverter
     - not built yet, first release
   * - npl_dff_tspc_1
     - D flip-flop, rising edge
     - D CLK Q VDD VSS
     - true single-phase clock
     - not built yet, first release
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

The cell is 17 sites wide (8.16 um, 30.85 um2, against the area goal of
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

Its figures against the kit's flip-flop are below. Ours come from the
committed Liberty and the extracted cell, the kit's from its own Liberty and
its schematic netlist (no wiring), and both were printed by
``benches/cases/dff_table.py`` (Sun Dec 20 03:55 UTC 2026, on the library
of this commit, with the loop's sizing). Clock to Q is at 50 ps clock slew into 10 fF, set-up and hold at
100 ps data and clock slews, for rising and falling D. Overhead is the
``dff_tg`` bench (50 ps slews, 10 fF, worse D edge). Energy per bit is the
supply energy per cycle with the PRBS7 sequence on D at 1.5 GHz and 10 fF on
Q, with CLK and D from sg13g2_inv_1 on the measured supply
(``naplait.energy``). Leakage is the mean over the Liberty's states.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - Figure
     - npl_dff_tg_1, typ
     - sg13g2_dfrbpq_1, typ
     - npl_dff_tg_1, slow
     - sg13g2_dfrbpq_1, slow
   * - Sites, area
     - 17, 30.85 um2
     - 27, 48.99 um2
     - 17, 30.85 um2
     - 27, 48.99 um2
   * - Clock to Q, rise / fall
     - 187 / 189 ps
     - 198 / 191 ps
     - 289 / 295 ps
     - 300 / 295 ps
   * - Set-up, rise / fall
     - 35 / 5 ps
     - 127 / 121 ps
     - 57 / 9 ps
     - 208 / 187 ps
   * - Hold, rise / fall
     - -7 / 28 ps
     - -72 / -43 ps
     - -9 / 43 ps
     - -115 / -58 ps
   * - Overhead
     - 229 ps
     - 324 ps
     - 358 ps
     - 517 ps
   * - Energy per bit
     - 49.5 fJ
     - 45.1 fJ
     - 39.9 fJ
     - 36.1 fJ
   * - CLK / D capacitance
     - 2.14 / 3.64 fF
     - 2.77 / 1.42 fF
     - 2.00 / 3.50 fF
     - 2.59 / 1.35 fF
   * - Leakage
     - 469 pW
     - 511 pW
     - 2564 pW
     - 2384 pW

Our flip-flop is 37 % smaller, its overhead is about 30 % lower, and it
spends 10 % more energy per bit. The extra energy comes with the wide data
path, which also makes the D pin larger. Each round of the loop takes the
move that saves most energy, and up to the run's cap of 240 evaluations that
was always a clock inverter, so the data path is still the seed's. The kit's
cell has the more negative hold times.

Set-up, hold and the least pulse widths come from bisections on the
extracted netlist, one ngspice run each (``naplait/sequential.py``). A
constraint holds while Q takes the right value no later than 110 % of its
settled clock to Q, and the last bracket (under 0.5 ps) is interpolated on
clock to Q. Each search starts around its neighbour's result on the grid.
The constraint grid is 10, 100 and 600 ps of data by clock slew, and the
pulse widths are taken at 10, 50, 200 and 600 ps of clock slew. At the
slower clock slews the least pulse is narrower than a full-swing ramp, so
the search shapes it as a triangle that turns back short of the rail.
Leakage is
a DC solution per state (D, CLK and the stored bit), seeded with each net's
level at the end of a transient that stored the bit, because the keepers'
stack nodes float and take hundreds of nanoseconds to settle in a transient.
It counts every source, the inputs' gate current too. The CLK pin's energy
is given for D = Q at both levels (Q still on both edges) and for D against
Q, where the falling edge opens the master on the new bit and the rising
edge's energy sits on Q's arc, so that group's rise is zero. D's energy is
given with CLK high (only the D inverter switches) and low (the master
follows).

The C2MOS and TSPC flip-flops are not built yet. They will follow the rules
below.

**npl_dff_c2mos_1.** Two clocked-CMOS latches in series are non-inverting, so
the second latch's output could be pin Q, but then Q is a storage node that
nothing drives while CLK is low, and a routed neighbour can couple it towards
the next gate's threshold. Q is therefore driven by a static inverter, and an
inverter at D keeps the polarity. Both storage nodes stay inside the cell.

**npl_dff_tspc_1.** While the flip-flop holds 0, each rising clock edge starts
discharging the middle stage and the last stage together, and Q can pulse
high even though its value does not change. The loop gets a target, and the
library a bench, for Q's peak with 0 repeated on D: it must stay under 20 %
of VDD at both corners, at the least and greatest clock slew of the Liberty
tables and at the least and greatest load.

**Retention.** The C2MOS and TSPC flip-flops store charge, so each has a
longest safe clock phase. The stored charge leaks away through subthreshold
current, which grows as the threshold falls, so a typical or fast die holds
its bit for less time than a slow one at the same temperature. Retention of
both stored values is measured at 125 C with mos_tt and mos_ss, and with the
kit's fast models (mos_ff) at the highest supply. The shortest of these times
is stated here as the cell's limit.
