"""npl_dff_c2mos_1 draws within its site budget, and its seed, every 10 % width move and both width bounds pass the kit's DRC."""

import pytest
from layout_drc import drc_variants, shared_tests

from naplait import cells, geometry, layout, lef, template
from naplait.circuit import Size, limits

NAME = "npl_dff_c2mos_1"
MOST_SITES = 16
PITCH = 12_000          # nm between layouts in the DRC run, well over the cell's width

# moves that the plan cannot take
MISSES: dict[tuple[str, float], str] = {}


def moves() -> list[tuple[str, float]]:
    return cells.width_moves(NAME)


def bounds() -> dict[str, dict[str, Size]]:
    """Every group at the width floor, and every group at its row's device region."""
    rows = template.load()
    seed = cells.sizing(NAME)
    top = {group: rows.p_max_w if group.endswith("_p") else rows.n_max_w for group in seed}
    return {"floor": {group: Size(w=limits()[1]) for group in seed},
            "top": {group: Size(w=width) for group, width in top.items()}}


def draw(sizes) -> geometry.Canvas:
    return layout.draw(cells.circuit(NAME), sizes, cells.plan(NAME, sizes))


@pytest.fixture(scope="module")
def drc(tmp_path_factory) -> dict:
    """Each variant's DRC marker categories, or the reason it does not draw; one run of the kit's deck."""
    seed = cells.sizing(NAME)
    variants = {"seed": seed, **bounds()}
    variants.update({(group, width): dict(seed, **{group: Size(w=width)}) for group, width in moves()})
    return drc_variants(NAME, variants, draw, tmp_path_factory.mktemp("c2mos_moves"), PITCH)


@pytest.mark.parametrize("bound", ["floor", "top"])
def test_every_group_at_a_width_bound_draws_and_passes_drc(drc, bound):
    result = drc[bound]
    assert isinstance(result, list), f"does not draw: {result}"
    assert result == [], f"DRC flags {sorted(set(result))}"


def test_a_width_past_the_device_region_is_refused():
    rows = template.load()
    wide = dict(cells.sizing(NAME), mc_p=Size(w=round(rows.p_max_w + 0.005, 3)))
    with pytest.raises(layout.PlanError, match="over the"):
        draw(wide)


@pytest.mark.parametrize("pin", ["D", "CLK", "Q"])
def test_every_pin_has_two_access_points_at_both_bounds(pin):
    for sizes in [cells.sizing(NAME), *bounds().values()]:
        assert len(layout.access(draw(sizes), pin)) >= 2


@pytest.mark.parametrize("gap", [2, 4])
def test_a_gap_one_grid_step_short_of_its_contacts_is_refused(gap):
    # gaps 2 and 4 are as narrow as their gate contacts allow, past what the engine itself needs
    seed = cells.sizing(NAME)
    plan = cells.plan(NAME, seed)
    g = layout.Geometry(cells.circuit(NAME), seed, plan, template.load())
    drawn = g.left[gap] - g.right(gap - 1)
    plan.gap_min[gap] = (drawn - 5) / 1000
    with pytest.raises(layout.PlanError, match="fall short of their contacts"):
        layout.draw(cells.circuit(NAME), seed, plan)


def test_q_off_the_routing_tracks_is_refused():
    seed = cells.sizing(NAME)
    plan = cells.plan(NAME, seed)
    plan.gap_min[6] += 0.005
    with pytest.raises(layout.PlanError, match="off the routing tracks"):
        layout.draw(cells.circuit(NAME), seed, plan)


def test_metal2_is_declared_as_obstruction():
    circuit = cells.circuit(NAME)
    text = lef.write(draw(cells.sizing(NAME)), circuit)
    assert "LAYER Metal2 ;" in text.split("  OBS", 1)[1]


globals().update(shared_tests(NAME, draw, MISSES, MOST_SITES, bounds=list(bounds().values())))
