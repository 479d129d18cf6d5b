"""Command line: naplait generate | extract | characterise | merge | verilog | publish | shrink."""

from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from naplait import cells, spice
from naplait.circuit import ROOT

CONFIG = "signoff/naplait.toml"
TYPICAL_LIB = "lib/naplait_typ_1p20V_25C.lib"


def _names(given: list[str]) -> list[str]:
    names = given or cells.CELLS
    for name in names:
        cells.module(name)
    return names


def generate(args) -> None:
    from naplait import generate as gen
    for name in _names(args.cells):
        canvas = gen.generate(name)
        print(f"{name}: {canvas.width / 1000:.2f} um wide, {gen.area_um2(canvas.width)} um2")


def extract(args) -> None:
    if shutil.which("signoff") is None:
        raise SystemExit("naplait: the signoff command is not on PATH, so nothing can be extracted")
    command = ["signoff", "extract", CONFIG]
    if args.schematics:
        command += ["-D", f"schematics={args.schematics}"]
    for name in _names(args.cells):
        result = subprocess.run([*command, name], cwd=ROOT, capture_output=True, text=True)
        sys.stdout.write(result.stdout)
        if result.returncode or not (ROOT / "build" / "extracted" / f"{name}.spice").is_file():
            sys.stderr.write(result.stderr)
            raise SystemExit(f"naplait: extraction of {name} failed")


def characterise(args) -> None:
    from naplait import characterise as char, generate as gen
    names = _names(args.cells)
    areas = {name: gen.area_um2(gen.width_nm(name)) for name in names}
    char.characterise_library(names, ROOT / "build" / "extracted", ROOT / "build" / "lib", areas)


def merge(args) -> None:
    from naplait import liberty
    names = _names(args.cells)
    merged = []
    try:
        for corner in spice.CORNERS:
            built = ROOT / "build" / "lib" / f"naplait_{corner}.lib"
            committed = ROOT / "lib" / f"naplait_{corner}.lib"
            kept = liberty.load_library(committed) if set(cells.CELLS) - set(names) else None
            merged.append((built, liberty.merge(liberty.load_library(built), kept, names, cells.CELLS)))
    except liberty.LibertyError as error:
        raise SystemExit(f"naplait: {error}") from None
    for path, library in merged:
        liberty.write_library(library, path)
        print(f"{path.relative_to(ROOT)}: {', '.join(cell.name for cell in library.cells)}")


def verilog(args) -> None:
    from naplait import verilog as vlog
    vlog.write_models(_names(args.cells), ROOT / args.liberty, ROOT / "build" / "verilog")


VIEW_SUFFIX = {"lef": ".lef", "spice": ".spice", "verilog": ".v", "lib": ".lib"}


def publish(args) -> None:
    from naplait import generate as gen
    names = _names(args.cells)
    views = {}
    for folder in args.views.split(","):
        if folder not in VIEW_SUFFIX:
            raise SystemExit(f"naplait: no view folder {folder}; choose from {', '.join(VIEW_SUFFIX)}")
        files = [f"naplait_{corner}" for corner in spice.CORNERS] if folder == "lib" else names
        views[folder] = (files, VIEW_SUFFIX[folder])
    try:
        changed = gen.publish(views)
    except FileNotFoundError as error:
        raise SystemExit(f"naplait: {error}; nothing is published") from None
    for path in changed:
        print(f"updated {path.relative_to(ROOT)}")


