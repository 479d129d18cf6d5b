"""Liberty: the function syntax, the writer of our libraries, and readers of their tables and of whole libraries."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from naplait.views import write_atomic


class LibertyError(ValueError):
    pass


# Boolean functions

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


def parse_function(text: str):
    """A Liberty function as a tree: ("pin", name), ("const", 0|1), ("not", x), ("and"|"or"|"xor", a, b)."""
    tokens = []
    for name, constant, symbol in _TOKEN.findall(text):
        if name:
            tokens.append(("pin", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol.strip():
            tokens.append(("op", symbol))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", "")

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def expression():
        tree = conjunction()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            tree = ("or", tree, conjunction())
        return tree

    def conjunction():
        tree = exclusive()
        while peek() in (("op", "&"), ("op", "*")) or peek()[0] in ("pin", "const") or peek() in (("op", "("), ("op", "!")):
            if peek()[0] == "op" and peek()[1] in "&*":
                take()
            tree = ("and", tree, exclusive())
        return tree

    def exclusive():
        tree = unary()
        while peek() == ("op", "^"):
            take()
            tree = ("xor", tree, unary())
        return tree

    def unary():
        if peek() == ("op", "!"):
            take()
            return ("not", unary())
        tree = primary()
        while peek() == ("op", "'"):
            take()
            tree = ("not", tree)
        return tree

    def primary():
        kind, value = peek()
        take()
        if kind in ("pin", "const"):
            return (kind, value)
        if (kind, value) == ("op", "("):
            tree = expression()
            if peek() != ("op", ")"):
                raise LibertyError(f"unbalanced parentheses in function {text!r}")
            take()
            return tree
        raise LibertyError(f"cannot read function {text!r}")

    if not tokens:
        raise LibertyError("empty function")
    tree = expression()
    if position != len(tokens):
        raise LibertyError(f"cannot read function {text!r} past token {position}")
    return tree


def pins_of(tree) -> set[str]:
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(branch) for branch in tree[1:]))


def evaluate(tree, levels: dict[str, int]) -> int:
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise LibertyError(f"no level for pin {tree[1]}")
        return int(levels[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def to_verilog(tree) -> str:
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{to_verilog(tree[1])}"
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({to_verilog(tree[1])} {symbol} {to_verilog(tree[2])})"


def condition(levels: dict[str, int]) -> str:
    """A `when` string for fixed pin levels, in the given order: {"A0": 1, "S": 0} is "A0&!S"."""
    return "&".join(name if level else f"!{name}" for name, level in levels.items()) or "1"


# Our libraries

@dataclass
class Arc:
    pin: str
    related: str
    when: str
    sense: str                        # positive_unate, negative_unate, or non_unate from a clock
    tables: dict[str, list[list[float]]]   # cell_rise cell_fall rise_transition fall_transition, in ns
    energy: dict[str, list[list[float]]]   # rise_power fall_power, in pJ
    kind: str = "combinational"       # or rising_edge, from a flip-flop's clock


@dataclass
class Flop:
    """What a rising-edge D flip-flop adds to its cell."""
    clock: str
    data: str
    setup: dict[str, list[list[float]]]        # by D edge: rows of data slew, columns of clock slew, ns
    hold: dict[str, list[list[float]]]
    width: dict[str, list[float]]              # high, low: least CLK pulse by clock slew, ns
    clock_energy: dict[str, dict[str, list[float]]]   # by when: rise, fall of CLK with Q still, by clock slew, pJ
    data_energy: dict[str, dict[str, list[float]]]    # by when: rise, fall of D, by data slew, pJ


@dataclass
class Cell:
    name: str
    area: float                       # um2
    inputs: dict[str, float]          # pin capacitance, pF
    outputs: dict[str, str]           # function
    leakage: list[tuple[str, float]]  # (when, pW)
    arcs: list[Arc] = field(default_factory=list)
    flop: Flop | None = None


@dataclass
class Library:
    name: str
    corner: str
    vdd: float
    temp: float
    slews: list[float]                # ns
    loads: list[float]                # pF
    cells: list[Cell]
    constraint_slews: list[float] = field(default_factory=list)   # ns, set-up and hold grid
    width_slews: list[float] = field(default_factory=list)        # ns, pulse-width grid


TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")
SENSES = ("positive_unate", "negative_unate", "non_unate")
ARC_KINDS = ("combinational", "rising_edge")


def number(value: float) -> str:
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{value!r} is no finite number")
    text = f"{value:.6g}"
    return "0" if text in ("-0", "0") else text


def _check_grid(name: str, values: list[float]) -> None:
    if len(values) < 2 or any(not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0 for v in values):
        raise LibertyError(f"{name} index {values!r} needs two or more positive numbers")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise LibertyError(f"{name} index {values!r} does not rise")


def check(library: Library) -> None:
    """Every figure present, finite and of the grid's shape, before a byte is written."""
    _check_grid("slew", library.slews)
    _check_grid("load", library.loads)
    shape = (len(library.slews), len(library.loads))
    if not library.cells:
        raise LibertyError(f"library {library.name} has no cells")
    for cell in library.cells:
        where = f"{library.name}/{cell.name}"
        if not (isinstance(cell.area, (int, float)) and math.isfinite(cell.area) and cell.area > 0):
            raise LibertyError(f"{where}: area {cell.area!r} is not a positive number")
        for pin, farads in cell.inputs.items():
            if not (isinstance(farads, (int, float)) and math.isfinite(farads) and farads > 0):
                raise LibertyError(f"{where}: pin {pin} has capacitance {farads!r}")
        if not cell.leakage:
            raise LibertyError(f"{where}: no leakage")
        for when, watts in cell.leakage:
            number(watts)
            parse_function(when)
        known = set(cell.inputs) | ({"IQ", "IQN"} if cell.flop else set())
        for pin, function in cell.outputs.items():
            unknown = pins_of(parse_function(function)) - known
            if unknown:
                raise LibertyError(f"{where}: function of {pin} names {', '.join(sorted(unknown))}")
            if not any(arc.pin == pin for arc in cell.arcs):
                raise LibertyError(f"{where}: output {pin} has no timing arc")
        if cell.flop:
            _check_flop(library, cell, where)
        for arc in cell.arcs:
            label = f"{where} {arc.related}->{arc.pin} when {arc.when}"
            if arc.pin not in cell.outputs or arc.related not in cell.inputs:
                raise LibertyError(f"{label}: unknown pin")
            if arc.sense not in SENSES or (arc.sense == "non_unate") != (arc.kind == "rising_edge"):
                raise LibertyError(f"{label}: timing sense {arc.sense!r}")
            if arc.kind not in ARC_KINDS or (arc.kind == "rising_edge") != (cell.flop is not None and arc.related == cell.flop.clock):
                raise LibertyError(f"{label}: timing type {arc.kind!r}")
            for kind, tables in (("timing", arc.tables), ("energy", arc.energy)):
                names = TIMING_TABLES if kind == "timing" else ENERGY_TABLES
                for table_name in names:
                    if table_name not in tables:
                        raise LibertyError(f"{label}: no {table_name} table")
                    _check_values(f"{label}: {table_name}", tables[table_name], shape)
                    values = np.array(tables[table_name], dtype=object)
                    if table_name.endswith("transition") and min(values.flat) <= 0:
                        raise LibertyError(f"{label}: {table_name} holds a slew of zero or less")


