"""Transistor-level description of a cell, independent of its layout."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

GRID_UM = 0.005
WIDTH_FLOOR_UM = 0.30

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
    internal: list[str] = field(default_factory=list)

    @property
    def ports(self) -> list[str]:
        return [*self.inputs, *self.outputs, "VDD", "VSS"]

    def groups(self) -> list[str]:
        seen: list[str] = []
        for device in self.devices:
            if device.group not in seen:
                seen.append(device.group)
        return seen

    def nets(self) -> list[str]:
        names: list[str] = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source):
                if net not in names:
                    names.append(net)
        return names


def on_grid(value: float) -> bool:
    steps = value / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def check_size(group: str, size: Size) -> None:
    if size.w < WIDTH_FLOOR_UM - 1e-9:
        raise SizingError(f"group {group}: width {size.w} um is under the {WIDTH_FLOOR_UM} um floor "
                          "for a contacted device (Cnt.a plus twice Cnt.c)")
    for label, value in (("width", size.w), ("length", size.l)):
        if not on_grid(value):
            raise SizingError(f"group {group}: {label} {value} um is off the {GRID_UM} um grid")
    if size.l < 0.13 - 1e-9:
        raise SizingError(f"group {group}: length {size.l} um is under Gat.a (0.13 um)")
    if size.fingers < 1:
        raise SizingError(f"group {group}: {size.fingers} fingers")


def read_sizing(path: Path, circuit: Circuit) -> dict[str, Size]:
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
        size = Size(w=float(entry["w"]), l=float(entry.get("l", 0.13)), fingers=int(entry.get("fingers", 1)))
        check_size(group, size)
        sizes[group] = size
    unknown = sorted(set(groups) - set(circuit.groups()))
    if unknown:
        raise SizingError(f"{path}: unknown groups {', '.join(unknown)}")
    return sizes


def format_sizing(circuit: Circuit, sizes: dict[str, Size], header: str) -> str:
    lines = [f"# {header}", f'cell = "{circuit.name}"', ""]
    for group in circuit.groups():
        size = sizes[group]
        lines.append(f"[group.{group}]")
        lines.append(f"w = {size.w:.3f}")
        lines.append(f"l = {size.l:.3f}")
        lines.append(f"fingers = {size.fingers}")
        lines.append("")
    return "\n".join(lines)
