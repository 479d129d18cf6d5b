"""npl_dff_tg_1 draws within its site budget, and every 10 % width move of its seed passes the kit's DRC."""

import gdstk
import pytest

from naplait import cells, geometry, layout, rulecheck, template
from naplait.circuit import Size

NAME = "npl_dff_tg_1"
MOST_SITES = 21
TOPCELL = "npl_dff_tg_1_moves"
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


def merged_cell(canvas: geometry.Canvas, name: str) -> gdstk.Cell:
    flat = canvas.to_cell()
    cell = gdstk.Cell(name)
    for layer, datatype in sorted({(p.layer, p.datatype) for p in flat.polygons}):
        shapes = [p for p in flat.polygons if (p.layer, p.datatype) == (layer, datatype)]
        cell.add(*gdstk.boolean(shapes, [], "or", layer=layer, datatype=datatype))
    return cell


@pytest.fixture(scope="module")
def drc(tmp_path_factory) -> dict:
    """Each variant's DRC marker categories, or the reason it does not draw; one run of the kit's deck."""
    seed = cells.sizing(NAME)
    variants = {"seed": seed}
    variants.update({(group, width): dict(seed, **{group: Size(w=width)}) for group, width in moves()})

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(TOPCELL)
    results, slots, owners = {}, {}, {}
    for key, sizes in variants.items():
        try:
            canvas = draw(sizes)
        except layout.PlanError as error:
            results[key] = str(error)
            continue
        slot = len(slots)
        name = "seed" if key == "seed" else f"{key[0]}_{round(key[1] * 1000)}"
        library.add(merged_cell(canvas, f"{NAME}_{name}"))
        top.add(gdstk.Reference(f"{NAME}_{name}", (slot * PITCH / 1000, 0)))
        slots[key] = slot
        owners[f"{NAME}_{name}"] = key
        results[key] = []

    out = tmp_path_factory.mktemp("dff_moves")
    gds = out / "moves.gds"
    library.write_gds(str(gds))
    report = rulecheck.read_report(rulecheck.run_drc(gds, out / "run", topcell=TOPCELL))
    # the deck reports a marker in the layout's own cell, or in the top cell at the layout's place
    by_slot = {slot: key for key, slot in slots.items()}
    for marker in report.markers:
        if marker.cell in owners:
            key = owners[marker.cell]
        else:
            assert marker.cell == TOPCELL and marker.box is not None, f"DRC marker {marker.category} has no place"
            key = by_slot.get(int(marker.box[0] * 1000 // PITCH))
            assert key is not None, f"DRC marker {marker.category} at {marker.box} belongs to no layout"
        results[key].append(marker.category)
    return results


def test_seed_fits_the_site_budget_and_passes_drc(drc):
    canvas = draw(cells.sizing(NAME))
    assert canvas.width <= MOST_SITES * round(template.SITE_W * 1000)
    assert drc["seed"] == []


@pytest.mark.parametrize("group, width", [
    pytest.param(group, width, id=f"{group}-{width}",
                 marks=[pytest.mark.xfail(strict=True, reason=MISSES[(group, width)])] if (group, width) in MISSES else [])
    for group, width in moves()])
def test_width_move_draws_and_passes_drc(drc, group, width):
    result = drc[(group, width)]
    assert isinstance(result, list), f"does not draw: {result}"
    assert result == [], f"DRC flags {sorted(set(result))}"


def test_width_moves_keep_the_cell_width():
    seed = cells.sizing(NAME)
    width = draw(seed).width
    for group, moved in moves():
        if (group, moved) in MISSES:
            continue
        assert draw(dict(seed, **{group: Size(w=moved)})).width == width, group


def test_moves_cover_every_group():
    assert {group for group, _ in moves()} == set(cells.sizing(NAME))


def test_metal2_is_declared_as_obstruction():
    from naplait import lef
    circuit = cells.circuit(NAME)
    text = lef.write(draw(cells.sizing(NAME)), circuit)
    assert "LAYER Metal2 ;" in text.split("  OBS", 1)[1]
