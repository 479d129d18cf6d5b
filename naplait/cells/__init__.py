"""Registry of the library's cells."""

import inspect
from importlib import import_module

from naplait.circuit import SIZING_DIR, Circuit, Size, read_sizing

MODULES = {
    "npl_xor2_1": "naplait.cells.xor2",
    "npl_mux2_1": "naplait.cells.mux2",
    "npl_dff_tg_1": "naplait.cells.dff_tg",
    "npl_dff_c2mos_1": "naplait.cells.c2mos",
    "npl_dff_tspc_1": "naplait.cells.tspc",
}

CELLS = list(MODULES)


class UnknownCell(KeyError):
    pass


def module(name: str):
    if name not in MODULES:
        raise UnknownCell(f"unknown cell {name}; the library has {', '.join(CELLS)}")
    return import_module(MODULES[name])


def _takes_sizes(function) -> bool:
    return "sizes" in inspect.signature(function).parameters


def circuit(name: str, sizes: dict[str, Size] | None = None) -> Circuit:
    """The cell's devices for sizes (the committed sizing by default), fingers expanded where the cell draws them."""
    cell = module(name)
    return cell.circuit(sizes) if _takes_sizes(cell.circuit) else cell.circuit()


def plan(name: str, sizes: dict[str, Size] | None = None):
    cell = module(name)
    return cell.plan(sizes) if _takes_sizes(cell.plan) else cell.plan()


def finger_sets(name: str) -> list[tuple[str, ...]]:
    """Groups whose finger count moves as one."""
    return [tuple(members) for members in getattr(module(name), "FINGER_SETS", [])]


def _outline(name: str) -> Circuit:
    # every finger count has the same groups, so one finger each serves to check a sizing file
    cell = module(name)
    return cell.circuit({}) if _takes_sizes(cell.circuit) else cell.circuit()


def groups(name: str) -> list[str]:
    return _outline(name).groups()


def sizing(name: str, directory=SIZING_DIR) -> dict[str, Size]:
    return read_sizing(directory / f"{name}.toml", _outline(name), finger_sets(name))


def width_moves(name: str, factors=(0.9, 1.1), sizes: dict[str, Size] | None = None) -> list[tuple[str, float]]:
    """(group, width) of each of the sizing loop's width moves by these factors."""
    from naplait import shrink
    sizes = sizing(name) if sizes is None else sizes
    return [(candidate.group, candidate.sizes[candidate.group].w)
            for factor in factors for candidate in shrink.width_candidates(name, sizes, factor)]
