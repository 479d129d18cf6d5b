"""Writes each cell's GDS, LEF and schematic under build/, and copies the views to their committed folders."""

from __future__ import annotations

import filecmp
import shutil
from pathlib import Path

from naplait import cells, geometry, layout, lef, views
from naplait.circuit import ROOT

VIEWS = {"lef": ".lef", "spice": ".spice"}


def generate(name: str, build: Path = ROOT / "build", sizing_dir: Path | None = None) -> layout.Canvas:
    circuit = cells.circuit(name)
    sizes = cells.sizing(name) if sizing_dir is None else cells.sizing(name, sizing_dir)
    canvas = layout.draw(circuit, sizes, cells.module(name).plan())
    geometry.write_gds(canvas, build / "gds" / f"{name}.gds")
    views.write_atomic(build / "lef" / f"{name}.lef", lef.write(canvas, circuit))
    views.write_atomic(build / "spice" / f"{name}.spice", views.schematic(circuit, sizes))
    return canvas


def area_um2(canvas: layout.Canvas) -> float:
    return round(canvas.width / 1000 * 3.78, 4)


def publish(names: list[str], folders: dict[str, str], build: Path = ROOT / "build", root: Path = ROOT) -> list[Path]:
    """Copies built views over the committed ones; returns the files that changed."""
    changed = []
    for folder, suffix in folders.items():
        for name in names:
            source = build / folder / f"{name}{suffix}"
            target = root / folder / f"{name}{suffix}"
            if not source.is_file():
                raise FileNotFoundError(f"no built view {source}")
            if target.is_file() and filecmp.cmp(source, target, shallow=False):
                continue
            target.parent.mkdir(parents=True, exist_ok=True)
            temporary = target.with_name(f".{target.name}.tmp")
            shutil.copyfile(source, temporary)
            temporary.replace(target)
            changed.append(target)
    return changed
