Sizing loop
===========

``naplait shrink CELL`` sizes one cell. It starts from ``sizing/CELL.toml``,
draws, extracts and simulates candidate sizings, and writes the smallest one
that meets every target of the cell at both corners back to
``sizing/CELL.toml``. Smallest means fewest sites first and least energy per
bit second. The committed sizing files are the loop's output, and the first
line of each says which run wrote it.

Run it after ``make library``, which leaves every cell's layout and
extraction under ``build/``, because each candidate is simulated with the
other cells as built there::

    make library
    build/venv/bin/naplait shrink npl_xor2_1
    make library CELLS=npl_xor2_1

The second ``make library`` rebuilds the cell's views from the new sizing.
``--evaluations N`` lowers the cap of 600, ``--jobs N`` sets how many runs go
at once, and ``--fresh`` starts over from the seed. Each candidate lives in
its own folder under ``build/shrink/CELL/``, and
``build/shrink/CELL/history.jsonl`` holds every outcome.

Targets
-------

Each cell is held to the specification's rows that bear on it, at both
corners, aimed 3 % inside each row (a row's maximum times 0.97):

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - Rows
     - Aim at both corners
   * - npl_xor2_1
     - xor2_delay, prbs7_loop_period
     - 174.6 ps, 646.7 ps
   * - npl_mux2_1
     - mux2_delay
     - 174.6 ps
   * - npl_dff_tg_1
     - dff_tg_overhead, prbs7_loop_period
     - 388.0 ps, 646.7 ps
   * - npl_dff_c2mos_1
     - dff_c2mos_overhead
     - 388.0 ps
   * - npl_dff_tspc_1
     - dff_tspc_overhead, dff_tspc_glitch
     - 388.0 ps, 19.4 %

The delay rows are taken at 10 fF, so they alone would let the loop slow Q and
X under the slices' real loads. That is why npl_xor2_1 and npl_dff_tg_1 also
hold ``prbs7_loop_period``, the least clock period of the PRBS7 feedback
with an XOR2 input, a MUX2 data input and 5 fF of wire on each Q.
npl_dff_tspc_1 also holds ``dff_tspc_glitch``, Q's highest level while 0
repeats, so that no move can narrow its second stage until Q pulses on every
clock edge. Both of its rows come from one run of the ``dff_tspc`` bench at
each corner, and a shrinking round screens every candidate on both at the
slow corner.

The figures come from the same decks that signoff runs (``benches/``), run by
our own ngspice runner on the candidate's extraction. Energy per bit is the
supply energy per 667 ps bit time at the typical corner, with 10 fF on the
output and every input driven through a kit inverter (sg13g2_inv_1) on the
measured supply, over one period of PRBS7 after eight settling bits. The
flip-flop's D carries the sequence and CLK runs at 1.5 GHz. XOR2 and MUX2 take
the sequence on every input, each from its own phase (A from bit 0 and B from
bit 63; A0, A1 and S from bits 0, 42 and 84), so no two inputs are equal or
complementary bit for bit. Area is the cell's sites times 0.48 um times
3.78 um.

Moves
-----

A round proposes every move from the present sizing and scores them in
parallel:

* A width move changes one group's finger width by 10 %, on the 5 nm grid,
  never under the 0.30 um floor (a contacted device) nor over the row's
  device region. A move that would pass either stops at it.
* An area move takes one finger from a finger set, the groups whose count
  moves together because they share gate columns. The fingers left keep the
  set's total width as far as the row and the plan hold it, stepping back by
  a tenth of the widening until the cell draws. Only npl_xor2_1 has a finger
  set (the AOI21's input PMOS and its two NMOS stacks).

While the present sizing meets every target, the round takes the area moves
and the width moves that shrink. Each candidate is screened on the cell's own
row at the slow corner, where the rows bind. Among those that meet it and
save sites or energy, the one that saves most sites, then most energy, is run
on every other row and corner, checked with signoff's DRC and logic checks,
and taken if it passes all of them. Otherwise the next one is tried. The
loop stops when a round takes nothing, or at the cap.

A sizing that misses a target (a seed, in practice) takes upsizing moves
first. Width moves that grow a group are run on every row and corner and
ranked by the share of the aim they win back per fJ of energy they add (a
move that adds no energy first), and only a positive gain counts. Moves that
add a finger are tried only when no width move was taken, ranked by gain per
site added. A run that never meets its targets exits non-zero and names the
row it missed.

Before a candidate is simulated, its extracted netlist must hold exactly its
schematic's fingers, each with its model, gate net, width and length, so a
candidate is never scored on another one's layout. A candidate that cannot be
drawn, whose measure never crossed, or whose output was wrong in the energy
run is rejected with its reason, and the round goes on. A tool failure (an
ngspice error, an unreadable output, a failed extraction, a figure of zero or
less) stops the run and names the deck.

The last sizing is confirmed with ``signoff sim`` on each of the cell's
benches before the sizing file is written. The history is written a round at
a time. A run that was cut off resumes from its last accepted sizing, unless
the seed, the corners, the code, the configuration, the limits, the benches
or the other cells' layouts and netlists have changed since it began.

Results
-------

Each cell's sizing comes from one run that started from its seed with
``--fresh``. npl_xor2_1 and npl_mux2_1 ran side by side with four workers
each on this machine's eight cores, each against the other cells' seeds, and
their results were rebuilt with ``make library`` before npl_dff_tg_1 ran with
eight workers against them. The headers in ``sizing/`` give the commit and
the time. The runs used the loop as committed in cb8e3e5, with two
differences. npl_xor2_1's run still voided a run on ngspice's singular-matrix
warning even where gmin stepping then found the operating point (none of its
candidates met that case), and npl_dff_tg_1's run already took a least delay
that the overhead search could not pin down as the candidate's failure
(commit e98a6df). A first start of npl_mux2_1's run and one of
npl_dff_tg_1's had stopped on exactly these two cases, each as a tool
failure, and both were started again from the seed.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 10 18 18 12

   * - Cell
     - Sizing
     - Sites
     - Area (um2)
     - Delay or overhead, slow corner (ps)
     - Delay or overhead, typical corner (ps)
     - Energy per bit (fJ)
   * - npl_xor2_1
     - seed
     - 10
     - 18.14
     - 159.8
     - 105.8
     - 15.58
   * - npl_xor2_1
     - loop
     - 10
     - 18.14
     - 173.7
     - 115.4
     - 13.57
   * - npl_mux2_1
     - seed
     - 10
     - 18.14
     - 166.1
     - 111.0
     - 17.92
   * - npl_mux2_1
     - loop
     - 10
     - 18.14
     - 173.8
     - 116.0
     - 15.88
   * - npl_dff_tg_1
     - seed
     - 17
     - 30.84
     - 330.9
     - 214.8
     - 53.95
   * - npl_dff_tg_1
     - loop
     - 17
     - 30.84
     - 357.9
     - 229.4
     - 49.47
   * - npl_dff_c2mos_1
     - seed
     - 12
     - 21.77
     - 387.4
     - 258.0
     - 26.47
   * - npl_dff_c2mos_1
     - loop
     - 12
     - 21.77
     - 381.4
     - 254.9
     - 24.74
   * - npl_dff_tspc_1
     - seed
     - 10
     - 18.14
     - 371.1
     - 244.6
     - 18.51
   * - npl_dff_tspc_1
     - loop
     - 10
     - 18.14
     - 386.9
     - 252.9
     - 17.67

The PRBS7 loop period, which npl_xor2_1 and npl_dff_tg_1 also hold, went
from 528.1 to 543.0 ps at the slow corner in npl_xor2_1's run and from 539.1
to 564.9 ps in npl_dff_tg_1's, against an aim of 646.7 ps. npl_dff_tg_1's clock to Q with D settled
400 ps ahead, which the loop reports beside the overhead, went from 257.7 to
295.0 ps at the slow corner and from 167.4 to 189.1 ps at the typical one.

npl_dff_tg_1's run was stopped by its cap of 240 evaluations
(``--evaluations 240``, to fit the session), not by a round that took
nothing, and every one of its 15 moves narrowed a clock inverter. A run to
the full 600 evaluations has not been made (``signoff/pending``).

A second run of npl_xor2_1 on a clean clone of commit cc47298 (``make
library``, then ``naplait shrink npl_xor2_1`` with six workers, its sizing
file written at 04:11 UTC on Sun Dec 20 2026) took 9 evaluations and no move
in 74 s, kept every width, and ``make library CELLS=npl_xor2_1`` then left
every committed view as it was. Only the sizing file's header and its PRBS7
figures changed, the latter because the flip-flop had been resized since the
first run (564.9 against 543.0 ps at the slow corner).

npl_dff_c2mos_1 and npl_dff_tspc_1 ran side by side later, four workers each,
from the hand seeds in ``tests/cases/sizing/`` and against the other cells as
``make library`` had left them, with the loop of commit a007eaf and the
changes of this work to the overhead search (a noise band at the least delay,
a coarse sweep from -100 ps). The C2MOS seed came out at 387.4 ps at the slow
corner, just inside the aim, with the master's PMOS stack at the row's full
1.24 um. Its run took 15 moves and stopped at its cap of 200 evaluations
(``--evaluations 200``), still taking moves of about 0.1 fJ each: it
narrowed the clock inverter (0.35 and 0.30 um), the master's clocked NMOS
and the slave's clocked pair, and left the master's data devices, the D
inverter and Q's inverter as seeded. Narrowing the master's clocked NMOS
made the cell faster (387.8 to 382.4 ps), because it lightens m. A run to
600 evaluations was not made (``signoff/pending``). The TSPC seed was set
near the floor after the schematic showed 283 ps at the slow corner with
stacks about twice an inverter's width, and its run ended by itself after
114 evaluations and 18 moves, when no move kept the aim. Nine of its moves
narrowed Q's PMOS, to the 0.30 um floor, and the others the second stage and
the first stage's clocked PMOS. Q's highest level while 0 repeats stayed at
1.6 to 1.7 % of VDD against the aim of 19.4 %, so the overhead bound every
move. Its clock to Q with D settled 400 ps ahead went from 227 to 320 ps at
the slow corner while the overhead grew by 16 ps, because the set-up at the
optimum shrank as Q's inverter narrowed. Nothing bounds how Q slows under
loads over 10 fF in either dynamic flip-flop; neither sits in a slice, so
``prbs7_loop_period`` does not hold them. npl_dff_c2mos_1's clock to Q went
from 209 to 223 ps.

No cell lost a site. npl_xor2_1's only area move, the AOI21 in one finger
(8 sites) with 70 % of the two fingers' extra width, was tried in each of
its 17 rounds and gave 196.5 ps at the slow corner at best, so the cell
still misses its area goal (``signoff/pending``). npl_mux2_1 and
npl_dff_tg_1 have no finger set and so no area move; their runs only
narrowed devices, which saved 11 % and 8 % of the energy per bit.

Cost
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 12 10 14 14 14

   * - Cell
     - Transistors
     - Workers
     - Evaluations
     - Moves taken
     - Wall time
     - Evaluations per move
     - Wall time per move
   * - npl_xor2_1
     - 14
     - 4
     - 137
     - 16
     - 1216 s
     - 8.6
     - 76 s
   * - npl_mux2_1
     - 14
     - 4
     - 138
     - 19
     - 785 s
     - 7.3
     - 41 s
   * - npl_dff_tg_1
     - 24
     - 8
     - 240
     - 15
     - 3267 s
     - 16.0
     - 218 s
   * - npl_dff_c2mos_1
     - 14
     - 4
     - 200
     - 15
     - 2778 s
     - 13.3
     - 185 s
   * - npl_dff_tspc_1
     - 12
     - 4
     - 114
     - 18
     - 2413 s
     - 6.3
     - 134 s

A round proposes one width move for every group that is not at its floor,
and one area move per finger set, so its evaluations grow with the number of
groups: seven for the 14-transistor cells against up to 18 for the
flip-flop. A candidate's screening run costs about 2 s for the XOR2 or MUX2
bench, 29 s for the flip-flop's overhead bench, and 10, 13 and 44 s for the
energy-per-bit run of the XOR2, the MUX2 and the flip-flop, on one core each.
The candidate about to be taken adds the other rows and corners (the PRBS7
bench takes about 45 s a corner) and signoff's DRC and logic checks (about
12 s). So a round of the flip-flop costs about 16 candidates of 75 s on eight
cores plus about a minute for the candidate taken, against about 25 s plus
a minute for npl_xor2_1 and 25 s for npl_mux2_1 on four. These are the
wall times of the runs above, read from their histories
(``build/shrink/CELL/history.jsonl``, one line a round), and no timed test
holds them.

Fronts
------

Each front shows every candidate that has a figure on the cell's first row
at the slow corner, an energy per bit and a site count, accepted ones joined
by a line, with the aim as a vertical line. They are drawn from the runs'
histories by::

    build/venv/bin/python -m naplait.fronts CELL --note "RUN"

.. image:: fronts/npl_xor2_1.png
.. image:: fronts/npl_mux2_1.png
.. image:: fronts/npl_dff_tg_1.png
