Routed block
============

The routed block places our row cells in rows together with the kit's cells,
and routes them with OpenROAD on the ihp-sg13g2 platform of the flow scripts
under ``$FLOW_HOME``. Its logic is the demonstrator's, built from standard
cells: a PRBS7 generator and an 8:1 serialiser (SER8) on one clock. The
sign-off check ``routed`` takes the final database and GDS and confirms that
the block uses every row cell as now drawn and is clean in the kit's DRC and
in LVS.

Every slice's flip-flop is ``npl_dff_tg_1``. Before that cell existed the
kit's ``sg13g2_dfrbpq_1`` stood in, with RESET_B tied high by a kit tie cell,
and ``flow/netlist.py`` can still write that form.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - bit clock, 666.7 ps at 1.5 Gb/s
   * - LOAD
     - input
     - loads the PRBS7 seed and the SER8 word while high
   * - D[7:0]
     - input
     - parallel word of SER8
   * - PRBS_OUT
     - output
     - PRBS7 stream, Q of slice 7
   * - SER_OUT
     - output
     - SER8 stream, Q of slice 1, D[0] first
   * - npl_dff_c2mos_1_Q
     - output
     - D[0] one clock late, through ``npl_dff_c2mos_1``
   * - npl_dff_tspc_1_Q
     - output
     - D[0] two clocks late, through ``npl_dff_tspc_1``

Slices
------

PRBS7 follows x^7 + x^6 + 1. Slice 1 is a flip-flop fed by ``npl_xor2_1`` of
Q6 and Q7. Slices 2 to 7 each have an ``npl_mux2_1`` and a flip-flop, and the
MUX2 takes the previous slice's Q while LOAD is low and a seed bit of 1 while
LOAD is high. Holding LOAD for two clocks leaves the state 0111111 (Q1 to Q7),
and no MUX2 sits in the XOR feedback.

SER8 has eight slices of ``npl_mux2_1`` and a flip-flop. While LOAD is high,
slice k takes D[k-1]. Otherwise it takes the Q of slice k+1, and slice 8 takes
a 0 from a tie cell, so the word leaves SER_OUT with D[0] first.

The block also holds one instance of each of our row cells that no slice
uses, each driving an output port of its own, and the flip-flops among them
form a chain from D[0], so that each Q also drives a cell. Today those are
the two dynamic flip-flops: ``npl_dff_c2mos_1`` takes D[0] and drives
``npl_dff_tspc_1``'s D and the port ``npl_dff_c2mos_1_Q``, and
``npl_dff_tspc_1`` drives ``npl_dff_tspc_1_Q``. The Icarus test
(``tests/test_block.py``) checks the chain one and two clocks behind D[0],
and fails on a chain whose second D is moved to D[1].

The netlist ``flow/naplait_block.v`` is written by ``flow/netlist.py`` and
is not edited by hand. ``make block`` stops if the committed netlist differs
from what the generator writes. ``FLIP_FLOP`` in the generator names the
slices' flip-flop. Only the kit's flip-flop has a RESET_B pin, and the
generator ties it high.

Flow settings
-------------

