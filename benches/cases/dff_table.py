"""Prints the flip-flop table of doc/cells.rst, our three flip-flops and the kit's sg13g2_dfrbpq_1.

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


def power(picowatts):
    for scale, unit in ((1e6, "uW"), (1e3, "nW")):
        if picowatts >= scale:
            return f"{picowatts / scale:.{2 if picowatts < 10 * scale else 1}f} {unit}"
    return f"{picowatts:.0f} pW"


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
        "Leakage": power(float(group.get("cell_leakage_power"))),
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
    schematic = KIT / "spice" / "sg13g2_stdcell.spice"
    kit = kit_deck()

    # every simulation on the pool, one thread each
    calls = {"retention": lambda: retention.run_cases(retention.cases(), retention.Source(), RUN / "retention", 1)}
    for name in CORNERS:
        corner = spice.corner(name)
        for cell in ours:
            extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
            calls[cell, name, "overhead"] = lambda entry=benches[BENCHES[cell]], corner=corner, netlist=extracted, \
                folder=RUN / f"overhead_{cell}_{name}": bench.run(entry, corner, [netlist], folder)["overhead_ps"]
            calls[cell, name, "energy"] = lambda cell=cell, corner=corner, netlist=extracted, \
                folder=RUN / f"energy_{cell}_{name}": energy.energy_per_bit(cell, corner, netlist, folder)
        calls[THEIRS, name, "overhead"] = lambda corner=corner, folder=RUN / f"overhead_kit_{name}": \
            bench.run(kit, corner, [schematic], folder)["overhead_ps"]
        calls[THEIRS, name, "energy"] = lambda corner=corner, folder=RUN / f"energy_kit_{name}": \
            energy.energy_per_bit(THEIRS, corner, schematic, folder, ties={"RESET_B": 1})
    found = dict(zip(calls, spice.run_calls(list(calls.values()))))

    retained = {}
    for cell in retention.CELLS.values():
        least = retention.worst([outcome for outcome in found["retention"] if outcome.case.cell == cell])
        retained[cell] = f"{least.ns:.0f} ns (mos_{least.case.process}, CLK {least.case.phase})"
    print(f"benches/cases/dff_table.py, {time.strftime('%a %b %d %H:%M UTC %Y', time.gmtime())}")
    columns = {}
    for name in CORNERS:
        for cell in [*ours, THEIRS]:
            library = KIT / "lib" / f"sg13g2_stdcell_{name}.lib" if cell == THEIRS else ROOT / "lib" / f"naplait_{name}.lib"
            figures = liberty_figures(library, cell)
            figures["Overhead"] = f"{found[cell, name, 'overhead']:.0f} ps"
            figures["Energy per bit"] = f"{found[cell, name, 'energy']:.1f} fJ"
            figures["Retention"] = retained.get(cell, "static")
            columns[cell, name] = figures

    # one table: a row per figure and corner, once where the corner does not bear on it
    cells = [*ours, THEIRS]
    print("\n.. list-table::\n   :header-rows: 1\n   :widths: 24 19 19 19 19\n")
    print("   * - Figure")
    for cell in cells:
        print(f"     - {cell}")
    for figure in columns[ours[0], CORNERS[0]]:
        shared = figure in ("Sites, area", "Retention")
        for name in CORNERS[:1] if shared else CORNERS:
            print(f"   * - {figure}" + ("" if shared else f", {name.split('_')[0]}"))
            for cell in cells:
                print(f"     - {columns[cell, name][figure]}")


if __name__ == "__main__":
    main()
