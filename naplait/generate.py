"""Writes each cell's GDS, LEF and schematic under build/, and copies the views to their committed folders."""

from __future__ import annotations

import filecmp
import shutil
from pathlib import Path

from naplait import cells, geometry, layout, lef, template, views
from naplait.circuit import ROOT


def generate(name: str, build: Path = ROOT / "build") -> layout.Canvas:
    circuit = cells.circuit(name)
    sizes = cells.sizing(name)
    canvas = layout.draw(circuit, sizes, cells.module(name).plan())
    geometry.write_gds(canvas, build / "gds" / f"{name}.gds")
    views.write_atomic(build / "lef" / f"{name}.lef", lef.write(canvas, circuit))
    views.write_atomic(build / "spice" / f"{name}.spice", views.schematic(circuit, sizes))
    return canvas


def area_um2(width_nm: int) -> float:
    return round(width_nm / 1000 * template.SITE_H, 4)


def width_nm(name: str) -> int:
    """The cell's width from its plan and sizes, without drawing it."""
    plan = cells.module(name).plan()
    return layout.Geometry(cells.circuit(name), cells.sizing(name), plan, template.load()).width


def publish(views: dict[str, tuple[list[str], str]], build: Path = ROOT / "build", root: Path = ROOT) -> list[Path]:
    """Copies built views ({folder: (names, suffix)}) over the committed ones; returns the files that changed."""
    pairs = [(build / folder / f"{name}{suffix}", root / folder / f"{name}{suffix}")
             for folder, (names, suffix) in views.items() for name in names]
    missing = [str(source) for source, _ in pairs if not source.is_file()]
    if missing:
        raise FileNotFoundError(f"no built view {', '.join(missing)}")

    changed = []
    for source, target in pairs:
        if target.is_file() and filecmp.cmp(source, target, shallow=False):
            continue
        target.parent.mkdir(parents=True, exist_ok=True)
        temporary = target.with_name(f".{target.name}.tmp")
        shutil.copyfile(source, temporary)
        temporary.replace(target)
        changed.append(target)
    return changed