``flow/config.mk`` takes our LEF, GDS and both corners' Liberty from
``build/`` and leaves the platform's defaults in place wherever it can
(placement density, power grid, tap cell script, fill and decap cells).
The settings that differ are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Setting
     - Reason
   * - ``CORNERS = slow typ``
     - every stage times both corners, so repair sees the slow one, where
       the outputs and the PRBS7 loop bind
   * - ``POST_GLOBAL_PLACE_TCL = flow/loop.tcl``
     - the PRBS7 feedback nets are dont_touch from global placement on, so
       repair cannot buffer the loop
   * - ``DONT_USE_CELLS += npl_* sg13g2_dfrbpq_2``
     - synthesis and repair never map logic onto our cells, and the kit's
       flip-flop, where it stands in, keeps its drive in every slice
   * - ``SKIP_GATE_CLONING``, ``SKIP_PIN_SWAP``
     - our instances stay as the netlist has them, with the same pins
   * - ``DONT_USE_CELLS += sg13g2_dlygate4sd3_1``
     - hold repair can place a delay cell on the inputs (see Constraints)
   * - ``DIE_AREA``, ``CORE_AREA``
     - a core of 100 um or more, 20 um inside the die for the power ring,
       with its corner on the track grid
   * - ``MAKE_TRACKS = flow/make_tracks.tcl``
     - tracks at the technology LEF's pitches, where our pins' access
       points lie (the platform's file swaps them)
   * - ``POST_FINAL_REPORT_TCL = flow/corners.tcl``
     - writes the port budgets, the slack at each corner by kind of path,
       and the slow corner's critical paths

Our Liberty has no footprints, and the platform matches footprints when it
resizes, so no resize can turn one of our cells into a kit cell. The kit's
cells serve the clock tree, the port buffers and the repair buffers.

``make block`` runs the flow from scratch under ``build/block`` with as many
threads as ``nproc`` gives, and ``make test`` runs it before pytest and
sign-off. Its output goes to ``build/block/flow.log``, and the final database
and GDS that ``[routed]`` names are ``6_final.odb`` and ``6_final.gds`` under
``build/block/results/ihp-sg13g2/naplait_block/base``. The flow gets a short
relative temporary folder, because Yosys's abc hangs when TERM is unset and
the path is long. Idle OpenMP threads are set to sleep, because spinning
threads stalled global placement for over a minute while other jobs shared
the cores.

Constraints
-----------

``flow/constraint.sdc`` states the block's interface at its ports, with the
clock ideal at CLK. Every data port gets a fifth of the period, 133.3 ps.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 52

   * - Ports
     - Maximum
     - Minimum
     - Meaning
   * - LOAD, D[7:0]
     - 133.3 ps
     - 0
     - an input settles a fifth of the period after the edge at the latest,
       and may change at the edge itself
   * - PRBS_OUT, SER_OUT
     - 133.3 ps
     - 0
     - the receiver takes a fifth of the period as set-up and needs no hold

The clock tree's insertion delay, about 275 ps at the slow corner, is the
block's own and counts against both budgets. The SDC sets no load at the
outputs and no driving cell at the inputs.

Under these budgets both outputs miss the period at the slow corner, and
``signoff/pending`` lists that as ``plan:block:output_timing``. Each output
path is a flip-flop, its port buffer and the pin, so repair can do little
more there than size up the buffer.

Repair must not reach into the PRBS7 loop for PRBS_OUT. Even with no output
budget at all it buffered Q7 of the feedback, which cost the loop 117.8 ps.
The hook ``flow/loop.tcl`` therefore sets dont_touch on the three nets of
the loop (Q6 and Q7 into the XOR2, and the XOR2 into slice 1), and on
nothing else. It runs after global placement, once the port buffers are in,
so that PRBS_OUT keeps its buffer like SER_OUT and a load at the pin stays
off the loop. ``tests/test_block.py`` fails if any cell sits on those nets
in the routed netlist.

A minimum input delay of 0 leaves the inputs' hold checks about 0.1 ns
short, because the inputs arrive before the clock has crossed its tree.
Hold repair picks the kit's slowest delay cell, ``sg13g2_dlygate4sd3_1``
with about 590 ps at the slow corner, and inserts a hold buffer only where
the path has that much set-up slack to give. No input path has, so with that
cell allowed repair inserted nothing and the routed block failed hold by
about 0.09 ns. With it on the dont-use list, repair places
``sg13g2_dlygate4sd2_1`` on each D input instead.

Results
-------

The figures below come from run 2 of the table under Runs, with
``npl_dff_tg_1`` in every slice. The flow sets no seed of its own (OR_SEED),
and run 1 on two cores gave the same databases, netlist and timing report.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Die
     - 141.12 um by 144.90 um
   * - Core
     - 100.80 um by 102.06 um, 27 rows of 210 sites
   * - Utilisation
     - 11 % (1101 um2 of cells in 10288 um2 of core)
   * - Wire length
     - 1250 um on Metal2, Metal3 and Metal4, 289 vias

.. list-table:: Cells, fill aside
   :header-rows: 1
   :widths: 26 10 64

   * - Cell
     - Count
     - Use
   * - npl_dff_tg_1
     - 15
     - every slice's flip-flop
   * - npl_mux2_1
     - 14
     - PRBS7 slices 2 to 7, SER8 slices 1 to 8
   * - npl_xor2_1
     - 1
     - PRBS7 feedback
   * - sg13g2_tiehi, sg13g2_tielo
     - 6, 1
     - the PRBS7 seed and the SER8 shift-in, one tie per load
   * - sg13g2_buf_4
     - 6
     - clock tree
   * - sg13g2_buf_4
     - 2
     - LOAD's fanout
   * - sg13g2_buf_1
     - 9
     - input port buffers
   * - sg13g2_buf_2
     - 2
     - output port buffers, sized up by repair
   * - sg13g2_dlygate4sd2_1
     - 8
     - hold buffers on D[7:0]

The rest of the core is filled with the platform's fill and decap cells (22
sg13g2_fill_1, 19 sg13g2_fill_2, 17 sg13g2_decap_4 and 705 sg13g2_decap_8).

