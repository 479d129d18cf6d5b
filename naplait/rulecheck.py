"""Rule table check: every rule drawn at its value and one grid step past it, judged by one run of the kit's DRC."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import gdstk

from naplait.rules import KIT, TABLE, Rule, RuleError, Rules, deck_path, load

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)

TOPCELL = "naplait_rulecheck"
RUN_DRC = "libs.tech/klayout/tech/drc/run_drc.py"
PITCH = 10_000          # nm between structure centres
DRC_TIMEOUT = 1200      # s
VIOLATIONS_FOUND = "Violations were detected"

# Context sizes in nm, each well clear of the rule it could touch
TIE = 500               # side of a tie or diffusion square
SD = 400                # source or drain length beside a gate
PAD = 100               # implant and metal margin around a tie or contact
ROOM = 600              # well margin around diffusion
LINE = 1000             # length of a plain test line
CLEARANCE = 1500        # least gap between a structure and the edge of its region


class CheckError(RuntimeError):
    pass


# Drawing

Box = tuple[tuple[int, int], int, int, int, int]


class Sketch:
    def __init__(self) -> None:
        self.boxes: list[Box] = []

    def box(self, layer: tuple[int, int], x0: int, y0: int, x1: int, y1: int) -> None:
        self.boxes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def extent(self) -> tuple[int, int, int, int]:
        return (
            min(b[1] for b in self.boxes), min(b[2] for b in self.boxes),
            max(b[3] for b in self.boxes), max(b[4] for b in self.boxes),
        )


class Dims:
    """Rule values in whole nanometres, refused when off the manufacturing grid."""

    def __init__(self, rules: Rules):
        self.rules = rules
        self.grid = round(rules.grid * 1000)

    def nm(self, name: str) -> int:
        value = self.rules[name] * 1000
        return self._on_grid(name, value, self.grid)

    def snap(self, length: int) -> int:
        return length // self.grid * self.grid

    def nm2(self, name: str) -> int:
        return self._on_grid(name, self.rules[name] * 1e6, 1)

    def _on_grid(self, name: str, value: float, step: int) -> int:
        whole = round(value)
        if abs(whole - value) > 1e-6 or whole % step:
            raise RuleError(f"rule {name}: value {self.rules[name]} is off the {self.rules.grid} um grid")
        return whole


def ptap(s: Sketch, x: int, y: int, w: int = TIE, h: int = TIE) -> None:
    s.box(ACTIV, x, y, x + w, y + h)
    s.box(PSD, x - PAD, y - PAD, x + w + PAD, y + h + PAD)


def ntie(s: Sketch, x: int, y: int, w: int = TIE, h: int = TIE) -> None:
    s.box(ACTIV, x, y, x + w, y + h)
    s.box(NWELL, x - ROOM, y - ROOM, x + w + ROOM, y + h + ROOM)


def ntap(s: Sketch, d: Dims, x: int, y: int) -> None:
    """Contacted well tie, which the latch-up rule needs beside every P+ diffusion in a well."""
    s.box(ACTIV, x, y, x + TIE, y + TIE)
    inset = d.snap((TIE - d.nm("Cnt.a")) // 2)
    contact(s, d, x + inset, y + inset)


def nmos(s: Sketch, length: int, left: int = SD, top: int = 250, bottom: int = 250) -> int:
    """NMOS of width TIE at the origin, with a substrate tie below it. Returns the gate's left edge."""
    s.box(ACTIV, 0, 0, left + length + SD, TIE)
    s.box(GATPOLY, left, -bottom, left + length, TIE + top)
    ptap(s, 0, -bottom - 3 * TIE)
    return left


def contact(s: Sketch, d: Dims, x: int, y: int) -> None:
    side = d.nm("Cnt.a")
    s.box(CONT, x, y, x + side, y + side)
    s.box(METAL1, x - PAD, y - PAD, x + side + PAD, y + side + PAD)