def shrink(args) -> None:
    from naplait import shrink as loop
    from naplait.circuit import SizingError
    from naplait.energy import EnergyError
    from naplait.rules import RuleError
    name = _names(args.cells)
    if len(name) != 1:
        raise SystemExit("naplait shrink: give exactly one cell")
    cell = name[0]
    folder = Path(args.scratch) if args.scratch else loop.SCRATCH
    history = loop.History(folder / cell / "history.jsonl")
    corners = list(spice.CORNERS)
    try:
        if args.fresh or history.ended():
            history.start_over()
        seed = cells.sizing(cell, Path(args.seed) if args.seed else cells.SIZING_DIR)
        evaluator = loop.Evaluator(folder, args.jobs)
        result = loop.run(cell, seed, evaluator, history, corners, args.evaluations or loop.EVALUATIONS)
        targets = loop.rows(cell)
        best = result.best
        moves = len(result.accepted) - 1
        print(f"{cell}: {result.evaluations} evaluations, {moves} moves taken, {result.seconds:.0f} s; "
              f"{best.sites} sites, {loop.describe(best, loop.every(targets, corners))}")
        if result.missed:
            raise SystemExit(f"naplait shrink: {cell} misses its target: {'; '.join(result.missed)}")
        failed = loop.confirm(cell, best)
    except (SizingError, RuleError, spice.KitError) as error:
        raise SystemExit(f"naplait shrink: {error}") from None
    except (loop.ShrinkError, spice.SimulationError, EnergyError) as error:
        raise SystemExit(f"naplait shrink: {cell}: stopped: {error}") from None
    if failed:
        raise SystemExit(f"naplait shrink: signoff sim does not confirm {cell}: {'; '.join(failed)}")
    run = (f"{_describe_run()}, {evaluator.workers} workers, {result.evaluations} evaluations, "
           f"{moves} moves taken, {result.seconds:.0f} s")
    header = [f"# Written by naplait shrink {cell} ({run}); the loop's output, rerun it to change the sizes",
              f"# from {best.folder}, confirmed by signoff sim on {', '.join(row.name for row in targets)}"]
    target = Path(args.sizing_dir or cells.SIZING_DIR) / f"{cell}.toml"
    loop.write_sizing(target, cell, best.sizes, header, loop.figures_table(best, targets, corners))
    history.append({"finished": True, "cell": cell, "evaluations": result.evaluations, "moves": moves,
                    "seconds": round(result.seconds, 1), "sizing": str(target), "best": best.number})
    print(f"wrote {target}")


def _positive(text: str) -> int:
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive whole number")
    return int(text)


def _describe_run() -> str:
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    commit = done.stdout.strip() or "no commit"
    return f"{commit}, {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="naplait")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, text in (
        ("generate", generate, "write GDS, LEF and schematic of each cell under build/"),
        ("extract", extract, "extract each cell with signoff extract"),
        ("characterise", characterise, "write Liberty for every corner under build/lib"),
        ("merge", merge, "complete build/lib with the other cells from the committed Liberty"),
        ("verilog", verilog, "write the Verilog models under build/verilog"),
        ("publish", publish, "copy the built views over the committed ones"),
        ("shrink", shrink, "size one cell with the sizing loop and write sizing/CELL.toml"),
    ):
        command = commands.add_parser(name, help=text)
        command.add_argument("cells", nargs="*")
        command.set_defaults(function=function)
        if name == "extract":
            command.add_argument("--schematics", help="folder of the schematics to match (default: the configuration's)")
        if name == "verilog":
            command.add_argument("--liberty", default=TYPICAL_LIB, help=f"typical Liberty of the delays (default {TYPICAL_LIB})")
        if name == "publish":
            command.add_argument("--views", default="lef,spice,lib,verilog")
        if name == "shrink":
            command.add_argument("--evaluations", type=_positive, help="stop after this many (default 600)")
            command.add_argument("--fresh", action="store_true", help="start from the seed, not from the history")
            command.add_argument("--seed", help="folder of the seed's sizing file (default sizing/)")
            command.add_argument("--sizing-dir", help="where the result goes (default sizing/)")
            command.add_argument("--scratch", help="folder of the candidates (default build/shrink)")
            command.add_argument("--jobs", type=_positive, help="runs at once (default NAPLAIT_JOBS or the cores)")
    args = parser.parse_args(argv)
    os.environ.setdefault("NAPLAIT_ROOT", str(ROOT))
    start = time.monotonic()
    try:
        args.function(args)
    except cells.UnknownCell as error:
        print(f"naplait: {error.args[0]}", file=sys.stderr)
        return 2
    print(f"naplait {args.command}: {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