def _check_values(label: str, values, shape: tuple[int, ...]) -> None:
    values = np.array(values, dtype=object)
    if values.shape != shape:
        raise LibertyError(f"{label} is {values.shape}, not {shape}")
    for value in values.flat:
        try:
            number(value)
        except LibertyError as error:
            raise LibertyError(f"{label}: {error}") from None


def _check_flop(library: Library, cell: Cell, where: str) -> None:
    flop = cell.flop
    _check_grid("constraint slew", library.constraint_slews)
    _check_grid("width slew", library.width_slews)
    if {flop.clock, flop.data} - set(cell.inputs):
        raise LibertyError(f"{where}: flip-flop pins {flop.clock} and {flop.data} are not both inputs")
    square = (len(library.constraint_slews),) * 2
    for name, tables in (("setup", flop.setup), ("hold", flop.hold)):
        if set(tables) != {"rise", "fall"}:
            raise LibertyError(f"{where}: {name} needs rise and fall tables")
        for edge, values in tables.items():
            _check_values(f"{where} {name} {edge}", values, square)
    if set(flop.width) != {"high", "low"}:
        raise LibertyError(f"{where}: pulse widths need high and low")
    for edge, values in flop.width.items():
        _check_values(f"{where} width {edge}", values, (len(library.width_slews),))
        if min(values) <= 0:
            raise LibertyError(f"{where}: a pulse width of zero or less")
    for name, groups in (("clock", flop.clock_energy), ("data", flop.data_energy)):
        if not groups:
            raise LibertyError(f"{where}: no {name} pin energy")
        for when, edges in groups.items():
            parse_function(when)
            if set(edges) != {"rise", "fall"}:
                raise LibertyError(f"{where}: {name} energy when {when} needs rise and fall")
            for edge, values in edges.items():
                _check_values(f"{where} {name} energy when {when} {edge}", values, (len(library.slews),))


