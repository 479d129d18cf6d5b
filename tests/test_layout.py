import re
from dataclasses import replace

from pathlib import Path

import pytest

from naplait import cells, layout, lef
from naplait.circuit import SIZING_DIR, Size, SizingError, check_size, read_sizing
from naplait.layout import Plan, PlanError, Wiring


def test_width_under_the_floor_is_refused():
    check_size("g", Size(w=0.30))
    with pytest.raises(SizingError, match="under the 0.3 um floor"):
        check_size("g", Size(w=0.295))


def test_width_off_the_grid_is_refused():
    with pytest.raises(SizingError, match="off the 0.005 um grid"):
        check_size("g", Size(w=0.402))


def test_short_gate_is_refused():
    with pytest.raises(SizingError, match="Gat.a"):
        check_size("g", Size(w=0.5, l=0.125))


def test_sizing_file_errors(tmp_path):
    circuit = cells.circuit("npl_xor2_1")
    with pytest.raises(SizingError, match="no sizing file"):
        read_sizing(tmp_path / "none.toml", circuit)
    (tmp_path / "garbled.toml").write_text("[group.nor_p\nw = ")
    with pytest.raises(SizingError):
        read_sizing(tmp_path / "garbled.toml", circuit)
    text = (SIZING_DIR / "npl_xor2_1.toml").read_text()
    (tmp_path / "missing.toml").write_text(text.replace("[group.nor_p]", "[group.other]"))
    with pytest.raises(SizingError, match="nor_p"):
        read_sizing(tmp_path / "missing.toml", circuit)
    (tmp_path / "under.toml").write_text(re.sub(r"w = [0-9.]+", "w = 0.250", text, count=1))
    with pytest.raises(SizingError, match="floor"):
        read_sizing(tmp_path / "under.toml", circuit)


def test_unknown_cell_is_named():
    with pytest.raises(cells.UnknownCell, match="npl_nand9_1"):
        cells.circuit("npl_nand9_1")


def test_device_wider_than_the_row_is_refused():
    name = "npl_xor2_1"
    seed = cells.sizing(name)
    sizes = dict(seed, aoi_n_in=replace(seed["aoi_n_in"], w=1.2))
    with pytest.raises(PlanError, match="over the"):
        layout.draw(cells.circuit(name), sizes, cells.module(name).plan())


def test_a_group_without_a_size_is_refused():
    name = "npl_xor2_1"
    sizes = cells.sizing(name)
    del sizes["nor_p"]
    with pytest.raises(PlanError, match="MP1: group nor_p has no size"):
        layout.draw(cells.circuit(name), sizes, cells.module(name).plan())


def test_plan_must_match_the_circuit():
    name = "npl_xor2_1"
    good = cells.module(name).plan()
    assert "MP1 p1" in good.p_row
    wrong = Plan(good.p_row.replace("MP1 p1", "MP1 X"), good.n_row, good.wiring)
    with pytest.raises(PlanError, match="places MP1 between"):
        layout.draw(cells.circuit(name), cells.sizing(name), wrong)
    short = Plan(good.p_row, good.n_row.rsplit(" MN5 ", 1)[0], lambda g: Wiring())
    with pytest.raises(PlanError):
        layout.draw(cells.circuit(name), cells.sizing(name), short)


@pytest.mark.parametrize("name", cells.CELLS)
def test_width_change_moves_coordinates_only(name):
    circuit, plan = cells.circuit(name), cells.module(name).plan()
    sizes = cells.sizing(name)
    group = circuit.devices[0].group
    smaller = dict(sizes, **{group: Size(w=round(sizes[group].w - 0.05, 3))})
    a = layout.draw(circuit, sizes, plan)
    b = layout.draw(circuit, smaller, plan)
    assert a.width == b.width


@pytest.mark.parametrize("name", cells.CELLS)
def test_lef_pins_follow_the_port_order(name):
    circuit = cells.circuit(name)
    canvas = layout.draw(circuit, cells.sizing(name), cells.module(name).plan())
    text = lef.write(canvas, circuit)
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == circuit.ports
    assert text == lef.write(canvas, circuit)


def test_unequal_widths_across_a_bare_gap_are_refused():
    from naplait.circuit import NMOS, PMOS, Circuit, Device
    circuit = Circuit("npl_probe_1", ["A", "B"], ["Y"], {"Y": "A"}, [
        Device("MP1", PMOS, "p", "A", "VDD", "p"), Device("MP2", PMOS, "Y", "B", "p", "p"),
        Device("MN1", NMOS, "Y", "A", "s", "n1"), Device("MN2", NMOS, "s", "B", "VSS", "n2")])
    plan = Plan("VDD MP1 p MP2 Y", "Y MN1 s MN2 VSS", lambda g: Wiring())
    sizes = {"p": Size(w=0.60), "n1": Size(w=0.50), "n2": Size(w=0.50)}
    with pytest.raises(PlanError, match="pin"):
        layout.draw(circuit, sizes, plan)
    with pytest.raises(PlanError, match="narrower than Act.c"):
        layout.draw(circuit, dict(sizes, n2=Size(w=0.60)), plan)


