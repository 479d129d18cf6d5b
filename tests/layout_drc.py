"""One run of the kit's DRC deck over many sizings of a cell, side by side in one GDS."""

import gdstk

from naplait import geometry, layout, rulecheck


def merged_cell(canvas: geometry.Canvas, name: str) -> gdstk.Cell:
    flat = canvas.to_cell()
    cell = gdstk.Cell(name)
    for layer, datatype in sorted({(p.layer, p.datatype) for p in flat.polygons}):
        shapes = [p for p in flat.polygons if (p.layer, p.datatype) == (layer, datatype)]
        cell.add(*gdstk.boolean(shapes, [], "or", layer=layer, datatype=datatype))
    return cell


def drc_variants(cell: str, variants: dict, draw, folder, pitch: int) -> dict:
    """Each variant's DRC marker categories, or the reason it does not draw. A key is a name or a
    (group, width) pair; pitch in nm is well over the cell's width."""
    topcell = f"{cell}_moves"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(topcell)
    results, slots, owners = {}, {}, {}
    for key, sizes in variants.items():
        try:
            canvas = draw(sizes)
        except layout.PlanError as error:
            results[key] = str(error)
            continue
        slot = len(slots)
        name = key if isinstance(key, str) else f"{key[0]}_{round(key[1] * 1000)}"
        library.add(merged_cell(canvas, f"{cell}_{name}"))
        top.add(gdstk.Reference(f"{cell}_{name}", (slot * pitch / 1000, 0)))
        slots[key] = slot
        owners[f"{cell}_{name}"] = key
        results[key] = []

    gds = folder / "moves.gds"
    library.write_gds(str(gds))
    report = rulecheck.read_report(rulecheck.run_drc(gds, folder / "run", topcell=topcell))
    # the deck reports a marker in the layout's own cell, or in the top cell at the layout's place
    by_slot = {slot: key for key, slot in slots.items()}
    for marker in report.markers:
        if marker.cell in owners:
            key = owners[marker.cell]
        else:
            assert marker.cell == topcell and marker.box is not None, f"DRC marker {marker.category} has no place"
            key = by_slot.get(int(marker.box[0] * 1000 // pitch))
            assert key is not None, f"DRC marker {marker.category} at {marker.box} belongs to no layout"
        results[key].append(marker.category)
    return results


def shared_tests(cell: str, draw, misses: dict, most_sites: int, bounds=()) -> dict:
    """The tests that every cell's layout module holds, bound to its cell, for the module's globals: the seed
    within the site budget and clean, each 10 % move clean or a listed miss, the moves (and any width
    bounds) keeping the cell's width, and the moves covering every group. They need the module's drc
    fixture."""
    import pytest

    from naplait import cells, template
    from naplait.circuit import Size

    moves = cells.width_moves(cell)

    def test_seed_fits_the_site_budget_and_passes_drc(drc):
        canvas = draw(cells.sizing(cell))
        assert canvas.width <= most_sites * round(template.SITE_W * 1000)
        assert drc["seed"] == []

    @pytest.mark.parametrize("group, width", [
        pytest.param(group, width, id=f"{group}-{width}",
                     marks=[pytest.mark.xfail(strict=True, reason=misses[(group, width)])] if (group, width) in misses else [])
        for group, width in moves])
    def test_width_move_draws_and_passes_drc(drc, group, width):
        result = drc[(group, width)]
        assert isinstance(result, list), f"does not draw: {result}"
        assert result == [], f"DRC flags {sorted(set(result))}"

    def test_width_moves_keep_the_cell_width():
        seed = cells.sizing(cell)
        width = draw(seed).width
        variants = [dict(seed, **{group: Size(w=moved)}) for group, moved in moves if (group, moved) not in misses]
        for sizes in [*variants, *bounds]:
            assert draw(sizes).width == width

    def test_moves_cover_every_group():
        assert {group for group, _ in moves} == set(cells.sizing(cell))

    return {test.__name__: test for test in (test_seed_fits_the_site_budget_and_passes_drc,
                                             test_width_move_draws_and_passes_drc,
                                             test_width_moves_keep_the_cell_width, test_moves_cover_every_group)}
