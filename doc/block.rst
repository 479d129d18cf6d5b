Routed block
============

The routed block places our row cells in rows together with the kit's cells,
and routes them with OpenROAD on the ihp-sg13g2 platform of the flow scripts
under ``$FLOW_HOME``. Its logic is the demonstrator's, built from standard
cells: a PRBS7 generator and an 8:1 serialiser (SER8) on one clock. The
sign-off check ``routed`` takes the final database and GDS and confirms that
the block uses every row cell as now drawn and is clean in the kit's DRC and
in LVS.

Every flip-flop of the block is currently the kit's ``sg13g2_dfrbpq_1``, with
RESET_B tied high by a kit tie cell. It stands in for ``npl_dff_tg_1`` until
that cell is drawn.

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
uses, each driving an output port of its own. Today both row cells are used
by the slices, so there is none.

The netlist ``flow/naplait_block.v`` is written by ``flow/netlist.py`` and
is not edited by hand. ``make block`` stops if the committed netlist differs
from what the generator writes. To swap the flip-flop, set ``FLIP_FLOP`` in
the generator to ``npl_dff_tg_1`` and run ``python3 flow/netlist.py``. Only
the kit's flip-flop has a RESET_B pin, and the generator ties it high.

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
       the PRBS7 loop binds
   * - ``DONT_USE_CELLS += npl_* sg13g2_dfrbpq_2``
     - synthesis and repair never map logic onto our cells, and the
       stand-in flip-flop keeps its drive in every slice
   * - ``SKIP_GATE_CLONING``, ``SKIP_PIN_SWAP``
     - our instances stay as the netlist has them, with the same pins
   * - ``DIE_AREA``, ``CORE_AREA``
     - a core of 100 um or more, 20 um inside the die for the power ring,
       with its corner on the track grid
   * - ``MAKE_TRACKS = flow/make_tracks.tcl``
     - tracks at the technology LEF's pitches, where our pins' access
       points lie (the platform's file swaps them)
   * - ``POST_FINAL_REPORT_TCL = flow/corners.tcl``
     - writes the slack at each corner and the slow corner's critical paths

Our Liberty has no footprints, and the platform matches footprints when it
resizes, so no resize can turn one of our cells into a kit cell. The kit's
cells serve the clock tree, the port buffers and the repair buffers.

The SDC gives the inputs a fifth of the period as external delay. The
outputs get none, because with the same budget there repair buffered the
PRBS7 feedback to relieve PRBS_OUT, and the loop lost 75 ps at the slow
corner.

``make block`` runs the flow from scratch under ``build/block`` with as many
threads as ``nproc`` gives, and ``make test`` runs it before pytest and
sign-off. Its output goes to ``build/block/flow.log``, and the final database
and GDS that ``[routed]`` names are ``6_final.odb`` and ``6_final.gds`` under
``build/block/results/ihp-sg13g2/naplait_block/base``. The flow gets a short
relative temporary folder, because Yosys's abc hangs when TERM is unset and
the path is long. Idle OpenMP threads are set to sleep, because spinning
threads stalled global placement for over a minute while other jobs shared
the cores.

Results
-------

The figures below come from run 3 of the table under Runs. The flow sets no
seed of its own (OR_SEED), and run 1 on two cores gave the same report.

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
     - 13 % (1374 um2 of cells in 10288 um2 of core)
   * - Wire length
     - 1308 um on Metal2 and Metal3, 289 vias

.. list-table:: Cells, fill aside
   :header-rows: 1
   :widths: 26 10 64

   * - Cell
     - Count
     - Use
   * - npl_mux2_1
     - 14
     - PRBS7 slices 2 to 7, SER8 slices 1 to 8
   * - npl_xor2_1
     - 1
     - PRBS7 feedback
   * - sg13g2_dfrbpq_1
     - 15
     - every slice's flip-flop
   * - sg13g2_tiehi, sg13g2_tielo
     - 21, 1
     - RESET_B, the PRBS7 seed and the SER8 shift-in, one tie per load
   * - sg13g2_buf_4
     - 5
     - clock tree
   * - sg13g2_inv_1
     - 1
     - clock tree load balancing
   * - sg13g2_buf_1, sg13g2_buf_2
     - 10, 1
     - port buffers
   * - sg13g2_buf_1, sg13g2_buf_2, sg13g2_buf_8
     - 2, 1, 1
     - repair buffers

The rest of the core is filled with the platform's fill and decap cells (35
sg13g2_fill_1, 26 sg13g2_fill_2, 20 sg13g2_decap_4 and 678 sg13g2_decap_8).

The detailed router found one Metal3 spacing violation after iteration 0 and
none after iteration 1, where it stopped.

.. list-table:: Worst slack
   :header-rows: 1
   :widths: 30 20 20 30

   * - Corner
     - Setup
     - Hold
     - Setup endpoint
   * - slow_1p08V_125C
     - -43.0 ps
     - 85.0 ps
     - PRBS_OUT
   * - typ_1p20V_25C
     - 224.1 ps
     - 107.6 ps
     - PRBS_OUT

At the slow corner the worst setup path runs from the last PRBS7 flip-flop
through its port buffer to PRBS_OUT. It takes 278.7 ps of clock latency,
301.9 ps of clock to Q and 129.0 ps in the buffer, which the period cannot
hold with no latency on the capturing side. The PRBS7 loop itself (slice 6
through the XOR2 into slice 1) meets the period with 38.5 ps to spare: 311.4
ps of clock to Q, 119.6 ps in ``npl_xor2_1`` and 197.0 ps of set-up. The kit's
flip-flop takes 508 ps of that, against the 400 ps that the row
dff_tg_overhead allows ``npl_dff_tg_1``. ``flow/block_timing.rpt`` holds the
timing report of run 3.

Sign-off
--------

The routed check of run 4 passed uses of ``npl_mux2_1`` and ``npl_xor2_1`` as
now drawn, LVS with 2256 devices matched, and the kit's KLayout DRC with no
violation, over 832 instances. It failed only on the row naplait:routed of
``signoff/pending``, under which nothing fails any more.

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
     - 58 s
     - Sat Dec 19 22:34:36 UTC 2026
   * - 2
     - ``taskset -c 0,1 signoff run signoff/naplait.toml --only routed -v``
     - 20 s
     - Sat Dec 19 22:35:34 UTC 2026
   * - 3
     - ``make block`` (8 cores)
     - 64 s
     - Sat Dec 19 22:35:56 UTC 2026
   * - 4
     - ``signoff run signoff/naplait.toml --only routed -v`` (8 cores)
     - 22 s
     - Sat Dec 19 22:37:00 UTC 2026

About 19 s of ``make block`` is the tools' own work. Most of the rest is the
start-up of the flow's make and of each OpenROAD step, so the time hardly
depends on the number of cores. Run 2 judged the block of run 1, and run 4
that of run 3. Other jobs shared the machine during all four runs.