# One structure per rule and value

def nw_c(s: Sketch, d: Dims, v: int) -> None:
    implant = d.nm("pSD.c") + PAD // 2
    s.box(ACTIV, 0, 0, TIE, TIE)
    s.box(PSD, -implant, -implant, TIE + implant, TIE + implant)
    tie = 2 * TIE + 2 * PAD
    ntap(s, d, tie, 0)
    s.box(NWELL, -v, -ROOM, tie + TIE + ROOM, TIE + ROOM)


def nw_d(s: Sketch, d: Dims, v: int) -> None:
    s.box(NWELL, -3 * TIE, 0, 0, 3 * TIE)
    s.box(ACTIV, v, TIE, v + TIE, 2 * TIE)
    ptap(s, v, -2 * TIE)


def nw_e(s: Sketch, d: Dims, v: int) -> None:
    s.box(ACTIV, 0, 0, TIE, TIE)
    s.box(NWELL, -v, -ROOM, TIE + ROOM, TIE + ROOM)


def nw_f(s: Sketch, d: Dims, v: int) -> None:
    s.box(NWELL, -3 * TIE, 0, 0, 3 * TIE)
    ptap(s, v, TIE)


def act_a(s: Sketch, d: Dims, v: int) -> None:
    s.box(ACTIV, 0, 0, v, LINE)
    s.box(PSD, -2 * PAD, -2 * PAD, v + 2 * PAD, LINE + 2 * PAD)


def act_b(s: Sketch, d: Dims, v: int) -> None:
    s.box(ACTIV, 0, 0, TIE, TIE)
    s.box(ACTIV, TIE + v, 0, 2 * TIE + v, TIE)
    s.box(PSD, -PAD, -PAD, 2 * TIE + v + PAD, TIE + PAD)


def act_c(s: Sketch, d: Dims, v: int) -> None:
    nmos(s, d.nm("Gat.a"), left=v)


def gat_a(s: Sketch, d: Dims, v: int) -> None:
    s.box(GATPOLY, 0, 0, v, LINE)


def gat_b(s: Sketch, d: Dims, v: int) -> None:
    width = 2 * PAD
    s.box(GATPOLY, 0, 0, width, LINE)
    s.box(GATPOLY, width + v, 0, 2 * width + v, LINE)


def gat_c(s: Sketch, d: Dims, v: int) -> None:
    nmos(s, d.nm("Gat.a"), top=v, bottom=d.nm("Gat.c") + 2 * PAD)