def format_library(library: Library) -> str:
    check(library)
    slews = ", ".join(number(value) for value in library.slews)
    loads = ", ".join(number(value) for value in library.loads)
    size = f"{len(library.slews)}x{len(library.loads)}"
    lines = [
        f"library ({library.name}) {{",
        '  comment : "naplait cells, generated by naplait.characterise from ngspice runs on their extracted netlists";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.002;",
        "  default_input_pin_cap : 0.002;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {number(library.slews[-1])};",
    ]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines += [
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(library.temp)};",
        f"  nom_voltage : {number(library.vdd)};",
        f"  operating_conditions ({library.corner}) {{",
        "    process : 1;",
        f"    temperature : {number(library.temp)};",
        f"    voltage : {number(library.vdd)};",
        "  }",
        f"  default_operating_conditions : {library.corner};",
        f"  lu_table_template (delay_{size}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{slews}");',
        f'    index_2 ("{loads}");',
        "  }",
        f"  power_lut_template (energy_{size}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{slews}");',
        f'    index_2 ("{loads}");',
        "  }",
    ]
    constraints = ", ".join(number(value) for value in library.constraint_slews)
    widths = ", ".join(number(value) for value in library.width_slews)
    square = f"{len(library.constraint_slews)}x{len(library.constraint_slews)}"
    if library.constraint_slews:
        lines += [f"  lu_table_template (constraint_{square}) {{",
                  "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;",
                  f'    index_1 ("{constraints}");',
                  f'    index_2 ("{constraints}");',
                  "  }"]
    if library.width_slews:
        lines += [f"  lu_table_template (width_{len(library.width_slews)}) {{",
                  "    variable_1 : related_pin_transition;",
                  f'    index_1 ("{widths}");',
                  "  }",
                  f"  power_lut_template (passive_{len(library.slews)}) {{",
                  "    variable_1 : input_transition_time;",
                  f'    index_1 ("{slews}");',
                  "  }"]

    def row(indent: str, kind: str, template: str, index: str, values: list[float]) -> list[str]:
        return [f"{indent}{kind} ({template}) {{", f'{indent}  index_1 ("{index}");',
                f'{indent}  values ("{", ".join(number(value) for value in values)}");', f"{indent}}}"]

    def grid(indent: str, kind: str, template: str, index: str, values: list[list[float]]) -> list[str]:
        rows = [", ".join(number(value) for value in line) for line in values]
        body = [f'{indent}    "{line}"' + (", \\" if at < len(rows) - 1 else " \\") for at, line in enumerate(rows)]
        return [f"{indent}{kind} ({template}) {{", f'{indent}  index_1 ("{index}");', f'{indent}  index_2 ("{index}");',
                f"{indent}  values ( \\", *[f"  {line}" for line in body], f"{indent}  );", f"{indent}}}"]

    def flop_pin(cell: Cell, pin: str) -> list[str]:
        flop = cell.flop
        found = []
        if pin == flop.data:
            found.append("      nextstate_type : data;")
            for kind, tables in (("setup_rising", flop.setup), ("hold_rising", flop.hold)):
                found += ["      timing () {", f'        related_pin : "{flop.clock}";', f"        timing_type : {kind};"]
                for edge in ("rise", "fall"):
                    found += grid("        ", f"{edge}_constraint", f"constraint_{square}", constraints, tables[edge])
                found.append("      }")
            groups = flop.data_energy
        else:
            found += ["      timing () {", f'        related_pin : "{flop.clock}";', "        timing_type : min_pulse_width;"]
            for edge, level in (("rise", "high"), ("fall", "low")):
                found += row("        ", f"{edge}_constraint", f"width_{len(library.width_slews)}", widths, flop.width[level])
            found.append("      }")
            groups = flop.clock_energy
        for when, edges in groups.items():
            found += ["      internal_power () {", f'        when : "{when}";']
            for edge in ("rise", "fall"):
                found += row("        ", f"{edge}_power", f"passive_{len(library.slews)}", slews, edges[edge])
            found.append("      }")
        return found

    def table(indent: str, kind: str, template: str, values: list[list[float]]) -> list[str]:
        rows = [", ".join(number(value) for value in row) for row in values]
        body = [f'{indent}    "{row}"' + (", \\" if at < len(rows) - 1 else " \\") for at, row in enumerate(rows)]
        return [f"{indent}{kind} ({template}) {{",
                f'{indent}  index_1 ("{slews}");',
                f'{indent}  index_2 ("{loads}");',
                f"{indent}  values ( \\",
                *[f"  {line}" for line in body],
                f"{indent}  );",
                f"{indent}}}"]

    for cell in library.cells:
        # Average the printed values, not the measured ones, so that the file reads back to the same text
        leakage = [float(number(watts)) for _, watts in cell.leakage]
        lines += [f"  cell ({cell.name}) {{",
                  f"    area : {number(cell.area)};",
                  f"    cell_leakage_power : {number(sum(leakage) / len(leakage))};"]
        for when, watts in cell.leakage:
            lines += ["    leakage_power () {", f"      value : {number(watts)};", f'      when : "{when}";', "    }"]
        if cell.flop:
            lines += ["    ff (IQ,IQN) {", f'      clocked_on : "{cell.flop.clock}";', f'      next_state : "{cell.flop.data}";', "    }"]
        for pin, farads in cell.inputs.items():
            lines += [f"    pin ({pin}) {{", "      direction : input;"]
            if cell.flop and pin == cell.flop.clock:
                lines.append("      clock : true;")
            lines.append(f"      capacitance : {number(farads)};")
            if cell.flop:
                lines += flop_pin(cell, pin)
            lines.append("    }")
        for pin, function in cell.outputs.items():
            lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";',
                      f"      max_capacitance : {number(library.loads[-1])};"]
            for arc in (arc for arc in cell.arcs if arc.pin == pin):
                lines += ["      timing () {", f'        related_pin : "{arc.related}";', f"        timing_sense : {arc.sense};",
                          f"        timing_type : {arc.kind};"]
                if arc.kind == "combinational":
                    lines.append(f'        when : "{arc.when}";')
                for kind in TIMING_TABLES:
                    lines += table("        ", kind, f"delay_{size}", arc.tables[kind])
                lines.append("      }")
            for arc in (arc for arc in cell.arcs if arc.pin == pin):
                lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
                if arc.kind == "combinational":
                    lines.append(f'        when : "{arc.when}";')
                for kind in ENERGY_TABLES:
                    lines += table("        ", kind, f"energy_{size}", arc.energy[kind])
                lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    lines += ["}", ""]
    return "\n".join(lines)


