"""Prints the figures of npl_dff_tg_1 and the kit's sg13g2_dfrbpq_1 for the table in doc/cells.rst.

Ours come from the committed Liberty and the extracted netlist, the kit's from its Liberty and its
schematic netlist (no wiring). Overhead is the dff_tg bench with its search, energy per bit the
function of naplait.energy. Run from the project's root after make test's build stages:
build/venv/bin/python benches/cases/dff_table.py
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from naplait import energy, liberty, spice  # noqa: E402

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
OURS, THEIRS = "npl_dff_tg_1", "sg13g2_dfrbpq_1"
CLOCK_SLEW, LOAD = 0.05, 0.01      # ns, pF, for clock to Q
CONSTRAINT_SLEW = 0.1              # ns, data and clock, for set-up and hold
RUN = ROOT / "build" / "dfftable"


def constraint(library, cell, kind, edge):
    return liberty.constraint_tables(library, cell, "D", kind)[edge].at(CONSTRAINT_SLEW, CONSTRAINT_SLEW) * 1e3


def liberty_figures(path, cell):
    library = liberty.read_library(path)
    group = library.one("cell", cell)
    delays = {edge: dict(liberty.arc_tables(library, cell, "Q", "CLK", f"cell_{edge}"))["1"].at(CLOCK_SLEW, LOAD) * 1e3
              for edge in ("rise", "fall")}
    pins = {pin: float(group.one("pin", pin).get("capacitance")) * 1e3 for pin in ("CLK", "D")}
    return {
        "clock to Q, rise / fall (ps)": f"{delays['rise']:.0f} / {delays['fall']:.0f}",
        "set-up, rise / fall (ps)": " / ".join(f"{constraint(library, cell, 'setup_rising', edge):.0f}" for edge in ("rise", "fall")),
        "hold, rise / fall (ps)": " / ".join(f"{constraint(library, cell, 'hold_rising', edge):.0f}" for edge in ("rise", "fall")),
        "CLK / D capacitance (fF)": f"{pins['CLK']:.2f} / {pins['D']:.2f}",
        "leakage, mean of states (pW)": f"{float(group.get('cell_leakage_power')):.0f}",
    }


def overhead(corner, netlist, instance):
    """The dff_tg bench at a corner, with the instance lines rewritten for the cell under test."""
    folder = RUN / f"overhead_{instance[0]}_{corner.name}"
    title, *body = (ROOT / "benches" / "dff_tg.sp").read_text().split("\n")
    body = [instance[1](line) for line in body if line.strip().lower() != ".end"]
    control = [line for line in body if line.strip()]
    text = "\n".join([title, *spice.header(corner), f'.include "{netlist}"', *control, ".end", ""])
    result = spice.run(folder, text)
    done = subprocess.run([sys.executable, "-m", "naplait.searches", "overhead", str(result.folder / "stdout.log")],
                          cwd=ROOT, capture_output=True, text=True, check=True)
    return float(re.search(r"overhead_ps = ([\d.]+)", done.stdout)[1])


def kit_instance(line):
    # ours is D CLK Q VDD VSS, the kit's Q CLK D RESET_B VDD VSS
    match = re.match(r"^(x\w+) (\S+) (\S+) (\S+) vdd vss npl_dff_tg_1$", line)
    return f"{match[1]} {match[4]} {match[3]} {match[2]} vdd vdd vss {THEIRS}" if match else line


def main():
    rows = {}
    for name in CORNERS:
        corner = spice.corner(name)
        ours = liberty_figures(ROOT / "lib" / f"naplait_{name}.lib", OURS)
        theirs = liberty_figures(KIT / "lib" / f"sg13g2_stdcell_{name}.lib", THEIRS)
        extracted = ROOT / "build" / "extracted" / f"{OURS}.spice"
        schematic = KIT / "spice" / "sg13g2_stdcell.spice"
        ours["overhead (ps)"] = f"{overhead(corner, extracted, ('ours', lambda line: line)):.0f}"
        theirs["overhead (ps)"] = f"{overhead(corner, schematic, ('kit', kit_instance)):.0f}"
        ours["energy per bit (fJ)"] = f"{energy.energy_per_bit(OURS, corner, extracted, RUN / f'energy_ours_{name}'):.1f}"
        theirs["energy per bit (fJ)"] = (f"{energy.energy_per_bit(THEIRS, corner, schematic, RUN / f'energy_kit_{name}', ties={'RESET_B': 1}):.1f}")
        for figure in ours:
            rows.setdefault(figure, {})[name] = (ours[figure], theirs[figure])
    for figure, values in rows.items():
        cells = "  ".join(f"{name}: {pair[0]} against {pair[1]}" for name, pair in values.items())
        print(f"{figure}: {cells}")


if __name__ == "__main__":
    main()
