from pathlib import Path

import pytest

from naplait import spice

ROOT = Path(__file__).resolve().parent.parent
XOR2 = ROOT / "spice" / "npl_xor2_1.spice"
TYPICAL = spice.corner("typ_1p20V_25C")


def xor2_deck(a_source: str, b_source: str, control: list[str]) -> str:
    netlist = [f'.include "{XOR2}"', "xdut a b x vdd vss npl_xor2_1", "vvdd vdd 0 1.2", "vvss vss 0 0",
               a_source, b_source, "cload x 0 10f"]
    return spice.compose("runner test", TYPICAL, netlist, control)


STEP = "pwl(0 0 100p 0 183p 1.2)"


def test_measures_a_switching_cell(tmp_path):
    deck = xor2_deck(f"va a 0 {STEP}", "vb b 0 0",
                     ["tran 1p 1n 0 20p", "meas tran rise_at when v(x)=0.6 rise=1"])
    result = spice.run(tmp_path / "run", deck)
    assert 100e-12 < result.figure("rise_at") < 1e-9
    assert result.deck == tmp_path / "run" / "deck.sp"
    assert (tmp_path / "run" / ".spiceinit").is_file()


def test_a_cell_that_never_switches_is_a_result(tmp_path):
    # A and B move together, so X stays low and the measure finds nothing
    deck = xor2_deck(f"va a 0 {STEP}", f"vb b 0 {STEP}",
                     ["tran 1p 1n 0 20p", "meas tran rise_at when v(x)=0.6 rise=1", "meas tran a_at when v(a)=0.6 rise=1"])
    result = spice.run(tmp_path / "run", deck)
    assert result.figure("rise_at") is None
    assert result.figure("a_at") == pytest.approx(141.5e-12, abs=1e-12)


def test_a_garbled_deck_raises_with_its_path(tmp_path):
    deck = xor2_deck("va a 0 0", "vb b 0 0", ["tran 1p 1n"]).replace("xdut a b x vdd vss", "xdut a b x vdd")
    with pytest.raises(spice.SimulationError, match=str(tmp_path / "bad" / "deck.sp")):
        spice.run(tmp_path / "bad", deck)


def test_a_garbled_case_deck_raises(tmp_path):
    text = (ROOT / "tests" / "cases" / "spice" / "garbled_deck.sp").read_text().replace("../../../spice/npl_xor2_1.spice", str(XOR2))
    with pytest.raises(spice.SimulationError, match="Too few parameters"):
        spice.run(tmp_path / "case", text)


def test_an_unknown_control_command_raises(tmp_path):
    deck = xor2_deck("va a 0 0", "vb b 0 0", ["op", "frobnicate 3"])
    with pytest.raises(spice.SimulationError, match="no such command"):
        spice.run(tmp_path / "bad", deck)


def test_a_missing_include_raises(tmp_path):
    deck = xor2_deck("va a 0 0", "vb b 0 0", ["op"]).replace(str(XOR2), str(tmp_path / "absent.spice"))
    with pytest.raises(spice.SimulationError, match="deck.sp"):
        spice.run(tmp_path / "bad", deck)


def test_a_run_past_its_step_limit_raises(tmp_path):
    deck = spice.compose("step limit", TYPICAL, [f"v1 a 0 {STEP}", "r1 a b 1k", "c1 b 0 100f"], ["tran 1p 2n 0 1p"])
    rows = max(spice.run(tmp_path / "free", deck).rows)
    assert spice.run(tmp_path / "at", deck, step_limit=rows).rows == [rows]
    with pytest.raises(spice.SimulationError, match="over the limit"):
        spice.run(tmp_path / "over", deck, step_limit=rows - 1)


def test_a_search_loops_inside_one_deck(tmp_path):
    # Bisect the upper resistor of a divider for 0.3 V out of 1.2 V (exactly 3 kohm)
    netlist = ["v1 top 0 1.2", "rup top out 1k", "rdown out 0 1k"]
    control = ["let low = 100", "let high = 10000", "let count = 0",
               "while count < 30",
               "  let middle = (low + high) / 2",
               "  alter rup = middle",
               "  op",
               "  if v(out) > 0.3",
               "    let low = middle",
               "  else",
               "    let high = middle",
               "  end",
               "  destroy all",
               "  let count = count + 1",
               "end",
               "let ohms = (low + high) / 2",
               "print ohms"]
    result = spice.run(tmp_path / "search", spice.compose("bisection", TYPICAL, netlist, control))
    assert result.figure("ohms") == pytest.approx(3000, rel=1e-6)


def test_the_same_deck_gives_the_same_numbers(tmp_path):
    deck = xor2_deck(f"va a 0 {STEP}", "vb b 0 0",
                     ["tran 1p 1n 0 20p", "meas tran rise_at when v(x)=0.6 rise=1", "wrdata wave.txt v(x)"])
    first, second = (spice.run(tmp_path / name, deck) for name in ("one", "two"))
    assert first.values == second.values
    assert (tmp_path / "one" / "wave.txt").read_bytes() == (tmp_path / "two" / "wave.txt").read_bytes()