def write_library(library: Library, path: Path) -> None:
    write_atomic(Path(path), format_library(library))


# Reading

@dataclass
class Group:
    kind: str
    name: str
    attributes: dict[str, list[str]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def all(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def get(self, key: str, default: str | None = None) -> str | None:
        values = self.attributes.get(key)
        return values[0] if values else default

    def one(self, kind: str, name: str) -> "Group":
        found = [group for group in self.groups if group.kind == kind and group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name} has {len(found)} {kind} groups named {name!r}")
        return found[0]


_LEXEME = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.S)


def _tokens(text: str):
    position, line = 0, 1
    while position < len(text):
        match = _LEXEME.match(text, position)
        if not match:
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        word = match[0]
        if not (word.isspace() or word.startswith(("/*", "//")) or word == "\\\n"):
            yield word, line
        line += word.count("\n")
        position = match.end()


def parse_library(text: str) -> Group:
    """A Liberty text as nested groups; anything it cannot place raises, with the line."""
    tokens = list(_tokens(text))
    position = 0

    def take(expected: str | None = None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"the file ends inside a group (expected {expected or 'more'})")
        word, line = tokens[position]
        if expected is not None and word != expected:
            raise LibertyError(f"line {line}: expected {expected!r}, found {word!r}")
        position += 1
        return word, line

    def arguments():
        values, current = [], []
        while True:
            word, _ = take()
            if word == ")":
                break
            if word == ",":
                values.append(" ".join(current))
                current = []
            else:
                current.append(word.strip('"') if word.startswith('"') else word)
        if current or values:
            values.append(" ".join(current))
        return values

    def body(group: Group):
        while True:
            word, line = take()
            if word == "}":
                return
            if not re.fullmatch(r"[A-Za-z_]\w*", word):
                raise LibertyError(f"line {line}: unexpected {word!r}")
            following, _ = take()
            if following == ":":
                value, _ = take()
                value = value.strip('"') if value.startswith('"') else value
                take(";")
                group.attributes.setdefault(word, []).append(value)
            elif following == "(":
                values = arguments()
                after, after_line = take()
                if after == "{":
                    child = Group(word, values[0] if values else "")
                    body(child)
                    group.groups.append(child)
                elif after == ";":
                    group.attributes.setdefault(word, []).append(", ".join(values))
                else:
                    raise LibertyError(f"line {after_line}: expected '{{' or ';' after {word}(...), found {after!r}")
            else:
                raise LibertyError(f"line {line}: expected ':' or '(' after {word!r}, found {following!r}")

    word, _ = take()
    if word != "library":
        raise LibertyError(f"the file does not begin with a library group (found {word!r})")
    take("(")
    names = arguments()
    take("{")
    library = Group("library", names[0] if names else "")
    body(library)
    if position != len(tokens):
        raise LibertyError(f"line {tokens[position][1]}: text after the library group")
    return library


def read_library(path: Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    try:
        return parse_library(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def _floats(text: str, where: str) -> list[float]:
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a list of numbers") from None


@dataclass
class Table:
    slews: np.ndarray
    loads: np.ndarray
    values: np.ndarray

    def at(self, slew: float, load: float) -> float:
        """Bilinear interpolation inside the grid; a point outside it raises."""
        for name, value, index in (("slew", slew, self.slews), ("load", load, self.loads)):
            if not index[0] - 1e-12 <= value <= index[-1] + 1e-12:
                raise LibertyError(f"{name} {value} lies outside the index {index[0]} to {index[-1]}")
        row = np.array([np.interp(load, self.loads, line) for line in self.values])
        return float(np.interp(slew, self.slews, row))

    def nearest(self, slew: float, load: float) -> float:
        return float(self.values[np.abs(self.slews - slew).argmin(), np.abs(self.loads - load).argmin()])


def table(group: Group, library: Group) -> Table:
    """A two-index table, with the template's index where the group gives none."""
    where = f"{group.kind} ({group.name})"
    template = next((other for other in library.groups if other.kind.endswith("_template") and other.name == group.name), None)
    if template is None:
        raise LibertyError(f"{where}: no template {group.name}")
    variables = [template.get("variable_1"), template.get("variable_2")]
    if variables[0] not in ("input_net_transition", "input_transition_time") or variables[1] != "total_output_net_capacitance":
        raise LibertyError(f"{where}: template {group.name} is indexed by {variables}, not input slew by output load")
    slews = _floats(group.get("index_1") or template.get("index_1") or "", where)
    loads = _floats(group.get("index_2") or template.get("index_2") or "", where)
    rows = group.attributes.get("values")
    if not rows:
        raise LibertyError(f"{where}: no values")
    values = np.array(_floats(rows[0], where))
    if len(slews) < 2 or len(loads) < 2 or values.size != len(slews) * len(loads):
        raise LibertyError(f"{where}: {values.size} values for a {len(slews)} by {len(loads)} grid")
    return Table(np.array(slews), np.array(loads), values.reshape(len(slews), len(loads)))


def arc_tables(library: Group, cell: str, pin: str, related: str, kind: str) -> list[tuple[str, Table]]:
    """(when, table) of every timing group of the cell's output pin for one related pin and table kind."""
    found = []
    pin_group = library.one("cell", cell).one("pin", pin)
    for timing in pin_group.all("timing"):
        if timing.get("related_pin") != related:
            continue
        groups = timing.all(kind)
        if len(groups) != 1:
            raise LibertyError(f"{cell} {related}->{pin} when {timing.get('when', '1')}: {len(groups)} {kind} tables")
        found.append((timing.get("when", "1"), table(groups[0], library)))
    return found


# Our libraries read back

def _figure(group: Group, key: str, where: str) -> float:
    text = group.get(key)
    if text is None:
        raise LibertyError(f"{where}: no {key}")
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{where}: {key} {text!r} is not a number") from None


def _rows(group: Group, shape: tuple[int, int], where: str) -> list[list[float]]:
    rows = group.attributes.get("values")
    if not rows:
        raise LibertyError(f"{where}: no values")
    values = _floats(rows[0], where)
    if len(values) != shape[0] * shape[1]:
        raise LibertyError(f"{where}: {len(values)} values for a {shape[0]} by {shape[1]} grid")
    return [values[at:at + shape[1]] for at in range(0, len(values), shape[1])]


def _tables(group: Group, kinds: tuple[str, ...], shape: tuple[int, int], where: str) -> dict[str, list[list[float]]]:
    tables = {}
    for kind in kinds:
        found = group.all(kind)
        if len(found) != 1:
            raise LibertyError(f"{where}: {len(found)} {kind} tables")
        tables[kind] = _rows(found[0], shape, f"{where} {kind}")
    return tables


def _values(group: Group, where: str) -> list[float]:
    rows = group.attributes.get("values")
    if not rows:
        raise LibertyError(f"{where}: no values")
    return _floats(rows[0], where)


def _one(group: Group, kind: str, where: str) -> Group:
    found = group.all(kind)
    if len(found) != 1:
        raise LibertyError(f"{where}: {len(found)} {kind} groups")
    return found[0]


def _flop(group: Group, inputs: list[Group], square: int, widths: int, slews: int) -> Flop:
    where = f"cell {group.name}"
    ff = _one(group, "ff", where)
    clock, data = ff.get("clocked_on"), ff.get("next_state")
    pins = {pin.name: pin for pin in inputs}
    if clock not in pins or data not in pins:
        raise LibertyError(f"{where}: ff names pins {clock} and {data}, which are not both inputs")

    def constraint(kind: str) -> dict[str, list[list[float]]]:
        timing = [t for t in pins[data].all("timing") if t.get("timing_type") == kind]
        if len(timing) != 1:
            raise LibertyError(f"{where} pin {data}: {len(timing)} {kind} groups")
        return {edge: _rows(_one(timing[0], f"{edge}_constraint", where), (square, square), f"{where} {kind}")
                for edge in ("rise", "fall")}

    def energy(pin: str) -> dict[str, dict[str, list[float]]]:
        found = {}
        for power in pins[pin].all("internal_power"):
            label = f"{where} pin {pin} when {power.get('when')}"
            found[power.get("when")] = {edge: _values(_one(power, f"{edge}_power", label), label) for edge in ("rise", "fall")}
            if any(len(values) != slews for values in found[power.get("when")].values()):
                raise LibertyError(f"{label}: not {slews} values")
        return found

    width = [t for t in pins[clock].all("timing") if t.get("timing_type") == "min_pulse_width"]
    if len(width) != 1:
        raise LibertyError(f"{where} pin {clock}: {len(width)} min_pulse_width groups")
    pulses = {level: _values(_one(width[0], f"{edge}_constraint", where), where) for edge, level in (("rise", "high"), ("fall", "low"))}
    if any(len(values) != widths for values in pulses.values()):
        raise LibertyError(f"{where}: pulse widths are not {widths} values")
    return Flop(clock, data, constraint("setup_rising"), constraint("hold_rising"), pulses, energy(clock), energy(data))


def _cell(group: Group, shape: tuple[int, int], square: int, widths: int) -> Cell:
    where = f"cell {group.name}"
    leakage = [(power.get("when", "1"), _figure(power, "value", f"{where} leakage_power"))
               for power in group.all("leakage_power")]
    inputs, outputs, arcs = {}, {}, []
    for pin in group.all("pin"):
        direction = pin.get("direction")
        if direction == "input":
            inputs[pin.name] = _figure(pin, "capacitance", f"{where} pin {pin.name}")
            continue
        if direction != "output":
            raise LibertyError(f"{where} pin {pin.name}: direction {direction!r}")
        if pin.get("function") is None:
            raise LibertyError(f"{where} pin {pin.name}: no function")
        outputs[pin.name] = pin.get("function")
        timings, powers = pin.all("timing"), pin.all("internal_power")
        if len(timings) != len(powers):
            raise LibertyError(f"{where} pin {pin.name}: {len(timings)} timing and {len(powers)} internal_power groups")
        powers = {(power.get("related_pin"), power.get("when", "1")): power for power in powers}
        for timing in timings:
            related, when = timing.get("related_pin"), timing.get("when", "1")
            label = f"{where} {related}->{pin.name} when {when}"
            if (related, when) not in powers:
                raise LibertyError(f"{label}: no internal_power group")
            arcs.append(Arc(pin.name, related, when, timing.get("timing_sense"),
                            _tables(timing, TIMING_TABLES, shape, label),
                            _tables(powers[related, when], ENERGY_TABLES, shape, label),
                            timing.get("timing_type", "combinational")))
    flop = _flop(group, [pin for pin in group.all("pin") if pin.get("direction") == "input"], square, widths, shape[0]) \
        if group.all("ff") else None
    return Cell(group.name, _figure(group, "area", where), inputs, outputs, leakage, arcs, flop)


def to_library(group: Group) -> Library:
    """A library that our writer wrote, back as the dataclasses it was written from."""
    where = f"library {group.name}"
    conditions = _one(group, "operating_conditions", where)
    templates = {template.name: template for template in group.all("lu_table_template")}
    delay = [template for name, template in templates.items() if name.startswith("delay_")]
    if len(delay) != 1:
        raise LibertyError(f"{where} has {len(delay)} delay templates")
    slews = _floats(delay[0].get("index_1") or "", f"{where} index_1")
    loads = _floats(delay[0].get("index_2") or "", f"{where} index_2")
    constraint = [template for name, template in templates.items() if name.startswith("constraint_")]
    width = [template for name, template in templates.items() if name.startswith("width_")]
    constraint_slews = _floats(constraint[0].get("index_1") or "", where) if constraint else []
    width_slews = _floats(width[0].get("index_1") or "", where) if width else []
    shape = (len(slews), len(loads))
    return Library(group.name, conditions.name, _figure(conditions, "voltage", where),
                   _figure(conditions, "temperature", where), slews, loads,
                   [_cell(cell, shape, len(constraint_slews), len(width_slews)) for cell in group.all("cell")],
                   constraint_slews, width_slews)


def load_library(path: Path) -> Library:
    """Our Liberty file as dataclasses; one that the writer would not give back byte for byte raises."""
    path = Path(path)
    group = read_library(path)
    try:
        library = to_library(group)
        again = format_library(library)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None
    if again != path.read_text():
        raise LibertyError(f"{path} is not as naplait.liberty writes it, so its cells cannot be carried over unchanged")
    return library


def merge(rebuilt: Library, committed: Library | None, names: list[str], order: list[str]) -> Library:
    """The whole library in the given order, the named cells from rebuilt and every other one from committed."""
    unknown = sorted(set(names) - set(order))
    if unknown:
        raise LibertyError(f"{', '.join(unknown)} not in the library's cells {', '.join(order)}")
    found = {cell.name: cell for cell in rebuilt.cells}
    missing = [name for name in names if name not in found]
    if missing:
        raise LibertyError(f"{rebuilt.name} does not hold the recharacterised {', '.join(missing)}")
    kept = [name for name in order if name not in names]
    if kept:
        if committed is None:
            raise LibertyError(f"no committed library to take {', '.join(kept)} from")
        for key in ("name", "corner", "vdd", "temp", "slews", "loads", "constraint_slews", "width_slews"):
            if getattr(committed, key) != getattr(rebuilt, key):
                raise LibertyError(f"the committed {committed.name} has {key} {getattr(committed, key)!r} and the "
                                   f"rebuilt one {getattr(rebuilt, key)!r}, so their cells cannot share a library")
        committed_cells = {cell.name: cell for cell in committed.cells}
        missing = [name for name in kept if name not in committed_cells]
        if missing:
            raise LibertyError(f"the committed {committed.name} has no {', '.join(missing)}; rebuild it as well")
        found |= {name: committed_cells[name] for name in kept}
    return Library(rebuilt.name, rebuilt.corner, rebuilt.vdd, rebuilt.temp, rebuilt.slews, rebuilt.loads,
                   [found[name] for name in order], rebuilt.constraint_slews, rebuilt.width_slews)


def constraint_tables(library: Group, cell: str, pin: str, kind: str) -> dict[str, Table]:
    """{"rise": table, "fall": table} of a constraint timing group (setup_rising, hold_rising, min_pulse_width);
    a table's slews are the constrained pin's and its loads the related pin's (one column for a pulse width)."""
    groups = [timing for timing in library.one("cell", cell).one("pin", pin).all("timing")
              if timing.get("timing_type") == kind]
    if len(groups) != 1:
        raise LibertyError(f"{cell} pin {pin}: {len(groups)} {kind} groups")
    found = {}
    for edge in ("rise", "fall"):
        entries = groups[0].all(f"{edge}_constraint")
        if len(entries) != 1:
            raise LibertyError(f"{cell} pin {pin} {kind}: {len(entries)} {edge}_constraint tables")
        entry = entries[0]
        where = f"{cell} pin {pin} {kind} {edge}_constraint"
        template = next((other for other in library.groups if other.kind == "lu_table_template" and other.name == entry.name), None)
        if template is None:
            raise LibertyError(f"{where}: no template {entry.name}")
        first = _floats(entry.get("index_1") or template.get("index_1") or "", where)
        second = _floats(entry.get("index_2") or template.get("index_2") or "", where) if template.get("variable_2") else [0.0]
        values = np.array(_floats((entry.attributes.get("values") or [""])[0], where))
        if values.size != len(first) * len(second) or not values.size:
            raise LibertyError(f"{where}: {values.size} values for a {len(first)} by {len(second)} grid")
        found[edge] = Table(np.array(first), np.array(second), values.reshape(len(first), len(second)))
    return found
