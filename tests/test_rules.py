"""Tests of the rule table and of its check against the kit's DRC."""

import json
import shutil
from pathlib import Path

import pytest

from naplait import rulecheck
from naplait.rulecheck import CheckError, judge, read_report, structures
from naplait.rules import BY_NAME, TABLE, deck_path, load

CASES = Path(__file__).parent / "cases" / "rules"


def run_main(capsys, *argv):
    code = rulecheck.main(list(argv))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def verdict_lines(out):
    return {line.split()[0]: line for line in out.splitlines() if line.split() and line.split()[0] in BY_NAME}


# Deck values

def test_kit_deck_gives_every_rule():
    rules = load()
    assert set(rules.values) == {rule.name for rule in TABLE}
    assert rules.grid == 0.005


def test_missing_key_names_the_rule(capsys, tmp_path):
    code, out, err = run_main(capsys, "--deck", str(CASES / "deck_without_m1b.json"), "--out", str(tmp_path))
    assert code == 1
    assert "rule M1.b" in err and "M1_b" in err
    assert not (tmp_path / "rules.gds").exists()


def test_garbled_deck_fails(capsys, tmp_path):
    code, out, err = run_main(capsys, "--deck", str(CASES / "deck_garbled.json"), "--out", str(tmp_path))
    assert code == 1
    assert "cannot read the DRC rule values" in err


def test_text_value_names_the_rule(capsys, tmp_path):
    code, out, err = run_main(capsys, "--deck", str(CASES / "deck_text_value.json"), "--out", str(tmp_path))
    assert code == 1
    assert "rule M1.b" in err and "not a positive number" in err


def test_off_grid_value_names_the_rule(capsys, tmp_path):
    code, out, err = run_main(capsys, "--deck", str(CASES / "deck_off_grid.json"), "--out", str(tmp_path))
    assert code == 1
    assert "rule M1.b" in err and "off the 0.005 um grid" in err


def test_missing_deck_file_fails(capsys, tmp_path):
    code, out, err = run_main(capsys, "--deck", str(tmp_path / "nokit.json"), "--out", str(tmp_path))
    assert code == 1
    assert "nokit.json" in err


def test_missing_pdk_root_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    for argv in ([], ["--deck", str(CASES / "deck_table.json")]):
        code, out, err = run_main(capsys, *argv, "--out", str(tmp_path))
        assert code == 1
        assert "PDK_ROOT is not set" in err
    assert not (tmp_path / "rules.gds").exists()


def test_wrong_kit_root_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code, out, err = run_main(capsys, "--deck", str(CASES / "deck_table.json"), "--out", str(tmp_path))
    assert code == 1
    assert "nokit" in err


# Test structures

def test_every_rule_has_a_structure():
    found = structures(load(CASES / "deck_table.json"))
    assert [item.rule.name for item in found] == [rule.name for rule in TABLE]
    assert all(item.at and item.past and not item.missing for item in found)


def test_structures_sit_on_the_grid_and_apart():
    found = structures(load(CASES / "deck_table.json"))
    for item in found:
        for past in (False, True):
            x0, y0, x1, y1 = item.region(past)
            shift = rulecheck.PITCH if past else 0
            for layer, a, b, c, e in (item.past if past else item.at).boxes:
                assert all(edge % 5 == 0 for edge in (a, b, c, e)), item.rule.name
                assert x0 < a + shift and c + shift < x1 and y0 < b and e < y1, item.rule.name


def test_metal1_space_is_drawn_at_and_past_the_value():
    found = structures(load(CASES / "deck_table.json"), [BY_NAME["M1.b"]])[0]
    gaps = []
    for sketch in (found.at, found.past):
        lines = sorted(box for box in sketch.boxes if box[0] == rulecheck.METAL1)
        gaps.append(lines[1][1] - lines[0][3])
    assert gaps == [180, 175]


def test_metal1_area_is_exact_and_then_smaller():
    found = structures(load(CASES / "deck_table.json"), [BY_NAME["M1.d"]])[0]
    areas = [(c - a) * (e - b) for sketch in (found.at, found.past) for _, a, b, c, e in sketch.boxes]
    assert areas[0] == 90_000 and areas[1] < 90_000


def test_rule_without_structure_fails(monkeypatch):
    monkeypatch.delitem(rulecheck.PROBES, "M1.b")
    found = structures(load(CASES / "deck_table.json"), [BY_NAME["M1.b"]])
    verdicts, strays = judge(found, read_report(CASES / "report_m1b_pass.lyrdb"))
    assert not verdicts[0].passed
    assert "no test structure" in verdicts[0].problems[0]


# Report parser and verdicts

def judged(report, names=("M1.b",)):
    found = structures(load(CASES / "deck_table.json"), [BY_NAME[name] for name in names])
    return judge(found, read_report(CASES / report))


