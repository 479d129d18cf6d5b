"""Registry of the library's cells."""

from importlib import import_module

from naplait.circuit import SIZING_DIR, Circuit, Size, read_sizing

MODULES = {
    "npl_xor2_1": "naplait.cells.xor2",
    "npl_mux2_1": "naplait.cells.mux2",
    "npl_dff_tg_1": "naplait.cells.dff_tg",
}

CELLS = list(MODULES)


class UnknownCell(KeyError):
    pass


def module(name: str):
    if name not in MODULES:
        raise UnknownCell(f"unknown cell {name}; the library has {', '.join(CELLS)}")
    return import_module(MODULES[name])


def circuit(name: str) -> Circuit:
    return module(name).circuit()


def sizing(name: str, directory=SIZING_DIR) -> dict[str, Size]:
    return read_sizing(directory / f"{name}.toml", circuit(name))


def width_moves(name: str, factors=(0.9, 1.1)) -> list[tuple[str, float]]:
    """(group, width) of each move of a group's width by a factor, on the grid, within the floor and the row."""
    from naplait import template
    from naplait.circuit import limits
    region = template.load()
    grid, floor, _ = limits()
    found = []
    cell = circuit(name)
    for group, size in sizing(name).items():
        pmos = next(device for device in cell.devices if device.group == group).is_pmos
        cap = region.p_max_w if pmos else region.n_max_w
        for factor in factors:
            width = round(round(size.w * factor / grid) * grid, 3)
            if floor <= width <= cap:
                found.append((group, width))
    return found
