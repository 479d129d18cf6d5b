from pathlib import Path

import pytest

from naplait import cells, characterise, liberty, sequential, spice, verilog, views
from naplait.characterise import CharacterisationError
from naplait.sequential import Search

TYPICAL = spice.corner("typ_1p20V_25C")
CELL = "npl_dff_tg_1"


def _result(text: str) -> spice.Result:
    return spice.parse(Path("deck.sp"), text, "", 0)


def _search(kind="setup", edge="rise") -> Search:
    return Search(kind, edge, 0.05, 0.05, 0.0, 1e-10)


# Reading a search

def _printed(low=50e-12, high=50.4e-12, tqlow=None, tqhigh=None, reference=160e-12, phase=2, failures=3) -> str:
    edge = _search().timeline()["edge"]
    tqlow = edge + 1.2 * reference if tqlow is None else tqlow
    tqhigh = edge + 1.05 * reference if tqhigh is None else tqhigh
    return (f"reference = {reference}\nlow = {low}\nhigh = {high}\ntqlow = {tqlow}\ntqhigh = {tqhigh}\n"
            f"phase = {phase}\nfailures = {failures}\n")


def test_last_bracket_is_interpolated_on_clock_to_q():
    # clock to Q crosses 110 % of its settled value a quarter of the way from the passing end
    edge = _search().timeline()["edge"]
    found = sequential.read_search(_result(_printed(tqlow=edge + 1.25 * 160e-12, tqhigh=edge + 1.05 * 160e-12)), _search())
    assert found == pytest.approx(50.3e-12, abs=1e-16)


def test_a_failed_low_end_gives_the_passing_end():
    assert sequential.read_search(_result(_printed(tqlow=-1)), _search()) == pytest.approx(50.4e-12)


def test_a_bracket_just_past_the_tolerance_fails():
    wide = sequential.TOLERANCE * 1.02
    with pytest.raises(CharacterisationError, match="no bracket"):
        sequential.read_search(_result(_printed(low=50e-12, high=50e-12 + wide)), _search())
    sequential.read_search(_result(_printed(low=50e-12, high=50e-12 + sequential.TOLERANCE)), _search())


def test_an_unfinished_or_garbled_search_fails():
    with pytest.raises(CharacterisationError, match="no bracket"):
        sequential.read_search(_result(_printed(phase=1)), _search())
    with pytest.raises(CharacterisationError, match="settled"):
        sequential.read_search(_result(_printed(reference=-1)), _search())
    with pytest.raises(spice.SimulationError):
        sequential.read_search(_result(_printed().replace("tqhigh", "tqhi")), _search())
    with pytest.raises(spice.SimulationError):
        _result("reference = 1.6e-10\nError: no such vector tq\n")


def test_grid_order_and_warm_brackets():
    grid = [(clock, data) for clock in (0.01, 0.1) for data in (0.01, 0.1, 0.6)]
    assert sequential.neighbours_first(grid) == [(0.01, 0.01), (0.01, 0.1), (0.01, 0.6), (0.1, 0.6), (0.1, 0.1), (0.1, 0.01)]
    assert sequential.bracket("setup", None, 0.01, 0.01) == sequential.START["setup"]
    low, high = sequential.bracket("hold", 20e-12, 0.01, 0.6)
    assert low < 20e-12 < high and high - low > 2 * sequential.bracket("hold", 20e-12, 0.01, 0.01)[1] - 40e-12


def test_a_search_that_never_failed_is_refused():
    with pytest.raises(CharacterisationError, match="no trial failed"):
        sequential.read_search(_result(_printed(low=1e-12, high=1e-12, tqlow=-1, failures=0)), _search())


def test_captured_bit_of_each_search():
    assert [Search(kind, edge, 0.05, 0.05, 0, 1).captured for kind in sequential.KINDS for edge in ("rise", "fall")] == \
        [1, 0, 0, 1, 1, 0, 1, 0]


# The searches on the flip-flop itself, with transients of our own on each side of the result

