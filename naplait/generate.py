"""Writes each cell's GDS, LEF and schematic under build/, and copies the views to their committed folders."""

from __future__ import annotations

import filecmp
import shutil
from pathlib import Path

from naplait import cells, geometry, layout, lef, template, views
from naplait.circuit import ROOT, Size, SizingError, check_size, finger_count


def generate(name: str, build: Path = ROOT / "build", sizes: dict[str, Size] | None = None) -> layout.Canvas:
    """GDS, LEF and schematic of the cell at sizes (the committed sizing by default), under build."""
    origin = None if sizes is None else "the sizes given to naplait.generate"
    sizes = _sizes(name, sizes)
    circuit = cells.circuit(name, sizes)
    canvas = layout.draw(circuit, sizes, cells.plan(name, sizes))
    geometry.write_gds(canvas, build / "gds" / f"{name}.gds")
    views.write_atomic(build / "lef" / f"{name}.lef", lef.write(canvas, circuit))
    views.write_atomic(build / "spice" / f"{name}.spice", views.schematic(circuit, sizes, origin))
    return canvas


def area_um2(width_nm: int) -> float:
    return round(width_nm / 1000 * template.SITE_H, 4)


def width_nm(name: str, sizes: dict[str, Size] | None = None) -> int:
    """The cell's width from its plan and sizes, without drawing it."""
    sizes = _sizes(name, sizes)
    return layout.Geometry(cells.circuit(name, sizes), sizes, cells.plan(name, sizes), template.load()).width


def _sizes(name: str, sizes: dict[str, Size] | None) -> dict[str, Size]:
    if sizes is None:
        return cells.sizing(name)
    groups = cells.groups(name)
    problems = []
    if set(groups) - set(sizes):
        problems.append(f"no size for {', '.join(sorted(set(groups) - set(sizes)))}")
    if set(sizes) - set(groups):
        problems.append(f"unknown groups {', '.join(sorted(set(sizes) - set(groups)))}")
    if problems:
        raise SizingError(f"{name}: {' and '.join(problems)}")
    for group, size in sizes.items():
        check_size(group, size)
    for members in cells.finger_sets(name):
        finger_count(members, sizes)
    return sizes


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