The detailed router found 2, 2 and 1 violations after iterations 0, 1 and 2,
and none after the guide-tiles iteration that followed, where it stopped.

.. list-table:: Worst slack under the budgets of Constraints
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Paths
     - Setup, slow
     - Hold, slow
     - Setup, typ
     - Hold, typ
   * - inputs to flip-flops
     - 192.5 ps
     - 109.3 ps
     - 319.5 ps
     - 69.8 ps
   * - flip-flops to flip-flops
     - 196.0 ps
     - 321.1 ps
     - 374.7 ps
     - 200.2 ps
   * - flip-flops to PRBS_OUT
     - -112.8 ps
     - 642.1 ps
     - 131.1 ps
     - 399.3 ps
   * - flip-flops to SER_OUT
     - -94.0 ps
     - 611.9 ps
     - 141.6 ps
     - 381.9 ps

The slow corner is slow_1p08V_125C and the typical one typ_1p20V_25C. At the
slow corner the worst setup path runs from slice 7 of PRBS7 through its port
buffer to PRBS_OUT. It takes 275.9 ps of clock latency, 258.6 ps of clock to
Q and 111.6 ps in the buffer, and arrives at 646.2 ps, where the output
budget requires 533.4 ps. SER_OUT's path is alike, with 237.0 ps of clock to
Q. The worst hold path runs from LOAD through its input buffer, a fanout
buffer and a MUX2 of SER8.

The PRBS7 loop holds no buffer and meets the period with 196.0 ps to spare
at the slow corner. Its worst path runs from slice 6 through the XOR2 into
slice 1, with 262.7 ps of clock to Q and 135.9 ps in ``npl_xor2_1``. The
clock reaches the launching flip-flop after 274.3 ps and the capturing one
after 276.2 ps, with a slew of 56 ps at its pin, and the flip-flop needs
73.7 ps of set-up. OpenSTA prints that set-up as -73.7 ps on the line
``library setup time``, because it subtracts it from the required time.

After the sizing loop
~~~~~~~~~~~~~~~~~~~~~

The figures above are those of run 2, with the hand seeds' cells. Run 4
placed and routed the block again with the sizing loop's cells
(``doc/shrink.rst``), whose flip-flop has narrower clock inverters and whose
XOR2 and MUX2 are narrower throughout. Run 4's timing
report was kept in ``flow/block_timing.rpt`` until run 5 replaced it.

