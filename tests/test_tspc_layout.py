"""npl_dff_tspc_1 draws within its site budget, and its seed, every 10 % width move and the floor pass the kit's DRC."""

import pytest
from layout_drc import drc_variants, shared_tests

from naplait import cells, geometry, layout, lef, template
from naplait.circuit import Size, limits

NAME = "npl_dff_tspc_1"
MOST_SITES = 13
PITCH = 8_000           # nm between layouts in the DRC run, well over the cell's width

# moves that the plan cannot take
MISSES: dict[tuple[str, float], str] = {}


def moves() -> list[tuple[str, float]]:
    return cells.width_moves(NAME)


def draw(sizes) -> geometry.Canvas:
    return layout.draw(cells.circuit(NAME), sizes, cells.plan(NAME))


def seed_with(**widths) -> dict[str, Size]:
    return dict(cells.sizing(NAME), **{group: Size(w=width) for group, width in widths.items()})


def floor() -> dict[str, Size]:
    return {group: Size(w=limits()[1]) for group in cells.groups(NAME)}


def maximum() -> dict[str, Size]:
    rows = template.load()
    pmos = {device.group for device in cells.circuit(NAME).devices if device.is_pmos}
    return {group: Size(w=rows.p_max_w if group in pmos else rows.n_max_w) for group in cells.groups(NAME)}


@pytest.fixture(scope="module")
def drc(tmp_path_factory) -> dict:
    """Each variant's DRC marker categories, or the reason it does not draw; one run of the kit's deck."""
    seed = cells.sizing(NAME)
    variants = {"seed": seed, "floor": floor()}
    variants.update({(group, width): dict(seed, **{group: Size(w=width)}) for group, width in moves()})
    return drc_variants(NAME, variants, draw, tmp_path_factory.mktemp("tspc_moves"), PITCH)


def test_every_group_at_the_floor_draws_and_passes_drc(drc):
    assert drc["floor"] == []


@pytest.mark.xfail(strict=True, raises=layout.PlanError,
                   reason="the split columns stack MN3's gate contact, the CLK jog and y's gate contact between "
                          "MN3 and MP5a, which needs 1.23 um there, and at every group's maximum the rows leave 0.62 um")
def test_every_group_at_its_maximum_draws():
    draw(maximum())


@pytest.mark.parametrize("sizes", [cells.sizing(NAME), floor()], ids=["seed", "floor"])
def test_every_pin_has_two_access_points(sizes):
    canvas = draw(sizes)
    for pin in ("D", "CLK", "Q"):
        assert len(layout.access(canvas, pin)) >= 2, pin


def test_wiring_stays_on_metal1():
    canvas = draw(cells.sizing(NAME))
    assert canvas.on(template.METAL2) == [] and canvas.on(template.VIA1) == []
    text = lef.write(canvas, cells.circuit(NAME))
    assert "Metal2" not in text


# Both checks of the plan, at the widest size that still draws and one grid step past it. The CLK jog rises with
# MN3's gate contact, or with MN5 where MN5 is the taller.

def test_mp3_clears_the_clk_jog_to_1_11_with_mn3_at_its_maximum():
    draw(seed_with(eval_n=0.96, pre_p=1.11))
    with pytest.raises(layout.PlanError, match="MP3 reaches down to the CLK jog"):
        draw(seed_with(eval_n=0.96, pre_p=1.115))


def test_mp5a_clears_y_contact_to_0_79_over_mn3_at_0_80():
    draw(seed_with(eval_n=0.80, out_p=0.79))
    with pytest.raises(layout.PlanError, match="MP5a reaches down to y's gate contact"):
        draw(seed_with(eval_n=0.80, out_p=0.795))


def test_mp5a_clears_y_contact_to_1_11_over_mn5_at_its_maximum():
    draw(seed_with(eval_n=0.30, out_clk_n=0.96, out_p=1.11))
    with pytest.raises(layout.PlanError, match="MP5a reaches down to y's gate contact"):
        draw(seed_with(eval_n=0.30, out_clk_n=0.96, out_p=1.115))


globals().update(shared_tests(NAME, draw, MISSES, MOST_SITES))
