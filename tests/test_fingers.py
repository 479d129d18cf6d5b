"""Finger counts as sizes: npl_xor2_1's AOI21 in two fingers (14 devices) or one (10 devices)."""

import re
from dataclasses import replace
from pathlib import Path

import pytest

from naplait import cells, generate, layout, template, views
from naplait.circuit import SIZING_DIR, Size, SizingError
from naplait.layout import PlanError

NAME = "npl_xor2_1"
SET = ("aoi_p_in", "aoi_n_out", "aoi_n_in")
# the hand seed, to which the drawn outcomes below are pinned; sizing/ holds the loop's result
SEED = Path(__file__).resolve().parent / "cases" / "sizing"


def _sizes(fingers: int, **counts) -> dict[str, Size]:
    """The seed's widths with the AOI21's inputs in the given number of fingers, or counts per group."""
    found = {}
    for group, size in cells.sizing(NAME, SEED).items():
        found[group] = replace(size, fingers=counts.get(group, fingers)) if group in SET else size
    return found


def _draw(sizes) -> layout.Canvas:
    return layout.draw(cells.circuit(NAME, sizes), sizes, cells.plan(NAME, sizes))


def test_the_cell_declares_its_finger_set():
    assert cells.finger_sets(NAME) == [SET]
    assert cells.finger_sets("npl_mux2_1") == []


@pytest.mark.parametrize("fingers, devices, sites", [(2, 14, 10), (1, 10, 8)])
def test_both_forms_draw(fingers, devices, sites):
    sizes = _sizes(fingers)
    circuit = cells.circuit(NAME, sizes)
    assert len(circuit.devices) == devices
    assert circuit.groups() == cells.groups(NAME)
    canvas = _draw(sizes)
    assert canvas.width == sites * round(template.SITE_W * 1000)
    assert generate.width_nm(NAME, sizes) == canvas.width


def test_a_finger_of_the_stack_has_its_own_internal_node():
    stacks = {fingers: {device.source for device in cells.circuit(NAME, _sizes(fingers)).devices
                        if device.group == "aoi_n_out"} for fingers in (1, 2)}
    assert stacks == {1: {"s1"}, 2: {"s1", "s2"}}
    names = [device.name for device in cells.circuit(NAME, _sizes(2)).devices if device.group in SET]
    assert names == ["MP3a", "MP3b", "MP4a", "MP4b", "MN4a", "MN3a", "MN4b", "MN3b"]


@pytest.mark.parametrize("fingers, lines", [(2, 14), (1, 10)])
def test_the_schematic_writes_one_line_per_drawn_finger(fingers, lines):
    sizes = _sizes(fingers)
    text = views.schematic(cells.circuit(NAME, sizes), sizes)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == lines
    assert all(" ng=1 " in line for line in devices)
    assert sum(line.startswith("XMP3") and " w=1.240u " in line for line in devices) == fingers


def test_the_schematic_refuses_a_count_the_circuit_was_not_expanded_for():
    with pytest.raises(SizingError, match="aoi_p_in has 1 fingers"):
        views.schematic(cells.circuit(NAME, _sizes(2)), _sizes(1))


def test_drawing_refuses_a_count_the_circuit_was_not_expanded_for():
    with pytest.raises(PlanError, match="aoi_p_in has 1 fingers in the sizes, but the circuit holds 2"):
        layout.draw(cells.circuit(NAME, _sizes(2)), _sizes(1), cells.plan(NAME, _sizes(2)))


def test_a_count_past_the_plan_is_refused():
    with pytest.raises(PlanError, match="one or two fingers, not the 3 of group aoi_p_in"):
        cells.plan(NAME, _sizes(3))


def test_no_fingers_is_refused():
    with pytest.raises(SizingError, match="0 fingers"):
        cells.circuit(NAME, _sizes(0))


@pytest.mark.parametrize("fingers, counts", [(1, {"aoi_p_in": 2}), (2, {"aoi_p_in": 1}), (1, {"aoi_n_in": 2})],
                         ids=["first-more", "first-fewer", "last-more"])
def test_a_finger_set_with_unequal_counts_is_refused(fingers, counts, tmp_path):
    sizes = _sizes(fingers, **counts)
    for call in (lambda: cells.circuit(NAME, sizes), lambda: cells.plan(NAME, sizes),
                 lambda: generate.generate(NAME, build=tmp_path, sizes=sizes)):
        with pytest.raises(SizingError, match="moves as one, but its counts differ"):
            call()


def _sizing_file(folder, counts) -> None:
    text = re.sub(r"(?m)^fingers = .*\n", "", (SIZING_DIR / f"{NAME}.toml").read_text())
    for group, count in counts.items():
        text = re.sub(rf"(\[group\.{group}\]\nw = [0-9.]+\n)", rf"\g<1>fingers = {count}\n", text)
    (folder / f"{NAME}.toml").write_text(text)