.. list-table:: Worst slack of run 4 under the budgets of Constraints
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Paths
     - Setup, slow
     - Hold, slow
     - Setup, typ
     - Hold, typ
   * - inputs to flip-flops
     - 37.4 ps
     - 114.6 ps
     - 225.5 ps
     - 72.8 ps
   * - flip-flops to flip-flops
     - 146.5 ps
     - 356.0 ps
     - 346.3 ps
     - 220.1 ps
   * - flip-flops to PRBS_OUT
     - -147.6 ps
     - 680.9 ps
     - 111.0 ps
     - 421.8 ps
   * - flip-flops to SER_OUT
     - -107.1 ps
     - 630.6 ps
     - 135.9 ps
     - 391.4 ps

The PRBS7 loop still holds no buffer and now meets the period with 146.5 ps
to spare at the slow corner, with 304.0 ps of clock to Q and 149.7 ps in
``npl_xor2_1``. The outputs miss by more than in run 2, because the
flip-flop's clock to Q grew with its narrower clock inverters (292.1 ps into
PRBS_OUT's port buffer). The inputs' set-up slack fell to 37.4 ps at SER8's
last slice.

With the dynamic flip-flops
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run 5 added the chain of ``npl_dff_c2mos_1`` and ``npl_dff_tspc_1`` at the
loop's sizings, with their two output ports. The routed netlist holds one
instance of each. Run 6 placed and routed the same block on the present
Liberty, and ``flow/block_timing.rpt`` holds its timing report.

.. list-table:: Worst slack of run 6 under the budgets of Constraints
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Paths
     - Setup, slow
     - Hold, slow
     - Setup, typ
     - Hold, typ
   * - inputs to flip-flops
     - 217.0 ps
     - 102.9 ps
     - 334.0 ps
     - 65.8 ps
   * - flip-flops to flip-flops
     - 157.2 ps
     - 81.8 ps
     - 353.2 ps
     - 49.6 ps
   * - flip-flops to PRBS_OUT
     - -155.6 ps
     - 688.1 ps
     - 105.7 ps
     - 426.7 ps
   * - flip-flops to SER_OUT
     - -121.8 ps
     - 647.2 ps
     - 126.9 ps
     - 401.5 ps
   * - flip-flops to npl_dff_c2mos_1_Q
     - -67.5 ps
     - 544.9 ps
     - 159.8 ps
     - 336.3 ps
   * - flip-flops to npl_dff_tspc_1_Q
     - -65.5 ps
     - 572.0 ps
     - 167.9 ps
     - 353.0 ps

The worst hold path is now the chain's, from ``npl_dff_c2mos_1`` into the
TSPC flip-flop's D, with 81.8 ps at the slow corner and 49.6 ps at the
typical one. The PRBS7 loop meets the period with 157.2 ps to spare. Both
new outputs miss the output budget at the slow corner, as PRBS_OUT and
SER_OUT do (``signoff/pending``).

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 6 44 14 36

   * - Run
     - Command
     - Wall time
     - Started (``date``)
   * - 1
     - ``taskset -c 0,1 make block``
     - 57 s
     - Sat Dec 19 23:48:30 UTC 2026
   * - 2
     - ``make block`` (8 cores)
     - 58 s
     - Sat Dec 19 23:49:28 UTC 2026
   * - 3
     - ``signoff run signoff/naplait.toml --only routed -v`` (8 cores)
     - 14 s
     - Sat Dec 19 23:50:27 UTC 2026
   * - 4
     - ``make block`` (8 cores, with ``benches/cases/dff_table.py``
       running beside it)
     - not timed
     - Sun Dec 20 03:49:24 UTC 2026
   * - 5
     - ``make block`` (8 cores)
     - 58 s
     - Sun Dec 20 09:33:07 UTC 2026
   * - 6
     - ``make block`` (8 cores)
     - 114 s
     - Sun Dec 20 16:30:03 UTC 2026

About 15 s of ``make block`` is the tools' own work. Most of the rest is the
start-up of the flow's make and of each OpenROAD step, so the time hardly
depends on the number of cores. Run 3 judged the block of run 2.
