"""The sizing loop on the real cells: scratch roots, extraction, and the CI run's output."""

import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from naplait import cells, shrink
from naplait.circuit import Size

ROOT = Path(__file__).resolve().parent.parent
CI = ROOT / "build" / "shrink-ci"
CELL = "npl_mux2_1"


def test_two_sizings_of_one_cell_are_scored_at_once_on_their_own_widths(tmp_path, built):
    for name in cells.CELLS:
        built(ROOT / "build" / "gds" / f"{name}.gds")
        built(ROOT / "build" / "extracted" / f"{name}.spice")
    seed = cells.sizing(CELL)
    narrow = dict(seed, out_p=Size(w=0.9), nand_n=Size(w=0.86))
    evaluator = shrink.Evaluator(tmp_path, workers=2)
    candidates = [(1, shrink.Candidate("seed", "seed", seed)), (2, shrink.Candidate("narrow", "width", narrow))]
    with ThreadPoolExecutor(2) as pool:
        first, second = pool.map(lambda pair: evaluator.prepare(CELL, *pair), candidates)
    assert not first.failure and not second.failure
    folders = [evaluator.folder(CELL, number) for number in (1, 2)]
    extracted = [folder / "build" / "extracted" / f"{CELL}.spice" for folder in folders]
    schematics = [folder / "spice" / f"{CELL}.spice" for folder in folders]
    widths = [shrink.drawn_widths(path.read_text()) for path in extracted]
    assert widths[0] != widths[1]
    assert any(entry[0] == "sg13_lv_pmos" and entry[2] == 0.9 for entry in widths[1])
    assert not any(entry[0] == "sg13_lv_pmos" and entry[2] == 0.9 for entry in widths[0])
    for path, schematic in zip(extracted, schematics):
        shrink.check_widths(path, schematic)
    with pytest.raises(shrink.ShrinkError, match="does not hold the candidate's devices"):
        shrink.check_widths(extracted[0], schematics[1])


def test_an_undrawable_candidate_is_rejected_with_its_reason(tmp_path, built):
    for name in cells.CELLS:
        built(ROOT / "build" / "gds" / f"{name}.gds")
        built(ROOT / "build" / "extracted" / f"{name}.spice")
    evaluator = shrink.Evaluator(tmp_path, workers=1)
    wide = dict(cells.sizing(CELL), out_p=Size(w=3.0))
    outcome = evaluator.prepare(CELL, 1, shrink.Candidate("too wide", "width", wide))
    assert outcome.failure.startswith("drawing: ")
    under = dict(cells.sizing(CELL), out_p=Size(w=0.25))
    outcome = evaluator.prepare(CELL, 2, shrink.Candidate("under the floor", "width", under))
    assert outcome.failure.startswith("sizing: ") and "floor" in outcome.failure


def test_the_loop_ran_in_ci_and_wrote_its_result(built):
    sizing = built(CI / "sizing" / f"{CELL}.toml")
    history = shrink.History(built(CI / CELL / "history.jsonl"))
    first = sizing.read_text().split("\n")[0]
    assert first.startswith(f"# Written by naplait shrink {CELL} (")
    records = history.records()
    outcomes = history.outcomes()
    assert records[-1].get("finished") and records[-1]["evaluations"] == len(outcomes) == 4
    assert f"{len(outcomes)} evaluations" in first
    data = tomllib.loads(sizing.read_text())
    assert set(data["figures"]) == {"typ_1p20V_25C", "slow_1p08V_125C", "typical"}
    assert data["figures"]["slow_1p08V_125C"]["mux2_delay"] <= shrink.rows(CELL)[0].aim
    cells.circuit(CELL)
    from naplait.circuit import read_sizing
    read_sizing(sizing, cells.circuit(CELL))


def test_a_two_finger_seed_loses_sites_by_an_area_move():
    from naplait import generate
    seed = dict(cells.sizing("npl_xor2_1"))
    two = {group: Size(w=seed[group].w, fingers=2) if group in cells.finger_sets("npl_xor2_1")[0] else seed[group]
           for group in seed}
    (move,) = shrink.column_candidates("npl_xor2_1", two, -1)
    assert generate.width_nm("npl_xor2_1", move.sizes) < generate.width_nm("npl_xor2_1", two)
    for group in cells.finger_sets("npl_xor2_1")[0]:
        assert move.sizes[group].fingers == 1
        assert two[group].w <= move.sizes[group].w <= 2 * two[group].w
    assert shrink.column_candidates("npl_xor2_1", move.sizes, -1) == []
