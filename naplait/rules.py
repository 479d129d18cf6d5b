"""Layout rules used by the generator, read at run time from the kit's KLayout DRC deck."""

from __future__ import annotations

import json
import os
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
DECK_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
DOCUMENT = "SG13G2 Layout Rules"


class RuleError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str        # as the layout rules and the deck's reports spell it
    section: str
    text: str

    @property
    def key(self) -> str:
        return self.name.replace(".", "_")

    @property
    def citation(self) -> str:
        return f"{DOCUMENT}, section {self.section}, rule {self.name}"


NWELL = "5.1 NWell"
ACTIV = "5.5 Activ"
GATPOLY = "5.8 GatPoly"
PSD = "5.10 pSD"
CONT = "5.14 Cont"
METAL1 = "5.16 Metal1"
METALN = "5.17 Metal(n=2-5)"
VIA1 = "5.19 Via1"

TABLE = [
    Rule("NW.c", NWELL, "NWell enclosure of P+Activ"),
    Rule("NW.d", NWELL, "NWell space to external N+Activ"),
    Rule("NW.e", NWELL, "NWell enclosure of an NWell tie in N+Activ"),
    Rule("NW.f", NWELL, "NWell space to a substrate tie in P+Activ"),
    Rule("Act.a", ACTIV, "Activ width"),
    Rule("Act.b", ACTIV, "Activ space or notch"),
    Rule("Act.c", ACTIV, "Activ drain/source extension"),
    Rule("Gat.a", GATPOLY, "GatPoly width"),
    Rule("Gat.b", GATPOLY, "GatPoly space or notch"),
    Rule("Gat.c", GATPOLY, "GatPoly extension over Activ (endcap)"),
    Rule("Gat.d", GATPOLY, "GatPoly space to Activ"),
    Rule("pSD.c", PSD, "pSD enclosure of P+Activ in NWell"),
    Rule("pSD.d", PSD, "pSD space to unrelated N+Activ in PWell"),
    Rule("pSD.i", PSD, "pSD enclosure of a PFET gate"),
    Rule("pSD.j", PSD, "pSD space to an NFET gate"),
    Rule("Cnt.a", CONT, "Cont width"),
    Rule("Cnt.b", CONT, "Cont space"),
    Rule("Cnt.c", CONT, "Activ enclosure of Cont"),
    Rule("Cnt.d", CONT, "GatPoly enclosure of Cont"),
    Rule("Cnt.e", CONT, "Cont on GatPoly space to Activ"),
    Rule("Cnt.f", CONT, "Cont on Activ space to GatPoly"),
    Rule("M1.a", METAL1, "Metal1 width"),
    Rule("M1.b", METAL1, "Metal1 space or notch"),
    Rule("M1.c1", METAL1, "Metal1 endcap enclosure of Cont"),
    Rule("M1.d", METAL1, "Metal1 area"),
    Rule("V1.a", VIA1, "Via1 width"),
    Rule("V1.b", VIA1, "Via1 space"),
    Rule("V1.c", VIA1, "Metal1 enclosure of Via1"),
    Rule("V1.c1", VIA1, "Metal1 endcap enclosure of Via1"),
    Rule("Mn.a", METALN, "Metal2 width"),
    Rule("Mn.b", METALN, "Metal2 space or notch"),
    Rule("Mn.c", METALN, "Metal2 enclosure of Via1"),
]

BY_NAME = {rule.name: rule for rule in TABLE}


def deck_path(pdk_root: str | os.PathLike | None = None) -> Path:
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's DRC deck cannot be found")
    path = Path(root) / KIT / DECK_JSON
    if not path.is_file():
        raise RuleError(f"the kit's DRC rule values are missing: {path}")
    return path


class Rules:
    """Rule values in um (um^2 for areas), by rule name."""

    def __init__(self, values: dict[str, float], grid: float, source: Path):
        self.values = values
        self.grid = grid
        self.source = source

    def __getitem__(self, name: str) -> float:
        if name not in BY_NAME:
            raise RuleError(f"rule {name} is not in the project's rule table")
        return self.values[name]


def load(path: str | os.PathLike | None = None, table: list[Rule] = TABLE) -> Rules:
    path = Path(path) if path is not None else deck_path()
    try:
        deck = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RuleError(f"cannot read the DRC rule values in {path}: {error}") from error
    if not isinstance(deck, dict) or not isinstance(deck.get("drc_rules"), dict):
        raise RuleError(f"{path} holds no drc_rules table")
    found = deck["drc_rules"]
    values: dict[str, float] = {}
    for rule in table:
        if rule.key not in found:
            raise RuleError(f"rule {rule.name} ({rule.citation}) has no value {rule.key} in {path}")
        value = found[rule.key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise RuleError(f"rule {rule.name}: value {value!r} of {rule.key} in {path} is not a positive number")
        values[rule.name] = float(value)
    grid = found.get("grid")
    if isinstance(grid, bool) or not isinstance(grid, (int, float)) or grid <= 0:
        raise RuleError(f"{path} gives no manufacturing grid")
    return Rules(values, float(grid), path)
