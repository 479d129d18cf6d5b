"""Every width move of 10 % that the floor and the device region allow must draw without a new plan."""

from dataclasses import replace

import pytest

from naplait import cells, layout

# moves of the committed sizing that the present plans cannot take (listed misses, design review row 17);
# the loop rejects each with the same reason
MISSES = {
    ("npl_xor2_1", "aoi_n_out", 0.34): "the stacks' contacts stay under 1.32 um, below the gate-contact track, while the "
                                       "finger hangs from the row's top, so 0.34 um leaves 150 nm for the X contact",
    ("npl_xor2_1", "aoi_n_in", 0.345): "the stacks' contacts stay under 1.32 um, below the gate-contact track, while the "
                                       "finger hangs from the row's top, so 0.345 um leaves 155 nm for the VSS contact",
    ("npl_dff_tg_1", "tm_p", 1.22): "the master transmission gate's PMOS would come within Gat.d of the poly jog under it; "
                                    "a plan that takes it needs an 18th site",
    ("npl_dff_tg_1", "ts_p", 1.22): "the slave transmission gate's PMOS would come within Cnt.e of its own cb contact; "
                                    "a plan that takes it needs an 18th site",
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
    seed = cells.sizing(name)
    sizes = dict(seed, **{group: replace(seed[group], w=width)})
    canvas = layout.draw(cells.circuit(name, sizes), sizes, cells.plan(name, sizes))
    assert canvas.width == layout.draw(cells.circuit(name, seed), seed, cells.plan(name, seed)).width
