"""npl_dff_tg_1 draws within its site budget, and every 10 % width move of its seed passes the kit's DRC."""

import pytest
from layout_drc import drc_variants, shared_tests

from naplait import cells, geometry, layout, template
from naplait.circuit import Size

NAME = "npl_dff_tg_1"
MOST_SITES = 21
PITCH = 12_000          # nm between layouts in the DRC run, well over the cell's width

# moves that the plan cannot take
MISSES = {
    ("tm_p", 1.22): "the master transmission gate's PMOS would come within Gat.d of the poly jog under it",
    ("ts_p", 1.22): "the slave transmission gate's PMOS would come within Cnt.e of its own cb contact",
}


def moves() -> list[tuple[str, float]]:
    return cells.width_moves(NAME)


def draw(sizes) -> geometry.Canvas:
    return layout.draw(cells.circuit(NAME), sizes, cells.module(NAME).plan())


@pytest.fixture(scope="module")
def drc(tmp_path_factory) -> dict:
    """Each variant's DRC marker categories, or the reason it does not draw; one run of the kit's deck."""
    seed = cells.sizing(NAME)
    variants = {"seed": seed}
    variants.update({(group, width): dict(seed, **{group: Size(w=width)}) for group, width in moves()})
    return drc_variants(NAME, variants, draw, tmp_path_factory.mktemp("dff_moves"), PITCH)


def test_metal2_is_declared_as_obstruction():
    from naplait import lef
    circuit = cells.circuit(NAME)
    text = lef.write(draw(cells.sizing(NAME)), circuit)
    assert "LAYER Metal2 ;" in text.split("  OBS", 1)[1]


globals().update(shared_tests(NAME, draw, MISSES, MOST_SITES))
