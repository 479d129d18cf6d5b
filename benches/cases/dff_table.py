"""Prints the flip-flop tables of doc/cells.rst: our three flip-flops and the kit's sg13g2_dfrbpq_1.

Ours come from the committed Liberty and the extracted netlists, the kit's from its Liberty and its
schematic netlist (no wiring). Overhead is each cell's own bench with its search (the kit's cell on the
dff_tg bench), energy per bit the function of naplait.energy, retention the retention bench. Run from
the project's root after make test's build stages:
build/venv/bin/python benches/cases/dff_table.py
"""

import dataclasses
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from naplait import bench, energy, liberty, retention, spice  # noqa: E402

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
THEIRS = "sg13g2_dfrbpq_1"
BENCHES = {cell: name for name, cell in bench.FLOP_BENCHES.items()}
CLOCK_SLEW, LOAD = 0.05, 0.01      # ns, pF, for clock to Q
CONSTRAINT_SLEW = 0.1              # ns, data and clock, for set-up and hold
SITE_UM2 = 0.48 * 3.78
RUN = ROOT / "build" / "dfftable"


def constraint(library, cell, kind, edge):
    return liberty.constraint_tables(library, cell, "D", kind)[edge].at(CONSTRAINT_SLEW, CONSTRAINT_SLEW) * 1e3


def liberty_figures(path, cell):
    library = liberty.read_library(path)
    group = library.one("cell", cell)
    area = float(group.get("area"))
    delays = {edge: dict(liberty.arc_tables(library, cell, "Q", "CLK", f"cell_{edge}"))["1"].at(CLOCK_SLEW, LOAD) * 1e3
              for edge in ("rise", "fall")}
    pins = {pin: float(group.one("pin", pin).get("capacitance")) * 1e3 for pin in ("CLK", "D")}
    return {
        "Sites, area": f"{round(area / SITE_UM2)}, {area:.2f} um2",
        "Clock to Q, rise / fall": f"{delays['rise']:.0f} / {delays['fall']:.0f} ps",
        "Set-up, rise / fall": " / ".join(f"{constraint(library, cell, 'setup_rising', edge):.0f}"
                                          for edge in ("rise", "fall")) + " ps",
        "Hold, rise / fall": " / ".join(f"{constraint(library, cell, 'hold_rising', edge):.0f}"
                                        for edge in ("rise", "fall")) + " ps",
        "CLK / D capacitance": f"{pins['CLK']:.2f} / {pins['D']:.2f} fF",
        "Leakage": f"{float(group.get('cell_leakage_power')):.0f} pW",
    }


def kit_deck():
    """The dff_tg bench with its instance lines rewritten for the kit's cell (ours is D CLK Q VDD VSS, the
    kit's Q CLK D RESET_B VDD VSS)."""
    entry = bench.load()["dff_tg"]

    def rewrite(line):
        match = re.match(r"^(x\w+) (\S+) (\S+) (\S+) vdd vss npl_dff_tg_1$", line)
        return f"{match[1]} {match[4]} {match[3]} {match[2]} vdd vdd vss {THEIRS}" if match else line

    path = RUN / "dff_kit.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(map(rewrite, entry.text().split("\n"))))
    return dataclasses.replace(entry, name="dff_kit", deck=path)


def main():
    benches = bench.load()
    ours = list(BENCHES)
    outcomes = retention.run_cases(retention.cases(), retention.Source(), RUN / "retention")
    retained = {}
    for cell in retention.CELLS.values():
        least = retention.worst([outcome for outcome in outcomes if outcome.case.cell == cell])
        retained[cell] = f"{least.ns:.0f} ns (mos_{least.case.process}, CLK {least.case.phase})"
    schematic = KIT / "spice" / "sg13g2_stdcell.spice"
    print(f"benches/cases/dff_table.py, {time.strftime('%a %b %d %H:%M UTC %Y', time.gmtime())}")
    for name in CORNERS:
        corner = spice.corner(name)
        columns = {}
        for cell in ours:
            figures = liberty_figures(ROOT / "lib" / f"naplait_{name}.lib", cell)
            extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
            run = bench.run(benches[BENCHES[cell]], corner, [extracted], RUN / f"overhead_{cell}_{name}")
            figures["Overhead"] = f"{run['overhead_ps']:.0f} ps"
            figures["Energy per bit"] = f"{energy.energy_per_bit(cell, corner, extracted, RUN / f'energy_{cell}_{name}'):.1f} fJ"
            figures["Retention"] = retained.get(cell, "static")
            columns[cell] = figures
        figures = liberty_figures(KIT / "lib" / f"sg13g2_stdcell_{name}.lib", THEIRS)
        run = bench.run(kit_deck(), corner, [schematic], RUN / f"overhead_kit_{name}")
        figures["Overhead"] = f"{run['overhead_ps']:.0f} ps"
        figures["Energy per bit"] = (f"{energy.energy_per_bit(THEIRS, corner, schematic, RUN / f'energy_kit_{name}', ties={'RESET_B': 1}):.1f} fJ")
        figures["Retention"] = "static"
        columns[THEIRS] = figures

        print(f"\n{name}\n")
        print(".. list-table::\n   :header-rows: 1\n   :widths: 24 19 19 19 19\n")
        print("   * - Figure")
        for cell in columns:
            print(f"     - {cell}")
        for figure in columns[ours[0]]:
            print(f"   * - {figure}")
            for cell in columns:
                print(f"     - {columns[cell][figure]}")


if __name__ == "__main__":
    main()
