# Naplait

Naplait sizes and lays out the sequential cells behind a serial link on IHP SG13G2, and keeps
shrinking them while the post-layout results still hold. Every cell is drawn by our own Python
generator as gdstk polygons on the kit's CoreSite (0.48 um by 3.78 um), from a rule table that is read
out of the kit's KLayout DRC deck at run time. The cells share rows with the kit's own cells, so a
block can mix both.

A cell is described once, as its circuit (devices, ports, logic function) and its stick plan (the order
of the gate columns in the PMOS and NMOS rows, shared or broken diffusion, and the wiring). The sizes
come from `sizing/CELL.toml`. From that description the generator writes the GDS and the LEF, and, from
the circuit alone, the schematic. Each cell is then extracted, simulated in ngspice at the typical and
the slow corner, and written out as Liberty and Verilog. Timing is characterised at these two
corners only.

| Cell | Function | Sites | Area | Delay or overhead at the slow corner | Energy per bit | Kit cell on the same bench |
| --- | --- | --- | --- | --- | --- | --- |
| npl_xor2_1 | X = A ^ B | 10 | 18.14 um2 | 174 ps | 13.6 fJ | sg13g2_xor2_1, 8 sites, 208 ps |
| npl_mux2_1 | X = S ? A1 : A0 | 10 | 18.14 um2 | 174 ps | 15.9 fJ | sg13g2_mux2_1, 10 sites, 220 ps |
| npl_dff_tg_1 | D flip-flop, rising edge | 17 | 30.84 um2 | 358 ps | 49.5 fJ | sg13g2_dfrbpq_1 (with reset), 27 sites, 517 ps |
| npl_dff_c2mos_1 | D flip-flop, rising edge, dynamic | 12 | 21.77 um2 | 381 ps | 24.7 fJ | as above |
| npl_dff_tspc_1 | D flip-flop, rising edge, dynamic | 10 | 18.14 um2 | 387 ps | 17.7 fJ | as above |

The delays are the worst data arc at a 50 ps input slew into 10 fF at ss, 1.08 V and 125 C, which the
specification bounds at 180 ps. The flip-flops' figure is their overhead, the least D-to-Q delay over the
data arrival time at 50 ps slews into 10 fF, which the specification bounds at 400 ps. Ours come from
`signoff sim` on the extracted cells, the kit's from `benches/cases/kit_cells.sh` and
`benches/cases/dff_table.py` on the kit's schematic netlists. Energy per bit is the supply energy per
667 ps bit time with PRBS7 data, at the typical corner (`doc/shrink.rst`). The sizes are the sizing
loop's, which keeps 3 % inside each row. All five cells pass drc, abutment, lvs,
pex, lef, original, logic, liberty, arcs and rebuilt, and their rows at both corners, and the routed
block of `doc/block.rst`, whose slices use npl_dff_tg_1 and which holds one of each dynamic flip-flop,
passes the routed check. npl_mux2_1 has
the kit cell's width. npl_xor2_1 is two sites wider than the kit's cell, whose form misses the 180 ps
row, so its area goal stays open.

npl_dff_c2mos_1 and npl_dff_tspc_1 are dynamic: each holds its bit as charge for one clock phase, so
each has a retention limit, the longest clock phase after which both stored values still come out
right. The `retention` bench takes the shortest over the kit's mos_tt, mos_ss and mos_ff models at
125 C and 1.32 V, and `doc/cells.rst` gives it with the lowest clock frequency that follows,
without mismatch.

The clocked SR latch, the drive-2 cells, tap and fill and the demonstrator arrays are not built yet;
`signoff/pending` lists each of them. `doc/cells.rst` describes
the circuits, `doc/shrink.rst` the sizing loop and its runs, and `doc/design_review.rst` the review of
the plan.

## Tools

The project runs on a machine that has the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, KLayout (and a
Python with its `klayout` module in `$PYTHON_EXE`), Magic, Netgen, Icarus Verilog, Yosys and OpenSTA.

It also needs the machine's `signoff` command, which is the project's sign-off. Its last line is the
verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

## Commands

On a fresh machine, from the project's root:

    make library    # installs what is missing, then generates, extracts, characterises and writes every view
    make test       # everything that CI runs: the build, the routed block, the loop's short run, pytest and `signoff run signoff/naplait.toml`

`make library` writes the views under `build/`, matches each layout against the schematic it has just
written, and copies the views over the committed `lef/`, `spice/`, `lib/` and `verilog/` only once every
stage has passed. `make library CELLS=npl_xor2_1` rebuilds that cell alone, and the committed
Liberty keeps every other cell as it was. `make test` only builds under `build/` and matches the layouts
against the committed schematics, and sign-off then checks that the committed views equal the fresh
ones. Each stage logs its wall time in `build/stages.txt`.

The sizing loop resizes one cell and writes `sizing/CELL.toml`; it needs the other cells as `make
library` left them under `build/`, and a second `make library` then rebuilds the cell's views:

    build/venv/bin/naplait shrink npl_xor2_1
    make library CELLS=npl_xor2_1

The single steps are also at hand:

    build/venv/bin/python -m naplait.cli generate npl_xor2_1
    build/venv/bin/python -m naplait.cli extract npl_xor2_1
    make block      # places and routes the block of flow/ under build/block
    signoff run signoff/naplait.toml --only drawn

## Layout of the repository

| Folder | Holds |
| --- | --- |
| naplait/ | the package: rule table, template, layout engine, cells, views, ngspice runner, characterisation, sizing loop |
| sizing/ | one TOML file per cell, written by the sizing loop |
| lef/, lib/, spice/, verilog/ | the generated views, committed and held to fresh builds by sign-off |
| flow/ | the routed block: flow configuration, scripts, netlist generator and its netlist |
| benches/ | ngspice decks for sign-off's spec rows |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, with cases/ (inputs we write), fixtures/ (files from elsewhere) and faults/ (patches) |
| doc/ | design notes |

GDS, extraction output and simulation results stay under `build/` and are never committed.
