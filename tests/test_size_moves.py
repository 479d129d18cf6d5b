"""Every width move of 10 % that the floor and the device region allow must draw without a new plan."""

import pytest

from naplait import cells, layout
from naplait.circuit import Size

# moves that the present plans cannot take (listed misses of the design review, row 17)
MISSES = {
    ("npl_xor2_1", "nor_n", 0.675): "the NOR2's VSS contact is held under the A strap's track",
    ("npl_mux2_1", "sel_n", 0.675): "the inverter's VSS contact is held low for the S pin's landing",
    ("npl_mux2_1", "nand1_p", 0.76): "the raised sb contact leaves the NAND2 PMOS too little room under the S strap",
    ("npl_mux2_1", "out_p", 1.1): "the output PMOS would reach the S strap",
    ("npl_dff_tg_1", "tm_p", 1.22): "the master transmission gate's PMOS would come within Gat.d of the poly jog under it",
    ("npl_dff_tg_1", "ts_p", 1.22): "the slave transmission gate's PMOS would come within Cnt.e of its own cb contact",
}


def moves():
    found = []
    for name in cells.CELLS:
        for group, width in cells.width_moves(name):
            miss = MISSES.get((name, group, width))
            marks = [pytest.mark.xfail(strict=True, reason=miss)] if miss else []
            found.append(pytest.param(name, group, width, marks=marks, id=f"{name}-{group}-{width}"))
    return found


@pytest.mark.parametrize("name, group, width", moves())
def test_width_move_draws(name, group, width):
    sizes = dict(cells.sizing(name), **{group: Size(w=width)})
    canvas = layout.draw(cells.circuit(name), sizes, cells.module(name).plan())
    assert canvas.width == layout.draw(cells.circuit(name), cells.sizing(name), cells.module(name).plan()).width