def test_pool_keeps_order_and_stops_at_a_tool_failure(tmp_path):
    good = [(tmp_path / f"good{at}", spice.compose("pool", TYPICAL, [f"v1 a 0 {at}", "r1 a 0 1k"], ["op", "let volts = v(a)", "print volts"]))
            for at in range(4)]
    results = spice.run_all(good, workers=3)
    assert [result.figure("volts") for result in results] == [0, 1, 2, 3]

    bad = (tmp_path / "bad", spice.compose("pool", TYPICAL, ["v1 a 0 1", "r1 a 0 1k"], ["op", "frobnicate"]))
    with pytest.raises(spice.SimulationError, match=str(tmp_path / "bad")):
        spice.run_all([*good, bad], workers=2)
    with pytest.raises(ValueError, match="share a run folder"):
        spice.run_all([good[0], good[0]])


def test_parse_tells_failed_measures_from_tool_errors():
    stdout = "\n".join(["No. of Data Rows : 1008", "tgood               =  1.5e-10 targ= 2e-10 trig= 5e-11",
                        " meas tran tbad when v(x)=1.5 rise=1 failed!", "count = 3", "count = 4"])
    stderr = "Error: measure  tbad  when(WHEN) : out of interval\n"
    result = spice.parse(Path("deck.sp"), stdout, stderr, 0)
    assert result.values == {"tgood": 1.5e-10, "tbad": None, "count": 4}
    assert result.series["count"] == [3, 4]

    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.parse(Path("deck.sp"), stdout + "\nError: Timestep too small; time = 1e-9\n", "", 0)
    with pytest.raises(spice.SimulationError, match="exited with code 1"):
        spice.parse(Path("deck.sp"), stdout, stderr, 1)
    with pytest.raises(spice.SimulationError, match="tother"):
        spice.parse(Path("deck.sp"), stdout, "Error: measure  tother  when(WHEN) : out of interval\n", 0)


def test_parse_step_limit_at_and_past():
    stdout = "No. of Data Rows : 1001\n"
    assert spice.parse(Path("deck.sp"), stdout, "", 0, step_limit=1001).rows == [1001]
    with pytest.raises(spice.SimulationError, match="1001 time points"):
        spice.parse(Path("deck.sp"), stdout, "", 0, step_limit=1000)


def test_unreadable_output_raises(tmp_path):
    result = spice.Result(tmp_path / "deck.sp")
    with pytest.raises(spice.SimulationError, match="wrote no wave.txt"):
        result.table("wave.txt", 2)
    (tmp_path / "wave.txt").write_text("time v(x)\n0 0\n1e-9 zz\n")
    with pytest.raises(spice.SimulationError, match="unreadable"):
        result.table("wave.txt", 2)
    (tmp_path / "wave.txt").write_text("time v(x)\n0 0\n")
    with pytest.raises(spice.SimulationError, match="unreadable"):
        result.table("wave.txt", 2)
    (tmp_path / "wave.txt").write_text("time v(x) i(v1)\n0 0 0\n1 1 1\n")
    with pytest.raises(spice.SimulationError, match="not 2"):
        result.table("wave.txt", 2)
    with pytest.raises(spice.SimulationError, match="printed no ohms"):
        result.figure("ohms")


def test_kit_and_jobs_settings(monkeypatch):
    with pytest.raises(spice.KitError, match="nokit"):
        spice.kit_ngspice("nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.KitError, match="PDK_ROOT"):
        spice.kit_ngspice()

    monkeypatch.setenv("NAPLAIT_JOBS", "3")
    assert spice.jobs() == 3
    for wrong in ("0", "three", "-2"):
        monkeypatch.setenv("NAPLAIT_JOBS", wrong)
        with pytest.raises(ValueError, match="NAPLAIT_JOBS"):
            spice.jobs()
    with pytest.raises(KeyError, match="nocorner"):
        spice.corner("nocorner")


def test_corners_come_from_the_locked_specification(tmp_path):
    assert spice.CORNERS["slow_1p08V_125C"] == spice.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)
    (tmp_path / "none.toml").write_text('kind = "cells"\n')
    with pytest.raises(spice.SpecificationError, match="names no corner"):
        spice.read_corners(tmp_path / "none.toml")
    (tmp_path / "garbled.toml").write_text('[[corner]]\nname = "typ"\nprocess = \n')
    with pytest.raises(spice.SpecificationError):
        spice.read_corners(tmp_path / "garbled.toml")
    (tmp_path / "short.toml").write_text('[[corner]]\nname = "typ"\nprocess = "tt"\n')
    with pytest.raises(spice.SpecificationError):
        spice.read_corners(tmp_path / "short.toml")
    with pytest.raises(spice.SpecificationError):
        spice.read_corners(tmp_path / "missing.toml")


def test_a_singular_matrix_is_a_tool_failure_unless_stepping_found_the_point():
    stdout = "delay_ps            =  1.15955e+02\n"
    warning = "Warning: singular matrix:  check node n.x6.x13.nsg13_lv_nmos#GP\n"
    stepped = warning + "\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert spice.parse(Path("deck.sp"), stdout, stepped, 0).figure("delay_ps") == pytest.approx(115.955)
    later = warning + "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
        "Note: Starting source stepping\nNote: source stepping completed\n"
    for stderr in (warning, warning + "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n",
                   "Note: Dynamic gmin stepping completed\n" + warning, later):
        with pytest.raises(spice.SimulationError, match="singular matrix"):
            spice.parse(Path("deck.sp"), stdout, stderr, 0)