def test_report_flagging_the_past_structure_passes():
    verdicts, strays = judged("report_m1b_pass.lyrdb")
    assert verdicts[0].passed and not strays
    assert verdicts[0].past == ["M1.b"] and verdicts[0].at == []


def test_polygon_marker_is_placed():
    verdicts, strays = judged("report_polygon.lyrdb")
    assert verdicts[0].passed and not strays


def test_marker_under_the_wrong_rule_fails():
    verdicts, strays = judged("report_wrong_rule.lyrdb")
    assert not verdicts[0].passed
    assert "not flagged under M1.b" in "; ".join(verdicts[0].problems)


def test_marker_in_the_at_value_structure_fails():
    verdicts, strays = judged("report_at_flagged.lyrdb")
    assert not verdicts[0].passed
    assert "at-value structure is flagged under M1.b" in "; ".join(verdicts[0].problems)


def test_no_marker_in_the_past_value_structure_fails():
    verdicts, strays = judged("report_no_marker.lyrdb")
    assert not verdicts[0].passed
    assert "not flagged under M1.b" in "; ".join(verdicts[0].problems)


def test_rule_the_run_does_not_report_fails():
    verdicts, strays = judged("report_not_run.lyrdb")
    assert not verdicts[0].passed
    assert "the run does not report M1.b" in "; ".join(verdicts[0].problems)


def test_marker_outside_every_structure_fails():
    verdicts, strays = judged("report_stray.lyrdb")
    assert verdicts[0].passed
    assert [marker.category for marker in strays] == ["M1.a"]
    assert "belongs to no structure" in rulecheck.table(verdicts, strays)


def test_markers_are_told_apart_by_location():
    verdicts, strays = judged("report_two_rules.lyrdb", ("M1.a", "M1.b"))
    assert [verdict.passed for verdict in verdicts] == [True, True]
    verdicts, strays = judged("report_two_rules_swapped.lyrdb", ("M1.a", "M1.b"))
    assert [verdict.passed for verdict in verdicts] == [False, False]


@pytest.mark.parametrize("report", ["report_garbled.lyrdb", "report_no_items.lyrdb", "nokit.lyrdb"])
def test_unreadable_report_fails(report):
    with pytest.raises(CheckError):
        read_report(CASES / report)


# The kit's DRC runner

def test_failed_drc_run_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PYTHON_EXE", shutil.which("false"))
    with pytest.raises(CheckError, match="exit code 1"):
        rulecheck.run_drc(tmp_path / "rules.gds", tmp_path / "run")


def test_drc_run_without_report_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PYTHON_EXE", shutil.which("true"))
    with pytest.raises(CheckError, match="left 0 reports"):
        rulecheck.run_drc(tmp_path / "rules.gds", tmp_path / "run")


# Real runs of the kit's DRC, about half a minute each

def test_kit_deck_passes_every_rule(capsys, tmp_path):
    code, out, err = run_main(capsys, "--out", str(tmp_path))
    lines = verdict_lines(out)
    assert code == 0, out + err
    assert set(lines) == {rule.name for rule in TABLE}
    assert all(line.endswith("  pass") for line in lines.values())


def test_loosened_metal1_space_fails(capsys, tmp_path):
    deck = json.loads(deck_path().read_text())
    deck["drc_rules"]["M1_b"] = round(deck["drc_rules"]["M1_b"] - deck["drc_rules"]["grid"], 4)
    loose = tmp_path / "loose.json"
    loose.write_text(json.dumps(deck))

    code, out, err = run_main(capsys, "--deck", str(loose), "--out", str(tmp_path / "out"))
    lines = verdict_lines(out)
    assert code == 1
    assert "FAIL: the at-value structure is flagged under M1.b" in lines["M1.b"]
    assert [name for name, line in lines.items() if not line.endswith("  pass")] == ["M1.b"]


# Rules whose deck code repeats another's test

def _overlap_report(found, past_categories):
    verdict_home = found[0].region(True)
    x = (verdict_home[0] + verdict_home[2]) / 2000
    y = (verdict_home[1] + verdict_home[3]) / 2000
    markers = [rulecheck.Marker(name, rulecheck.TOPCELL, (x - 0.1, y - 0.1, x + 0.1, y + 0.1))
               for name in past_categories]
    return rulecheck.Report(rulecheck.TOPCELL, {"V1.c", "V1.c1", "M1.b"}, markers)


@pytest.mark.parametrize("flags, passes", [
    (("V1.c", "V1.c1"), True),
    (("V1.c1", "V1.c"), True),
    (("V1.c",), False),
    (("V1.c1",), False),
    (("V1.c", "V1.c1", "M1.b"), False),
])
def test_enclosure_under_v1c_must_be_flagged_by_both_rules(flags, passes):
    found = structures(load(CASES / "deck_table.json"), [BY_NAME["V1.c"]])
    verdicts, strays = judge(found, _overlap_report(found, flags))
    assert verdicts[0].passed is passes, verdicts[0].problems
    assert not strays
