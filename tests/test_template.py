from dataclasses import replace

import gdstk
import pytest

from naplait import cells, layout, rules, template
from naplait.geometry import Canvas, nm
from naplait.layout import PlanError


def test_edges_come_from_the_kit_fill_cell():
    t = template.load()
    e = t.edges
    assert e.nwell.y0 < t.p_bottom and t.n_top < e.nwell.y0
    assert e.rail_low.y1 - e.rail_low.y0 == pytest.approx(template.RAIL_W)
    assert e.rail_high.y0 + e.rail_high.y1 == pytest.approx(2 * template.SITE_H)
    assert t.n_max_w >= 0.30 and t.p_max_w >= 0.30


def test_device_region_must_fit_the_kit_edges():
    t = template.load()
    tight = rules.Rules(dict(t.rules.values, **{"NW.d": 1.5}), t.rules.grid, t.rules.source)
    with pytest.raises(template.TemplateError, match="NMOS region"):
        template.derive(t.edges, tight)


def _fill_cell(path, nwell_left=-0.24):
    library = gdstk.Library()
    cell = library.new_cell("sg13g2_fill_1")
    cell.add(gdstk.rectangle((nwell_left, 1.75), (0.72, 4.17), layer=31))
    for y0, y1 in ((-0.18, 0.18), (1.76, 3.60)):
        cell.add(gdstk.rectangle((-0.07, y0), (0.55, y1), layer=14))
    for y0, y1 in ((-0.15, 0.15), (3.63, 3.93)):
        cell.add(gdstk.rectangle((0, y0), (0.48, y1), layer=1))
    for y0, y1 in ((-0.22, 0.22), (3.56, 4.0)):
        cell.add(gdstk.rectangle((0, y0), (0.48, y1), layer=8))
    cell.add(gdstk.rectangle((0.16, -0.08), (0.32, 0.08), layer=6))
    library.write_gds(str(path))


def test_fill_cell_edges_read_back(tmp_path):
    _fill_cell(tmp_path / "fill.gds")
    edges = template.read_edges(tmp_path / "fill.gds")
    assert edges.nwell.y0 == pytest.approx(1.75) and edges.nwell.overhang == pytest.approx(0.24)
    assert edges.tie_contact_x == pytest.approx(0.16)


def test_asymmetric_well_in_the_fill_cell_fails(tmp_path):
    _fill_cell(tmp_path / "fill.gds", nwell_left=-0.20)
    with pytest.raises(template.TemplateError, match="not symmetric"):
        template.read_edges(tmp_path / "fill.gds")


def test_missing_fill_cell_fails(tmp_path):
    _fill_cell(tmp_path / "fill.gds")
    with pytest.raises(template.TemplateError, match="no cell"):
        template.read_edges(tmp_path / "fill.gds", "sg13g2_fill_9")


def test_missing_kit_fails():
    with pytest.raises(template.TemplateError):
        template.kit_gds("/nonexistent/nokit")


def test_access_points_keep_off_the_rails():
    rows = {y for _, y in template.access_points(3.84)}
    assert min(rows) == pytest.approx(0.84) and max(rows) == pytest.approx(2.94)
    assert {x for x, _ in template.access_points(0.96)} == {0.48}


@pytest.mark.parametrize("name", cells.CELLS)
def test_every_signal_pin_has_two_access_points(name):
    canvas = layout.draw(cells.circuit(name), cells.sizing(name), cells.module(name).plan())
    circuit = cells.circuit(name)
    for pin in [*circuit.inputs, *circuit.outputs]:
        points = layout.access(canvas, pin)
        assert len(points) >= 2, f"{name} pin {pin}: {points}"


def _pin_canvas(x0_um, x1_um, neighbour_x_um=None):
    canvas = Canvas("probe", nm(1.92))
    canvas.add(template.METAL1, nm(x0_um), nm(1.60), nm(x1_um), nm(1.76), "A")
    if neighbour_x_um is not None:
        canvas.add(template.METAL1, nm(neighbour_x_um), nm(1.40), nm(neighbour_x_um + 0.16), nm(1.96), "B")
    return canvas


def test_access_needs_the_crossing_on_the_pin():
    assert len(layout.access(_pin_canvas(0.40, 1.00), "A")) == 2
    assert len(layout.access(_pin_canvas(0.485, 1.00), "A")) == 1


def test_access_needs_a_clear_landing():
    # a landing at x = 0.96 reaches 1.105 one way and 1.065 the other, so M1.b ends at 1.245
    assert len(layout.access(_pin_canvas(0.40, 1.00, neighbour_x_um=1.245), "A")) == 2
    assert len(layout.access(_pin_canvas(0.40, 1.00, neighbour_x_um=1.240), "A")) == 1


def test_a_pin_with_one_access_point_is_refused():
    canvas = _pin_canvas(0.485, 1.00)
    circuit = replace(cells.circuit("npl_xor2_1"), inputs=["A"], outputs=[])
    with pytest.raises(PlanError, match="pin A has 1 access points"):
        layout.label_pins(canvas, circuit, canvas.width)


def test_a_landing_that_leaves_a_notch_is_refused():
    canvas = Canvas("probe", nm(1.92))
    canvas.add(template.METAL1, nm(0.40), nm(1.60), nm(1.20), nm(1.76), "A")
    assert (nm(0.96), nm(1.68)) in layout.access(canvas, "A")
    # a gate pad of the same pin, 95 nm from where the landing would reach
    canvas.add(template.METAL1, nm(0.60), nm(1.55), nm(0.76), nm(1.81), "A")
    assert (nm(0.96), nm(1.68)) not in layout.access(canvas, "A")


def test_drawing_refuses_metal1_of_two_nets_under_m1b():
    canvas = Canvas("probe", nm(1.92))
    canvas.add(template.METAL1, nm(0.40), nm(1.60), nm(0.56), nm(1.76), "A")
    canvas.add(template.METAL1, nm(0.74), nm(1.60), nm(0.90), nm(1.76), "B")
    layout.check_spacing(canvas, template.load().rules)
    canvas.add(template.METAL1, nm(1.075), nm(1.60), nm(1.235), nm(1.76), "C")
    with pytest.raises(PlanError, match="M1.b between B"):
        layout.check_spacing(canvas, template.load().rules)
