"""Rectangles on kit layers, kept with their nets, and written as GDS with gdstk."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from naplait import template as tp

NM = 1000


def nm(value_um: float) -> int:
    """Microns to integer nanometres; every coordinate lives on the 5 nm grid."""
    value = round(value_um * NM)
    if value % 5:
        raise ValueError(f"{value_um} um is off the 5 nm grid")
    return value


def snap(value_um: float) -> int:
    return int(round(value_um * NM / 5.0)) * 5


def up(value: int, step: int) -> int:
    """value rounded up to a whole number of steps"""
    return -(-value // step) * step


@dataclass(frozen=True)
class Rect:
    layer: tuple[int, int]
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % 5:
                raise ValueError(f"rectangle {self} is off the 5 nm grid")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    def contains(self, x0: int, y0: int, x1: int, y1: int) -> bool:
        return self.x0 <= x0 and self.y0 <= y0 and x1 <= self.x1 and y1 <= self.y1


@dataclass(frozen=True)
class Label:
    text: str
    x: int
    y: int


@dataclass
class Canvas:
    name: str
    width: int
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None) -> Rect:
        rect = Rect(layer, int(x0), int(y0), int(x1), int(y1), net)
        self.rects.append(rect)
        return rect

    def on(self, layer) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer]

    def net_shapes(self, net: str, layer=tp.METAL1) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer and r.net == net]

    def to_cell(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        for rect in self.rects:
            cell.add(gdstk.rectangle((rect.x0 / NM, rect.y0 / NM), (rect.x1 / NM, rect.y1 / NM),
                                     layer=rect.layer[0], datatype=rect.layer[1]))
        for label in self.labels:
            cell.add(gdstk.Label(label.text, (label.x / NM, label.y / NM),
                                 layer=tp.METAL1_TEXT[0], texttype=tp.METAL1_TEXT[1]))
        return cell


def write_gds(canvas: Canvas, path: Path) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = canvas.to_cell()
    merged = gdstk.Cell(canvas.name)
    for (layer, datatype) in sorted({(p.layer, p.datatype) for p in cell.polygons}):
        shapes = [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]
        if (layer, datatype) in (tp.CONT, tp.VIA1):
            merged.add(*shapes)
        else:
            merged.add(*gdstk.boolean(shapes, [], "or", layer=layer, datatype=datatype))
    merged.add(*cell.labels)
    library.add(merged)
    temporary = path.with_name(f".{path.name}.tmp")
    library.write_gds(str(temporary))
    temporary.replace(path)