def test_a_sizing_file_names_the_count_of_a_finger_set(tmp_path):
    _sizing_file(tmp_path, dict.fromkeys(SET, 2))
    assert {group: size.fingers for group, size in cells.sizing(NAME, tmp_path).items()} \
        == {group: 2 if group in SET else 1 for group in cells.groups(NAME)}
    _sizing_file(tmp_path, {"aoi_p_in": 2})
    with pytest.raises(SizingError, match=f"{NAME}.toml: the finger set aoi_p_in, aoi_n_out, aoi_n_in moves as one"):
        cells.sizing(NAME, tmp_path)
    _sizing_file(tmp_path, {"aoi_p_in": '"two"'})
    with pytest.raises(SizingError, match="group aoi_p_in has no usable size"):
        cells.sizing(NAME, tmp_path)


def test_generate_writes_the_form_it_is_given(tmp_path):
    canvas = generate.generate(NAME, build=tmp_path, sizes=_sizes(1))
    assert canvas.width == 8 * round(template.SITE_W * 1000)
    text = (tmp_path / "spice" / f"{NAME}.spice").read_text()
    assert len([line for line in text.splitlines() if line.startswith("X")]) == 10
    assert "sizes given to naplait.generate" in text.splitlines()[0]
    assert (tmp_path / "gds" / f"{NAME}.gds").is_file() and (tmp_path / "lef" / f"{NAME}.lef").is_file()


def test_generate_refuses_sizes_without_a_group(tmp_path):
    sizes = _sizes(1)
    del sizes["aoi_n_n1"]
    with pytest.raises(SizingError, match="no size for aoi_n_n1"):
        generate.generate(NAME, build=tmp_path, sizes=sizes)
    with pytest.raises(SizingError, match="unknown groups other"):
        generate.generate(NAME, build=tmp_path, sizes=dict(_sizes(1), other=Size(w=0.5)))
    assert not (tmp_path / "gds").exists()


def _moves():
    found = []
    for fingers in (2, 1):
        for group, width in cells.width_moves(NAME, sizes=_sizes(fingers)):
            found.append(pytest.param(fingers, group, width, id=f"{fingers}-{group}-{width}"))
    return found


@pytest.mark.parametrize("fingers, group, width", _moves())
def test_every_ten_percent_move_of_both_forms_draws(fingers, group, width):
    sizes = _sizes(fingers)
    moved = dict(sizes, **{group: replace(sizes[group], w=width)})
    assert _draw(moved).width == _draw(sizes).width


# floor and row cap of each group, and what stops the ones that cannot be drawn
EDGES = {
    (2, "nor_p", 0.30): "p gap 4 \\(VDD\\): no room for a contact",
    (2, "nor_n", 0.30): "n gap 5 \\(n1\\): no room for a contact",
    (2, "aoi_p_in", 0.30): "p gap 2 \\(VDD\\): no room for a contact",
    (2, "aoi_n_out", 0.30): "n gap 2 \\(X\\): no room for a contact",
    (2, "aoi_n_out", "cap"): "MN4b at 0.96 um reaches down to A's poly strap",
    (2, "aoi_n_in", 0.30): "n gap 0 \\(VSS\\): no room for a contact",
    (2, "aoi_n_n1", 0.30): "n gap 6 \\(VSS\\): no room for a contact",
    (1, "nor_n", 0.30): "n gap 3 \\(n1\\): no room for a contact",
    (1, "aoi_p_in", 0.30): "p gap 2 \\(p2\\): no room for a contact",
    (1, "aoi_p_n1", 0.30): "p gap 4 \\(p2\\): no room for a contact",
    (1, "aoi_n_out", 0.30): "n gap 2 \\(X\\): no room for a contact",
    (1, "aoi_n_out", "cap"): "MN4 at 0.96 um reaches down to A's poly strap",
    (1, "aoi_n_in", 0.30): "n gap 0 \\(VSS\\): no room for a contact",
    (1, "aoi_n_n1", 0.30): "n gap 4 \\(VSS\\): no room for a contact",
}


def _edges():
    return [pytest.param(fingers, group, width, id=f"{fingers}-{group}-{width}")
            for fingers in (2, 1) for group in cells.groups(NAME) for width in (0.30, "cap")]


@pytest.mark.parametrize("fingers, group, width", _edges())
def test_the_floor_and_the_cap_draw_or_name_their_reason(fingers, group, width):
    region = template.load()
    pmos = next(device for device in cells.circuit(NAME, {}).devices if device.group == group).is_pmos
    value = (region.p_max_w if pmos else region.n_max_w) if width == "cap" else width
    sizes = _sizes(fingers)
    moved = dict(sizes, **{group: replace(sizes[group], w=value)})
    reason = EDGES.get((fingers, group, width))
    if reason is None:
        assert _draw(moved).width == _draw(sizes).width
    else:
        with pytest.raises(PlanError, match=reason):
            _draw(moved)