def _one_finger_xor2():
    name = "npl_xor2_1"
    seed = Path(__file__).resolve().parent / "cases" / "sizing"
    sizes = {group: replace(size, fingers=1) for group, size in cells.sizing(name, seed).items()}
    return cells.circuit(name, sizes), sizes, cells.plan(name, sizes)


@pytest.mark.parametrize("gap, drawn", [(0.295, False), (0.30, True)])
def test_unequal_widths_need_act_c_and_gat_d_across_a_bare_gap(gap, drawn):
    # MN3 (0.73 um) and MN4 (0.42 um) share the stack's private node, and 0.30 um is Act.c plus Gat.d
    circuit, sizes, plan = _one_finger_xor2()
    plan.gap_min = {1: gap}
    if drawn:
        layout.draw(circuit, sizes, plan)
    else:
        with pytest.raises(PlanError, match="MN3 and MN4 differ in width across a gap narrower than Act.c plus Gat.d"):
            layout.draw(circuit, sizes, plan)


def test_contacts_beside_a_column_go_against_it():
    from naplait import template as tp
    circuit, sizes, plan = _one_finger_xor2()
    r = tp.load().rules
    reach = round((r["Cnt.f"] + r["Cnt.a"] / 2) * 1000)
    centred = layout.Geometry(circuit, sizes, plan, tp.load())
    for side, x in (("left", centred.right(2) + reach), ("right", centred.left[3] - reach)):
        plan.beside = {("n", 3): side}
        assert layout.Geometry(circuit, sizes, plan, tp.load()).gap("n", 3) == x
    for key, side in ((("n", 3), "middle"), (("n", 2), "left"), (("n", 5), "right"), (("n", 9), "left")):
        plan.beside = {key: side}
        with pytest.raises(PlanError, match="only a shared gap's contacts can go beside"):
            layout.Geometry(circuit, sizes, plan, tp.load())


def test_sizing_without_a_width_is_refused(tmp_path):
    (tmp_path / "nowidth.toml").write_text((SIZING_DIR / "npl_xor2_1.toml").read_text().replace("w = ", "l = ", 1))
    with pytest.raises(SizingError, match="no usable size"):
        read_sizing(tmp_path / "nowidth.toml", cells.circuit("npl_xor2_1"))



def _dff():
    name = "npl_dff_tg_1"
    return cells.circuit(name), cells.sizing(name), cells.module(name).plan()


def _adding(plan, extra):
    """The plan's wiring with extra(g, wiring) applied after it."""
    wiring = plan.wiring

    def changed(g):
        w = wiring(g)
        extra(g, w)
        return w

    plan.wiring = changed
    return plan


def test_split_column_halves_take_their_rows_gate_nets():
    from naplait import template as tp
    circuit, sizes, plan = _dff()
    g = layout.Geometry(circuit, sizes, plan, tp.load())
    canvas = layout.draw(circuit, sizes, plan)
    column = 3
    top_of_nmos = g.device_span(g.rows["n"][0][column])[1]
    halves = {("n" if r.y0 < top_of_nmos else "p", r.net) for r in canvas.on(tp.GATPOLY)
              if r.x0 == g.left[column] and r.x1 == g.right(column)}
    assert halves == {("n", "cb"), ("p", "c")}
    assert g.net(column, "p") == "c" and g.net(column, "n") == "cb"


def test_column_with_two_gate_nets_must_be_split():
    circuit, sizes, plan = _dff()
    plan.split = plan.split - {3}
    with pytest.raises(PlanError, match="column 3: MPtm has gate c but MNtm has gate cb"):
        layout.draw(circuit, sizes, plan)


def test_gate_contact_on_a_split_column_needs_a_row():
    from naplait.layout import Pad
    circuit, sizes, plan = _dff()
    _adding(plan, lambda g, w: w.pads.append(Pad(3, g.col(3), 1660)))
    with pytest.raises(PlanError, match="column 3 is split"):
        layout.draw(circuit, sizes, plan)


def test_spacing_check_covers_split_halves():
    from naplait.layout import Pad
    circuit, sizes, plan = _dff()
    # the NMOS half's contact raised into the PMOS half
    _adding(plan, lambda g, w: w.pads.append(
        Pad(3, g.col(3), g.device_span(g.rows["p"][0][3])[0] - 100, row="n")))
    with pytest.raises(PlanError, match="Gat.b between"):
        layout.draw(circuit, sizes, plan)


def test_poly_link_between_two_gate_nets_is_refused():
    from naplait.layout import PolyLink
    circuit, sizes, plan = _dff()
    _adding(plan, lambda g, w: w.links.append(PolyLink((3, "p"), (4, "p"), 1990)))
    with pytest.raises(PlanError, match="joins c and cb"):
        layout.draw(circuit, sizes, plan)
