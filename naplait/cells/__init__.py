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