def _transient(netlist: Path, search: Search, x: float, folder: Path) -> tuple[float | None, float]:
    """(clock to Q, Q at the end) with the searched ramp placed at x."""
    text = sequential.search_deck(cells.circuit(CELL), TYPICAL, netlist, search)
    head, control = text.split(".control")
    t = search.timeline()
    head_lines = control.split("\n")
    first = next(at for at, line in enumerate(head_lines) if line.startswith("meas tran qend"))
    lines = [line for line in head_lines[:first + 1] if not line.startswith(("let x ", "let failures", "let tq", "let qend", "let ok",
                                                                                "let low", "let high", "let step", "let floor",
                                                                                "let ceiling", "let phase", "let tries",
                                                                                "let reference", "let tqlow", "let tqhigh",
                                                                                "set num_threads"))]
    deck = head + ".control\nset num_threads=1\n" + f"let x = {x!r}\n" + "\n".join(lines) + "\nquit\n.endc\n.end\n"
    result = spice.run(folder, deck)
    tq = result.figure("tq")
    return (None if tq is None else tq - t["edge"]), result.figure("qend")


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("dff") / f"{CELL}.spice"
    path.write_text(views.schematic(cells.circuit(CELL), cells.sizing(CELL)))
    return path


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "fall"), ("width_low", "rise"), ("width_high", "fall")])
def test_search_result_passes_and_a_picosecond_less_does_not(schematic, tmp_path, kind, edge):
    search = Search(kind, edge, 0.05, 0.05, *sequential.START[kind])
    result = spice.run(tmp_path / "search", sequential.search_deck(cells.circuit(CELL), TYPICAL, schematic, search))
    found = sequential.read_search(result, search)
    reference = result.figure("reference")
    level = search.captured * TYPICAL.vdd
    at, end = _transient(schematic, search, found, tmp_path / "at")
    assert at is not None and at <= sequential.PUSH_OUT * reference * 1.001 and abs(end - level) < 0.1 * TYPICAL.vdd
    short, end = _transient(schematic, search, found - 1e-12, tmp_path / "short")
    assert short is None or short > sequential.PUSH_OUT * reference or abs(end - level) > 0.1 * TYPICAL.vdd


def test_a_slow_clock_pulse_is_searched_below_its_full_swing(schematic, tmp_path):
    # at 600 ps of slew a full-swing pulse is already 1 ns wide, so the failure point lies in a triangle
    search = Search("width_high", "rise", 0.6, 0.05, *sequential.START["width_high"])
    result = spice.run(tmp_path, sequential.search_deck(cells.circuit(CELL), TYPICAL, schematic, search))
    found = sequential.read_search(result, search)
    assert 0 < found < sequential.ramp(0.6) and result.figure("failures") >= 1


# Liberty and Verilog of a flip-flop

def _flop_library(tmp_path: Path, setup_rise=0.05, hold_fall=-0.01) -> Path:
    circuit = cells.circuit(CELL)
    n, m = len(characterise.SLEWS), len(characterise.LOADS)
    grid = [[0.1 + 0.01 * row + 0.5 * column for column in characterise.LOADS] for row in range(n)]
    arc = liberty.Arc("Q", "CLK", "1", "non_unate",
                      {kind: grid for kind in liberty.TIMING_TABLES}, {kind: grid for kind in liberty.ENERGY_TABLES},
                      kind="rising_edge")
    square = len(sequential.CONSTRAINT_SLEWS)
    flat = [0.004] * n
    flop = liberty.Flop("CLK", "D",
                        {"rise": [[setup_rise] * square] * square, "fall": [[0.04] * square] * square},
                        {"rise": [[-0.02] * square] * square, "fall": [[hold_fall] * square] * square},
                        {"high": [0.08] * len(sequential.WIDTH_SLEWS), "low": [0.09] * len(sequential.WIDTH_SLEWS)},
                        {"D&Q": {"rise": flat, "fall": flat}, "!D&!Q": {"rise": flat, "fall": flat}},
                        {"CLK": {"rise": flat, "fall": flat}, "!CLK": {"rise": flat, "fall": flat}})
    assert m == len(grid[0])
    cell = liberty.Cell(CELL, 38.1, {"D": 0.004, "CLK": 0.003}, {"Q": "IQ"}, [("!D&!CLK&!Q", 100.0)], [arc], flop)
    path = tmp_path / "naplait_typ_1p20V_25C.lib"
    liberty.write_library(liberty.Library("naplait_typ_1p20V_25C", "typ_1p20V_25C", 1.2, 25.0, list(characterise.SLEWS),
                                          list(characterise.LOADS), [cell], list(sequential.CONSTRAINT_SLEWS),
                                          list(sequential.WIDTH_SLEWS)), path)
    assert circuit.clocked_on == "CLK"
    return path