def gat_d(s: Sketch, d: Dims, v: int) -> None:
    ntie(s, 0, 0)
    s.box(GATPOLY, TIE + v, -TIE // 2, TIE + v + 2 * PAD, TIE + TIE // 2)


def psd_c(s: Sketch, d: Dims, v: int) -> None:
    s.box(ACTIV, 0, 0, TIE, TIE)
    s.box(PSD, -v, -ROOM // 2, TIE + ROOM // 2, TIE + ROOM // 2)
    tie = 2 * TIE + 2 * PAD
    ntap(s, d, tie, 0)
    s.box(NWELL, -ROOM, -ROOM, tie + TIE + ROOM, TIE + ROOM)


def psd_d(s: Sketch, d: Dims, v: int) -> None:
    ptap(s, 0, 0)
    s.box(ACTIV, TIE + PAD + v, 0, 2 * TIE + PAD + v, TIE)


def psd_i(s: Sketch, d: Dims, v: int) -> None:
    length = d.nm("Gat.a")
    right = SD + length + SD
    s.box(ACTIV, 0, 0, right, TIE)
    s.box(GATPOLY, SD, -d.nm("Gat.c") - PAD, SD + length, TIE + d.nm("Gat.c") + PAD // 2)
    s.box(PSD, -ROOM // 2, -ROOM, right + ROOM // 2, TIE + v)
    tie = right + 3 * PAD + ROOM // 2
    ntap(s, d, tie, 0)
    s.box(NWELL, -ROOM, -ROOM - 2 * PAD, tie + TIE + ROOM, TIE + 2 * ROOM)


def psd_j(s: Sketch, d: Dims, v: int) -> None:
    nmos(s, d.nm("Gat.a"))
    s.box(ACTIV, 0, TIE + v + PAD, TIE, 2 * TIE + v + PAD)
    s.box(PSD, -PAD, TIE + v, TIE + PAD, 2 * TIE + v + 2 * PAD)


def cnt_a(s: Sketch, d: Dims, v: int) -> None:
    enclosure = d.nm("Cnt.c") + PAD
    s.box(ACTIV, 0, 0, v + 2 * enclosure, v + 2 * enclosure)
    s.box(NWELL, -ROOM, -ROOM, v + 2 * enclosure + ROOM, v + 2 * enclosure + ROOM)
    s.box(CONT, enclosure, enclosure, enclosure + v, enclosure + v)
    s.box(METAL1, enclosure - PAD, enclosure - PAD, enclosure + v + PAD, enclosure + v + PAD)


def cnt_b(s: Sketch, d: Dims, v: int) -> None:
    side = d.nm("Cnt.a")
    enclosure = d.nm("Cnt.c") + PAD
    right = 2 * enclosure + 2 * side + v
    ntie(s, 0, 0, right, 2 * enclosure + side)
    s.box(CONT, enclosure, enclosure, enclosure + side, enclosure + side)
    s.box(CONT, enclosure + side + v, enclosure, enclosure + 2 * side + v, enclosure + side)
    s.box(METAL1, enclosure - PAD, enclosure - PAD, right - enclosure + PAD, enclosure + side + PAD)


def cnt_c(s: Sketch, d: Dims, v: int) -> None:
    side = d.nm("Cnt.a")
    ntie(s, 0, 0, v + side + 2 * PAD, side + 4 * PAD)
    contact(s, d, v, 2 * PAD)


def cnt_d(s: Sketch, d: Dims, v: int) -> None:
    side = d.nm("Cnt.a")
    s.box(GATPOLY, 0, 0, v + side + 2 * PAD, side + 4 * PAD)
    contact(s, d, v, 2 * PAD)


def cnt_e(s: Sketch, d: Dims, v: int) -> None:
    side = d.nm("Cnt.a")
    length = side + 2 * (d.nm("Cnt.d") + PAD)
    left = nmos(s, length, top=v + side + d.nm("Cnt.d") + PAD)
    contact(s, d, left + d.nm("Cnt.d") + PAD, TIE + v)


def cnt_f(s: Sketch, d: Dims, v: int) -> None:
    side = d.nm("Cnt.a")
    enclosure = d.nm("Cnt.c") + PAD // 2
    nmos(s, d.nm("Gat.a"), left=enclosure + side + v)
    contact(s, d, enclosure, d.snap((TIE - side) // 2))


def m1_a(s: Sketch, d: Dims, v: int) -> None:
    s.box(METAL1, 0, 0, v, LINE)


def m1_b(s: Sketch, d: Dims, v: int) -> None:
    width = 2 * PAD
    s.box(METAL1, 0, 0, width, LINE)
    s.box(METAL1, width + v, 0, 2 * width + v, LINE)


def m1_c1(s: Sketch, d: Dims, v: int) -> None:
    # Both sides stay under the endcap value so that the one short end decides
    side = d.nm("Cnt.a")
    enclosure = d.nm("Cnt.c") + PAD
    ntie(s, 0, 0, side + 2 * enclosure, side + 2 * enclosure)
    s.box(CONT, enclosure, enclosure, enclosure + side, enclosure + side)
    flank = d.snap(d.nm("M1.c1") // 2)
    s.box(METAL1, enclosure - flank, enclosure - 4 * PAD, enclosure + side + flank, enclosure + side + v)


def m1_d(s: Sketch, d: Dims, v: int) -> None:
    width, length = area_sides(d, v, d.nm("M1.a"))
    s.box(METAL1, 0, 0, width, length)


def v1_a(s: Sketch, d: Dims, v: int) -> None:
    s.box(VIA1, 0, 0, v, v)
    s.box(METAL1, -PAD, -PAD, v + PAD, v + 2 * PAD)
    s.box(METAL2, -PAD, -PAD, v + PAD, v + 3 * PAD)


def v1_b(s: Sketch, d: Dims, v: int) -> None:
    side = d.nm("V1.a")
    s.box(VIA1, 0, 0, side, side)
    s.box(VIA1, side + v, 0, 2 * side + v, side)
    s.box(METAL1, -PAD, -PAD, 2 * side + v + PAD, side + PAD)
    s.box(METAL2, -PAD, -PAD, 2 * side + v + PAD, side + PAD)


def v1_c(s: Sketch, d: Dims, v: int) -> None:
    side = d.nm("V1.a")
    s.box(VIA1, 0, 0, side, side)
    s.box(METAL1, -v, -5 * PAD, side + 5 * PAD, side + 5 * PAD)
    s.box(METAL2, -PAD, -PAD, side + PAD, side + 2 * PAD)


def v1_c1(s: Sketch, d: Dims, v: int) -> None:
    # Both sides stay under the endcap value so that the one short end decides
    side = d.nm("V1.a")
    s.box(VIA1, 0, 0, side, side)
    flank = d.snap(d.nm("V1.c1") * 2 // 5)
    s.box(METAL1, -flank, -5 * PAD, side + flank, side + v)
    s.box(METAL2, -PAD, -PAD, side + PAD, side + 2 * PAD)


def mn_a(s: Sketch, d: Dims, v: int) -> None:
    s.box(METAL2, 0, 0, v, LINE)


def mn_b(s: Sketch, d: Dims, v: int) -> None:
    width = d.nm("Mn.a") + PAD // 2
    s.box(METAL2, 0, 0, width, LINE)
    s.box(METAL2, width + v, 0, 2 * width + v, LINE)


def mn_c(s: Sketch, d: Dims, v: int) -> None:
    # One step past 0.005 the via edge lies on the Metal2 edge, which the deck still flags
    side = d.nm("V1.a")
    s.box(VIA1, 0, 0, side, side)
    s.box(METAL1, -PAD, -PAD, side + PAD, side + PAD)
    s.box(METAL2, -v, -PAD, side + PAD, side + 5 * PAD)


def area_sides(d: Dims, area: int, least: int) -> tuple[int, int]:
    """Width and length on the grid whose product is exactly the area, narrowest first."""
    width = -(-least // d.grid) * d.grid
    while width * width <= area:
        if area % width == 0 and (area // width) % d.grid == 0:
            return width, area // width
        width += d.grid
    raise RuleError(f"no rectangle on the {d.rules.grid} um grid has an area of {area / 1e6} um2")


@dataclass(frozen=True)
class Probe:
    draw: Callable[[Sketch, Dims, int], None]
    category: str | None = None     # the deck's name for it, when that differs from the rule's
    also: tuple[str, ...] = ()      # rules whose deck code repeats this one's test, and so must flag it too
    area: bool = False              # drawn as one box, shortened by a grid step past the value


# Metal(n) rules are reported per layer, and the structures use Metal2
PROBES: dict[str, Probe] = {
    "NW.c": Probe(nw_c),
    "NW.d": Probe(nw_d),
    "NW.e": Probe(nw_e),
    "NW.f": Probe(nw_f),
    "Act.a": Probe(act_a),
    "Act.b": Probe(act_b),
    "Act.c": Probe(act_c),
    "Gat.a": Probe(gat_a),
    "Gat.b": Probe(gat_b),
    "Gat.c": Probe(gat_c),
    "Gat.d": Probe(gat_d),
    "pSD.c": Probe(psd_c),
    "pSD.d": Probe(psd_d),
    "pSD.i": Probe(psd_i),
    "pSD.j": Probe(psd_j),
    "Cnt.a": Probe(cnt_a),
    "Cnt.b": Probe(cnt_b),
    "Cnt.c": Probe(cnt_c),
    "Cnt.d": Probe(cnt_d),
    "Cnt.e": Probe(cnt_e),
    "Cnt.f": Probe(cnt_f),
    "M1.a": Probe(m1_a),
    "M1.b": Probe(m1_b),
    "M1.c1": Probe(m1_c1),
    "M1.d": Probe(m1_d, area=True),
    "V1.a": Probe(v1_a),
    "V1.b": Probe(v1_b),
    # the deck's V1.c1 code also flags any enclosure under V1.c
    "V1.c": Probe(v1_c, also=("V1.c1",)),
    "V1.c1": Probe(v1_c1),
    "Mn.a": Probe(mn_a, category="M2.a"),
    "Mn.b": Probe(mn_b, category="M2.b"),
    "Mn.c": Probe(mn_c, category="M2.c"),
}


# Placement

@dataclass
class Structure:
    rule: Rule
    category: str
    value: float
    unit: str
    at: Sketch | None
    past: Sketch | None
    missing: str = ""
    home: tuple[int, int, int, int] = (0, 0, 0, 0)   # nm extent of the at-value region, the past one to its right
    also: tuple[str, ...] = ()

    def region(self, past: bool) -> tuple[int, int, int, int]:
        x0, y0, x1, y1 = self.home
        shift = PITCH if past else 0
        return (x0 + shift, y0, x1 + shift, y1)


def structures(rules: Rules, table: list[Rule] = TABLE) -> list[Structure]:
    dims = Dims(rules)
    found = []
    for row, rule in enumerate(table):
        probe = PROBES.get(rule.name)
        centre_y = row * PITCH
        half = PITCH // 2
        home = (-half, centre_y - half, half, centre_y + half)
        if probe is None:
            found.append(Structure(rule, rule.name, rules[rule.name], "", None, None,
                                   missing="no test structure is drawn for this rule", home=home))
            continue
        value = dims.nm2(rule.name) if probe.area else dims.nm(rule.name)
        at, past = Sketch(), Sketch()
        probe.draw(at, dims, value)
        if probe.area:
            probe.draw(past, dims, value)
            shrink_length(past, dims.grid)
        else:
            probe.draw(past, dims, value - dims.grid)
        for sketch in (at, past):
            centre(sketch, 0, centre_y, dims.grid)
            x0, y0, x1, y1 = sketch.extent()
            if x0 - home[0] < CLEARANCE or home[2] - x1 < CLEARANCE or y0 - home[1] < CLEARANCE or home[3] - y1 < CLEARANCE:
                raise RuleError(f"rule {rule.name}: the test structure does not fit its {PITCH / 1000:g} um region")
        found.append(Structure(rule, probe.category or rule.name, rules[rule.name],
                               "um2" if probe.area else "um", at, past, home=home, also=probe.also))
    return found


def shrink_length(sketch: Sketch, grid: int) -> None:
    layer, x0, y0, x1, y1 = sketch.boxes[-1]
    sketch.boxes[-1] = (layer, x0, y0, x1, y1 - grid)


def centre(sketch: Sketch, x: int, y: int, grid: int) -> None:
    x0, y0, x1, y1 = sketch.extent()
    dx = (x - (x0 + x1) // 2) // grid * grid
    dy = (y - (y0 + y1) // 2) // grid * grid
    sketch.boxes = [(layer, a + dx, b + dy, c + dx, e + dy) for layer, a, b, c, e in sketch.boxes]


def write_gds(found: list[Structure], path: Path) -> Path:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(TOPCELL)
    for item in found:
        for past, sketch in ((False, item.at), (True, item.past)):
            if sketch is None:
                continue
            shift = PITCH if past else 0
            for (layer, datatype), x0, y0, x1, y1 in sketch.boxes:
                cell.add(gdstk.rectangle(((x0 + shift) / 1000, y0 / 1000), ((x1 + shift) / 1000, y1 / 1000),
                                         layer=layer, datatype=datatype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


# The kit's DRC

def run_drc(gds: Path, run_dir: Path, pdk_root: str | None = None, topcell: str = TOPCELL) -> Path:
    deck = deck_path(pdk_root)
    script = Path(pdk_root or os.environ["PDK_ROOT"]) / KIT / RUN_DRC
    if not script.is_file():
        raise CheckError(f"the kit's DRC runner is missing: {script}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    # The runner would otherwise read the pycell library's JSON, not the file the table reads. With more
    # than one part (--mp) it logs a failed part and merges the others, so it runs as one part.
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [
        python, str(script), f"--path={gds}", f"--run_dir={run_dir}", f"--topcell={topcell}",
        f"--drc_json={deck}", "--mp=1", "--no_density",
    ]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=DRC_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise CheckError(f"the kit's DRC did not finish within {DRC_TIMEOUT} s") from error
    except OSError as error:
        raise CheckError(f"cannot start the kit's DRC: {error}") from error
    output = done.stdout + done.stderr
    (run_dir / "run_drc.out").write_text(output)

    # run_drc.py exits 1 both when it finds violations and when it fails, so its message tells them apart
    if done.returncode not in (0, 1) or (done.returncode == 1 and VIOLATIONS_FOUND not in output):
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise CheckError(f"the kit's DRC failed with exit code {done.returncode}:\n{tail}")

    reports = sorted(run_dir.glob("*.lyrdb"))
    if len(reports) != 1:
        raise CheckError(f"the kit's DRC left {len(reports)} reports in {run_dir}, expected one")
    return reports[0]


# Report

@dataclass
class Marker:
    category: str
    cell: str
    box: tuple[float, float, float, float] | None


@dataclass
class Report:
    top: str
    categories: set[str]
    markers: list[Marker]


PAIR = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")
GEOMETRY = ("polygon", "box", "edge", "edge-pair", "path")


def read_report(path: Path) -> Report:
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as error:
        raise CheckError(f"cannot read the DRC report {path}: {error}") from error
    if root.tag != "report-database":
        raise CheckError(f"{path} is not a KLayout report database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise CheckError(f"the DRC report {path} has no categories or no items section")

    names: set[str] = set()

    def collect(parent: ET.Element, prefix: str) -> None:
        for category in parent.findall("category"):
            name = (category.findtext("name") or "").strip()
            if not name:
                raise CheckError(f"the DRC report {path} has a category without a name")
            full = prefix + name
            names.add(full)
            nested = category.find("categories")
            if nested is not None:
                collect(nested, full + ".")

    collect(categories, "")

    markers = []
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip()
        if not category:
            raise CheckError(f"the DRC report {path} has a marker without a category")
        if re.fullmatch(r"'[^']*'", category):
            category = category[1:-1]
        points = []
        for value in item.iter("value"):
            kind, _, data = (value.text or "").partition(":")
            if kind.strip() in GEOMETRY:
                points += [(float(x), float(y)) for x, y in PAIR.findall(data)]
        box = None
        if points:
            xs, ys = zip(*points)
            box = (min(xs), min(ys), max(xs), max(ys))
        markers.append(Marker(category, (item.findtext("cell") or "").strip(), box))
    top = (root.findtext("top-cell") or "").strip()
    return Report(top, names, markers)


# Verdicts

@dataclass
class Verdict:
    structure: Structure
    at: list[str] = field(default_factory=list)
    past: list[str] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems


def inside(box: tuple[float, float, float, float], region: tuple[int, int, int, int]) -> bool:
    x0, y0, x1, y1 = (edge / 1000 for edge in region)
    return x0 < box[0] and y0 < box[1] and box[2] < x1 and box[3] < y1


def judge(found: list[Structure], report: Report) -> tuple[list[Verdict], list[Marker]]:
    verdicts = [Verdict(item) for item in found]
    strays = []
    for marker in report.markers:
        home = None
        if marker.box is not None and marker.cell == report.top:
            for verdict in verdicts:
                for past in (False, True):
                    if inside(marker.box, verdict.structure.region(past)):
                        home = (verdict, past)
        if home is None:
            strays.append(marker)
            continue
        verdict, past = home
        (verdict.past if past else verdict.at).append(marker.category)

    for verdict in verdicts:
        item = verdict.structure
        if item.missing:
            verdict.problems.append(item.missing)
            continue
        if item.category not in report.categories:
            verdict.problems.append(f"the run does not report {item.category}")
        if verdict.at:
            verdict.problems.append(f"the at-value structure is flagged under {', '.join(sorted(set(verdict.at)))}")
        if item.category not in verdict.past:
            verdict.problems.append(f"the past-value structure is not flagged under {item.category}")
        others = sorted(set(verdict.past) - {item.category} - set(item.also))
        if others:
            verdict.problems.append(f"the past-value structure is also flagged under {', '.join(others)}")
        unflagged = sorted(set(item.also) - set(verdict.past))
        if unflagged:
            verdict.problems.append(f"the past-value structure is not flagged under {', '.join(unflagged)} as well")
    return verdicts, strays


def describe(markers: list[str]) -> str:
    if not markers:
        return "clean"
    counts = {name: markers.count(name) for name in sorted(set(markers))}
    return "flagged " + ", ".join(name if count == 1 else f"{name} x{count}" for name, count in counts.items())


def table(verdicts: list[Verdict], strays: list[Marker]) -> str:
    rows = [("rule", "value", "at value", "past value", "result")]
    for verdict in verdicts:
        item = verdict.structure
        rows.append((
            item.rule.name if item.category == item.rule.name else f"{item.rule.name} ({item.category})",
            f"{item.value:g} {item.unit}".strip(),
            describe(verdict.at), describe(verdict.past),
            "pass" if verdict.passed else "FAIL: " + "; ".join(verdict.problems),
        ))
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row[:4], widths)) + "  " + row[4] for row in rows]
    for marker in strays:
        where = "no location" if marker.box is None else "at ({:g}, {:g}) to ({:g}, {:g})".format(*marker.box)
        lines.append(f"FAIL: marker {marker.category} in cell {marker.cell or '?'} {where} belongs to no structure")
    return "\n".join(lines)


def check(rules: Rules, out: Path, pdk_root: str | None = None) -> tuple[list[Verdict], list[Marker]]:
    deck_path(pdk_root)
    found = structures(rules)
    gds = write_gds(found, out / "rules.gds")
    report = run_drc(gds, out / "run", pdk_root)
    return judge(found, read_report(report))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m naplait.rulecheck",
                                     description="Check the rule table against the kit's DRC deck.")
    parser.add_argument("--deck", help="deck JSON to read the rule values from (default: the kit's)")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parents[1] / "build" / "rulecheck"),
                        help="folder for the GDS and the DRC run")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        rules = load(args.deck)
        verdicts, strays = check(rules, Path(args.out))
    except (RuleError, CheckError) as error:
        print(f"rule table check failed: {error}", file=sys.stderr)
        return 1

    print(table(verdicts, strays))
    failed = [verdict.structure.rule.name for verdict in verdicts if not verdict.passed]
    elapsed = time.monotonic() - started
    if failed or strays:
        print(f"rule table check failed in {elapsed:.0f} s: {', '.join(failed) or 'stray markers'}")
        return 1
    print(f"rule table check passed in {elapsed:.0f} s: {len(verdicts)} rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
