"""Transistor-level description of a cell, independent of its layout."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

ROOT = Path(__file__).resolve().parent.parent
SIZING_DIR = ROOT / "sizing"


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    group: str

    @property
    def body(self) -> str:
        return "VDD" if self.model == PMOS else "VSS"

    @property
    def is_pmos(self) -> bool:
        return self.model == PMOS


@dataclass(frozen=True)
class Size:
    w: float          # width of one finger, um
    l: float = 0.13   # gate length, um
    fingers: int = 1

    @property
    def total_w(self) -> float:
        return round(self.w * self.fingers, 4)


@dataclass
class Circuit:
    name: str
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str]      # Liberty syntax, one entry per output
    devices: list[Device]
    clocked_on: str | None = None   # a flip-flop's clock pin; its outputs' function is then IQ
    next_state: str | None = None
    fingers: dict[str, int] = field(default_factory=dict)   # groups whose fingers are devices, with their counts
    dynamic: bool = False           # holds its bit on nodes that nothing drives in some clock phase

    @property
    def ports(self) -> list[str]:
        return [*self.inputs, *self.outputs, "VDD", "VSS"]

    def groups(self) -> list[str]:
        seen: list[str] = []
        for device in self.devices:
            if device.group not in seen:
                seen.append(device.group)
        return seen


def suffixes(count: int) -> list[str]:
    """Name endings of a device's fingers, none for one finger and a, b, c and on for more."""
    if count < 1:
        raise SizingError(f"{count} fingers")
    return [""] if count == 1 else [chr(ord("a") + number) for number in range(count)]


def finger_count(members, sizes) -> int:
    """The one finger count of a finger set. A group that sizes leaves out has one finger."""
    counts = {group: sizes[group].fingers if group in sizes else 1 for group in members}
    if len(set(counts.values())) != 1:
        given = ", ".join(f"{group} {count}" for group, count in counts.items())
        raise SizingError(f"the finger set {', '.join(members)} moves as one, but its counts differ ({given})")
    return counts[members[0]]


def limits() -> tuple[float, float, float]:
    """Grid, width floor (Cnt.a plus twice Cnt.c, a contacted device) and least length (Gat.a), in um."""
    from naplait import rules
    table = rules.load()
    return table.grid, round(table["Cnt.a"] + 2 * table["Cnt.c"], 4), table["Gat.a"]


def on_grid(value: float, grid: float) -> bool:
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def check_size(group: str, size: Size) -> None:
    grid, floor, length = limits()
    if size.w < floor - 1e-9:
        raise SizingError(f"group {group}: width {size.w} um is under the {floor:g} um floor "
                          "for a contacted device (Cnt.a plus twice Cnt.c)")
    for label, value in (("width", size.w), ("length", size.l)):
        if not on_grid(value, grid):
            raise SizingError(f"group {group}: {label} {value} um is off the {grid:g} um grid")
    if size.l < length - 1e-9:
        raise SizingError(f"group {group}: length {size.l} um is under Gat.a ({length:g} um)")
    if size.fingers < 1:
        raise SizingError(f"group {group}: {size.fingers} fingers")


def read_sizing(path: Path, circuit: Circuit, finger_sets=()) -> dict[str, Size]:
    if not path.is_file():
        raise SizingError(f"no sizing file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from error
    groups = data.get("group", {})
    sizes: dict[str, Size] = {}
    for group in circuit.groups():
        if group not in groups:
            raise SizingError(f"{path}: group {group} of {circuit.name} has no size")
        entry = groups[group]
        try:
            size = Size(w=float(entry["w"]), l=float(entry.get("l", limits()[2])), fingers=int(entry.get("fingers", 1)))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: group {group} has no usable size ({error!r})") from error
        check_size(group, size)
        sizes[group] = size
    unknown = sorted(set(groups) - set(circuit.groups()))
    if unknown:
        raise SizingError(f"{path}: unknown groups {', '.join(unknown)}")
    for members in finger_sets:
        try:
            finger_count(members, sizes)
        except SizingError as error:
            raise SizingError(f"{path}: {error}") from error
    return sizes
