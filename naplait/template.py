"""Row template of every cell: CoreSite, rails, ties and cell edges read from the kit's fill cell."""

from __future__ import annotations

import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import gdstk

from naplait import rules as rule_table

SITE_W = 0.48
SITE_H = 3.78
RAIL_W = 0.44
TRACK_X = 0.48
TRACK_Y = 0.42
PIN_TRACKS = range(2, 8)

KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_FILL = "sg13g2_fill_1"

# kit layers, (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)


class TemplateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Band:
    y0: float
    y1: float
    overhang: float     # beyond each cell side


@dataclass(frozen=True)
class Edges:
    """Edge geometry shared with the kit's cells, taken from its one-site fill cell."""
    nwell: Band
    psd_low: Band
    psd_high: Band
    tie_low: Band
    tie_high: Band
    rail_low: Band
    rail_high: Band
    tie_contact_x: float     # contact's left edge within a site
    tie_contact_w: float


@dataclass(frozen=True)
class Template:
    edges: Edges
    rules: rule_table.Rules
    n_bottom: float     # device region, NMOS Activ
    n_top: float
    p_bottom: float     # device region, PMOS Activ
    p_top: float

    @property
    def n_max_w(self) -> float:
        return round(self.n_top - self.n_bottom, 4)

    @property
    def p_max_w(self) -> float:
        return round(self.p_top - self.p_bottom, 4)


def kit_gds(pdk_root: str | None = None) -> Path:
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("PDK_ROOT is not set, so the kit's cell library cannot be found")
    path = Path(root) / rule_table.KIT / KIT_GDS
    if not path.is_file():
        raise TemplateError(f"the kit's cell GDS is missing: {path}")
    return path


def _boxes(cell: gdstk.Cell, layer: tuple[int, int]) -> list[tuple[float, float, float, float]]:
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return found


def _band(boxes, width: float, what: str, above: float | None = None, below: float | None = None) -> Band:
    chosen = [b for b in boxes
              if (above is None or b[1] >= above) and (below is None or b[3] <= below)]
    if len(chosen) != 1:
        raise TemplateError(f"the kit's fill cell has {len(chosen)} shapes for the {what}, expected one")
    x0, y0, x1, y1 = chosen[0]
    left, right = -x0, x1 - width
    if abs(left - right) > 1e-6:
        raise TemplateError(f"the {what} of the kit's fill cell is not symmetric ({left} and {right})")
    return Band(y0, y1, round(left, 4))


def read_edges(path: Path, cell_name: str = KIT_FILL) -> Edges:
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise TemplateError(f"{path} has no cell {cell_name}")
    cell = cells[cell_name]
    middle = SITE_H / 2

    nwell = _band(_boxes(cell, NWELL), SITE_W, "NWell")
    psd = _boxes(cell, PSD)
    activ = [b for b in _boxes(cell, ACTIV) if b[0] <= 0 and b[2] >= SITE_W]
    metal = _boxes(cell, METAL1)
    contacts = [b for b in _boxes(cell, CONT) if b[1] < 0 < b[3]]
    if not contacts:
        raise TemplateError("the kit's fill cell has no contact on its VSS tie")
    x0, _, x1, _ = contacts[0]
    return Edges(
        nwell=nwell,
        psd_low=_band(psd, SITE_W, "lower pSD band", below=middle),
        psd_high=_band(psd, SITE_W, "upper pSD band", above=0.5),
        tie_low=_band(activ, SITE_W, "substrate tie", below=middle),
        tie_high=_band(activ, SITE_W, "well tie", above=middle),
        rail_low=_band(metal, SITE_W, "VSS rail", below=middle),
        rail_high=_band(metal, SITE_W, "VDD rail", above=middle),
        tie_contact_x=x0,
        tie_contact_w=round(x1 - x0, 4),
    )


def derive(edges: Edges, rules: rule_table.Rules) -> Template:
    r = rules
    n_bottom = max(edges.tie_low.y1 + r["Act.b"], edges.psd_low.y1 + r["pSD.j"])
    n_top = min(edges.nwell.y0 - r["NW.d"], edges.psd_high.y0 - r["pSD.j"])
    p_bottom = max(edges.nwell.y0 + r["NW.c"], edges.psd_high.y0 + r["pSD.i"])
    p_top = min(edges.psd_high.y1 - r["pSD.i"], edges.tie_high.y0 - r["Act.b"])
    template = Template(edges, rules, round(n_bottom, 4), round(n_top, 4), round(p_bottom, 4), round(p_top, 4))
    check(template)
    return template


def check(template: Template) -> None:
    """The device region derived from the rules must lie inside the kit's edge geometry."""
    e, r = template.edges, template.rules
    problems = []
    if template.n_max_w < r["Cnt.a"] + 2 * r["Cnt.c"]:
        problems.append(f"NMOS region {template.n_bottom}..{template.n_top} is narrower than a contacted device")
    if template.p_max_w < r["Cnt.a"] + 2 * r["Cnt.c"]:
        problems.append(f"PMOS region {template.p_bottom}..{template.p_top} is narrower than a contacted device")
    if not (e.tie_low.y1 < template.n_bottom and template.n_top < e.nwell.y0):
        problems.append("NMOS region is not between the substrate tie and the NWell edge")
    if not (e.nwell.y0 < template.p_bottom and template.p_top < e.tie_high.y0):
        problems.append("PMOS region is not between the NWell edge and the well tie")
    if not (e.psd_high.y0 <= template.p_bottom and template.p_top <= e.psd_high.y1):
        problems.append("PMOS region is not inside the upper pSD band")
    if e.nwell.y1 - e.tie_high.y1 < r["NW.e"] - 1e-9:
        problems.append("the kit's NWell does not enclose its well tie by NW.e")
    if problems:
        raise TemplateError("; ".join(problems))


@lru_cache(maxsize=None)
def load(pdk_root: str | None = None) -> Template:
    return derive(read_edges(kit_gds(pdk_root)), rule_table.load(rule_table.deck_path(pdk_root)))


def access_points(width: float) -> list[tuple[float, float]]:
    """Track crossings where a router may drop a Via1 onto a signal pin."""
    columns = int(round(width / TRACK_X))
    return [(round(k * TRACK_X, 4), round(j * TRACK_Y, 4)) for k in range(1, columns) for j in PIN_TRACKS]