def test_flop_liberty_reads_back_its_constraints(tmp_path):
    library = liberty.read_library(_flop_library(tmp_path, setup_rise=0.061))
    setup = liberty.constraint_tables(library, CELL, "D", "setup_rising")
    assert setup["rise"].at(0.05, 0.05) == pytest.approx(0.061) and setup["fall"].at(0.05, 0.05) == pytest.approx(0.04)
    width = liberty.constraint_tables(library, CELL, "CLK", "min_pulse_width")
    assert width["rise"].nearest(0.05, 0) == 0.08 and width["fall"].nearest(0.05, 0) == 0.09
    text = (tmp_path / "naplait_typ_1p20V_25C.lib").read_text()
    assert 'clocked_on : "CLK";' in text and "timing_type : rising_edge;" in text and "clock : true;" in text


def test_flop_liberty_refuses_a_missing_table(tmp_path):
    path = _flop_library(tmp_path)
    library = liberty.parse_library(path.read_text())
    flop_cell = liberty.Cell(CELL, 38.1, {"D": 0.004, "CLK": 0.003}, {"Q": "IQ"}, [("1", 1.0)], [],
                             liberty.Flop("CLK", "D", {"rise": [[0.0]]}, {}, {}, {}, {}))
    with pytest.raises(liberty.LibertyError):
        liberty.check(liberty.Library("x", "typ_1p20V_25C", 1.2, 25.0, [0.01, 0.1], [0.001, 0.01], [flop_cell],
                                      list(sequential.CONSTRAINT_SLEWS), list(sequential.WIDTH_SLEWS)))
    assert library.one("cell", CELL)


def test_flop_verilog_quotes_each_d_edge(tmp_path):
    library = liberty.read_library(_flop_library(tmp_path, setup_rise=0.061, hold_fall=-0.012))
    text = verilog.module(cells.circuit(CELL), library)
    assert "$setuphold(posedge CLK, posedge D, 0.061, -0.020);" in text
    assert "$setuphold(posedge CLK, negedge D, 0.040, -0.012);" in text
    assert "$width(posedge CLK, 0.080);" in text and "$width(negedge CLK, 0.090);" in text
    assert "always @(posedge CLK) stored <= D;" in text


def test_a_dynamic_cells_search_reads_q_later():
    plain = Search("hold", "fall", 0.1, 0.01, -1e-10, 0.0)
    late = Search("hold", "fall", 0.1, 0.01, -1e-10, 0.0, sequential.DYNAMIC_HOLD_ON)
    assert late.timeline()["stop"] - plain.timeline()["stop"] == pytest.approx(sequential.DYNAMIC_HOLD_ON)
    assert sequential.DYNAMIC_HOLD_ON >= 2e-9


def test_a_state_whose_operating_point_loses_q_fails_a_static_cell_only(tmp_path):
    from naplait import cells, spice
    corner = spice.corner("typ_1p20V_25C")
    result = spice.Result(tmp_path / "deck.sp")
    for at, (_, _, stored) in enumerate(sequential.STATES):
        result.values[f"leak{at}"] = 1e-9 * (at + 1)
        # the fourth state's Q comes out low although the bit was 1
        result.values[f"output{at}"] = 0.0 if at == 3 else stored * corner.vdd
    with pytest.raises(sequential.CharacterisationError, match="state 3 does not hold Q at 1"):
        sequential.read_leakage(result, cells.circuit("npl_dff_tg_1"), corner)
    found = sequential.read_leakage(result, cells.circuit("npl_dff_c2mos_1"), corner)
    assert [watts for _, watts in found] == pytest.approx([1000.0 * (at + 1) for at in range(8)])
    result.values["leak5"] = None
    with pytest.raises(sequential.CharacterisationError, match="no leakage for state 5"):
        sequential.read_leakage(result, cells.circuit("npl_dff_c2mos_1"), corner)


@pytest.mark.parametrize("slews", [(0.01, 0.01), (0.6, 0.6), (0.01, 0.6)])
def test_a_hold_at_its_floor_keeps_ds_edges_in_order(slews):
    # D sets up the captured bit from early on, and a hold at the floor must not start its return before that
    # edge has ended, which ngspice would take without a word
    search = Search("hold", "fall", *slews, -1e-10, 0.0)
    t = search.timeline()
    returns = t["edge"] - t["data_ramp"] / 2 + t["floor"]
    assert returns == pytest.approx(t["settle"] + t["data_ramp"])
    # D is set up for the captured bit while CLK is still high after the first edge
    assert t["first"] + t["clock_ramp"] < t["settle"] < t["fall"]
    assert t["floor"] < 0 < t["ceiling"]
