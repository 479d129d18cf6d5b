import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from naplait import bench, energy, liberty, searches, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
FLIP_FLOP = EXTRACTED / "npl_dff_tg_1.spice"
TYPICAL = spice.corner("typ_1p20V_25C")
SLOW = spice.corner("slow_1p08V_125C")



def locked_max(row: str) -> float:
    rows = tomllib.loads((ROOT / "signoff" / "naplait.limits.toml").read_text())["spec"]
    return next(entry["max"] for entry in rows if entry["name"] == row)


def figures(text: str) -> dict[str, float]:
    found = {}
    for line in text.split("\n"):
        if line.strip():
            name, equals, value = line.partition(" = ")
            assert equals and re.fullmatch(r"\w+", name), line
            found[name] = float(value)
    return found


def post(search: str, folder: Path) -> subprocess.CompletedProcess:
    """The post step as signoff starts it: from the project's root, with the run's folder in SIGNOFF_DIR."""
    return subprocess.run(["bash", "-e", "-o", "pipefail", "-c", f"{sys.executable} -m naplait.searches {search}"],
                          cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def run_bench(name: str, corner: spice.Corner, netlists: list[Path], folder: Path) -> subprocess.CompletedProcess:
    """The deck with the models, corner and cells that signoff supplies, its output kept as run.log, and
    then the post step as signoff starts it."""
    entry = bench.load()[name]
    spice.run(folder, bench.compose(entry, corner, netlists))
    (folder / "run.log").write_text((folder / "stdout.log").read_text() + (folder / "stderr.log").read_text())
    return post(entry.post, folder)


def built(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: it is signoff's extraction of the cell's layout "
                    f"(signoff extract signoff/naplait.toml {path.stem}), which the benches run on")
    return path


@pytest.fixture(scope="module")
def flip_flop():
    return built(FLIP_FLOP)


@pytest.fixture(scope="module")
def gates():
    return [built(EXTRACTED / "npl_xor2_1.spice"), built(EXTRACTED / "npl_mux2_1.spice")]


# The overhead search on known curves

def sweep(least: float, setup: float, curvature: float = 0.03, cliff: float = 45, fine: float = 0.2) -> list[searches.Point]:
    """A coarse sweep of 20 ps steps and a fine one around the least point of a parabola, missed below the cliff."""
    setups = [*range(0, 401, 20), *(setup + fine * step for step in range(-5, 6))]
    return [searches.Point(s, None if s < cliff else least + curvature * (s - setup) ** 2) for s in setups]


def log(rise: list[searches.Point], fall: list[searches.Point]) -> str:
    lines = ["No. of Data Rows : 753"]
    for edge, points in (("rise", rise), ("fall", fall)):
        lines += [f"point {edge} {point.setup:g} {'missed' if point.delay is None else f'{point.delay:g}'}"
                  for point in points]
    return "\n".join(lines)


def test_the_least_point_of_a_known_curve():
    best = searches.least(sweep(354.3, 88.1))
    assert (best.setup, best.delay) == (pytest.approx(88.1), pytest.approx(354.3))


def test_the_worse_edge_is_picked_in_either_order():
    one, other = sweep(354.3, 88.1), sweep(348.7, 75.9)
    for rise, fall, worse in ((one, other, "rise"), (other, one, "fall")):
        found = searches.overhead(searches.read_points(log(rise, fall)))
        assert found["overhead_ps"] == pytest.approx(354.3) == found[f"dq_{worse}_ps"]
        assert found["setup_rise_ps"] + found["cq_rise_ps"] == pytest.approx(found["dq_rise_ps"])
        assert found["setup_fall_ps"] + found["cq_fall_ps"] == pytest.approx(found["dq_fall_ps"])
    assert searches.overhead(searches.read_points(log(one, other)))["cq_fall_ps"] == pytest.approx(348.7 - 75.9)


def test_an_overhead_just_past_the_row_fails_it(tmp_path):
    limit = locked_max("dff_tg_overhead")
    for least, passes in ((limit - 0.002, True), (limit + 0.002, False)):
        (tmp_path / "run.log").write_text(log(sweep(least, 88.1), sweep(348.7, 75.9)))
        done = post("overhead", tmp_path)
        assert done.returncode == 0, done.stderr
        assert (figures(done.stdout)["overhead_ps"] <= limit) is passes


def test_the_least_point_must_be_bracketed_within_half_a_picosecond():
    assert searches.least(sweep(354.3, 88.1, fine=0.245)).delay == pytest.approx(354.3)
    with pytest.raises(searches.SearchError, match="0.51 ps apart"):
        searches.least(sweep(354.3, 88.1, fine=0.255))
    coarse = [point for point in sweep(354.3, 88.1) if point.setup in range(0, 401, 20)]
    with pytest.raises(searches.SearchError, match="40 ps apart"):
        searches.least(coarse)


def test_a_tie_at_the_least_delay_takes_the_bracketed_point_in_either_order():
    # the slow TSPC curve of the schematic run: 291.654 ps at two set-ups, only the second bracketed finely
    loose = searches.Point(109.445, 291.654)
    tight = searches.Point(109.765, 291.654)
    around = [searches.Point(setup, 291.8) for setup in (108.915, 109.645, 109.845, 120.0)]
    for points in ([loose, tight, *around], [tight, loose, *around[::-1]]):
        assert searches.least(points).setup == pytest.approx(109.765)
    alone = [point for point in [loose, tight, *around] if point.setup != 109.845]
    with pytest.raises(searches.CircuitFailure, match="0.73 ps apart"):
        searches.least(alone)


def test_a_point_within_the_noise_of_the_least_stands_for_it_in_either_order():
    # the slow C2MOS curve of a schematic run: the coarse point at 220.005 ps lies 0.023 ps under the
    # bottom that the golden-section search bracketed
    bottom = [searches.Point(setup, delay) for setup, delay in
              ((217.505, 381.756), (218.885, 381.59), (219.215, 381.571), (219.335, 381.57), (219.415, 381.57),
               (219.535, 381.571), (219.735, 381.574), (220.265, 381.593), (221.115, 381.676), (200.005, 422.698),
               (240.005, 391.751))]
    coarse = searches.Point(220.005, 381.547)
    for points in ([coarse, *bottom], [*bottom[::-1], coarse]):
        best = searches.least(points)
        assert (best.setup, best.delay) == (pytest.approx(219.335), pytest.approx(381.57))
    # a point just past the noise is the least delay alone, and it is not bracketed finely
    deeper = searches.Point(220.005, 381.57 - searches.NOISE_PS - 0.002)
    with pytest.raises(searches.CircuitFailure, match="0.53 ps apart"):
        searches.least([deeper, *bottom])


def test_a_q_that_moves_before_the_clock_edge_fails_in_either_edge():
    # a latch open while CLK is low: at 300 ps of set-up, Q follows D 40 ps after it, 260 ps before the edge
    for transparent in ("rise", "fall"):
        found = {"rise": sweep(354.3, 88.1), "fall": sweep(348.7, 75.9)}
        found[transparent] = [*found[transparent], searches.Point(300.0, 40.0)]
        with pytest.raises(searches.CircuitFailure, match=f"260 ps before the clock edge on the {transparent} edge"):
            searches.overhead(found)
    # just after the edge is a capture
    found = {"rise": [*sweep(354.3, 88.1), searches.Point(401.0, 401.5)], "fall": sweep(348.7, 75.9)}
    assert searches.overhead(found)["overhead_ps"] == pytest.approx(354.3)


def test_a_least_point_at_an_end_or_beside_a_miss_fails():
    with pytest.raises(searches.SearchError, match="end of the search"):
        searches.least([point for point in sweep(354.3, 500) if point.setup <= 400])
    with pytest.raises(searches.SearchError, match="end of the search"):
        searches.least([point for point in sweep(354.3, 88.1) if point.setup <= 88.1])
    with pytest.raises(searches.SearchError, match="missed capture"):
        searches.least(sweep(354.3, 88.1, cliff=88.2))
    with pytest.raises(searches.SearchError, match="never took"):
        searches.least(sweep(354.3, 88.1, cliff=1000))


def test_missing_or_garbled_overhead_output_fails(tmp_path):
    good = log(sweep(354.3, 88.1), sweep(348.7, 75.9))
    for text, message in ((good.replace("point fall", "point fell"), "unreadable"),
                          (good.replace("354.3\n", "354.3.1\n", 1), "unreadable"),
                          (good.replace("missed", "failed", 1), "unreadable"),
                          (good.replace("88.1 354.3", "88.1 nan"), "unreadable"),
                          ("\n".join(line for line in good.split("\n") if "fall" not in line), "no point of the fall"),
                          ("", "no point")):
        with pytest.raises(searches.SearchError, match=message):
            searches.read_points(text)
    done = post("overhead", tmp_path)
    assert done.returncode == 1 and "no log" in done.stderr and "overhead_ps" not in done.stdout
    (tmp_path / "run.log").write_text(good[:len(good) // 2])
    done = post("overhead", tmp_path)
    assert done.returncode == 1 and done.stdout == ""


# The period search on known trials

BOUNDS = "bisect 200 1000 1"


def trials(periods: dict[float, int]) -> str:
    return "\n".join([BOUNDS, *(f"trial {period:g} {count}" for period, count in periods.items())])


def test_the_least_passing_period_in_any_order():
    periods = {200: 44, 600: 0, 400: 24, 500: 16, 550: 2, 575: 0, 562.5: 0, 556.25: 0, 553.13: 0, 551.57: 1, 552.35: 0}
    for order in (list(periods.items()), list(reversed(periods.items()))):
        assert searches.least_period(*searches.read_trials(trials(dict(order)))) == 552.35


def test_a_period_just_past_the_row_fails_it(tmp_path):
    limit = locked_max("prbs7_loop_period")
    for least, passes in ((limit - 0.01, True), (limit + 0.01, False)):
        (tmp_path / "run.log").write_text(trials({200: 9, least - 0.8: 3, least: 0, 1000: 0}))
        done = post("period", tmp_path)
        assert done.returncode == 0, done.stderr
        assert (figures(done.stdout)["period_ps"] <= limit) is passes


def test_the_bisection_must_close_within_a_picosecond():
    assert searches.least_period(*searches.read_trials(trials({551.0: 1, 551.99: 0}))) == 551.99
    with pytest.raises(searches.SearchError, match="not within 1 ps"):
        searches.least_period(*searches.read_trials(trials({551.0: 1, 552.01: 0})))
    with pytest.raises(searches.SearchError, match="nothing failing"):
        searches.least_period(*searches.read_trials(trials({600: 0})))


def test_a_passing_lower_bound_is_the_figure():
    assert searches.least_period(*searches.read_trials(trials({200: 0}))) == 200


def test_a_failure_at_the_upper_bound_prints_the_bound_and_fails(tmp_path):
    (tmp_path / "run.log").write_text(trials({200: 40, 600: 3, 800: 2, 999.2: 1, 1000: 1}))
    done = post("period", tmp_path)
    assert done.returncode == 1 and "upper bound" in done.stderr
    assert figures(done.stdout) == {"period_ps": 1000}
    with pytest.raises(searches.SearchError, match="never tried"):
        searches.least_period(*searches.read_trials(trials({200: 40, 600: 3, 999.2: 1})))


def test_an_unsettled_or_inconsistent_search_fails():
    with pytest.raises(searches.SearchError, match="off the rails"):
        searches.least_period(*searches.read_trials(BOUNDS + "\ntrial 200 unsettled"))
    with pytest.raises(searches.SearchError, match="passed but"):
        searches.least_period(*searches.read_trials(trials({200: 9, 500: 0, 600: 1, 600.5: 0})))
    with pytest.raises(searches.SearchError, match="outside the bounds"):
        searches.least_period(*searches.read_trials(trials({1200: 0})))


def test_missing_or_garbled_period_output_fails(tmp_path):
    for text, message in ((trials({600: 0}).replace(BOUNDS + "\n", ""), "0 times"),
                          (BOUNDS + "\n" + trials({600: 0}), "2 times"),
                          ("bisect 1000 200 1\ntrial 600 0", "no search"),
                          (trials({600: 0}).replace("600 0", "600 0x"), "unreadable"),
                          (trials({600: 0}).replace("600 0", "600 -1"), "unreadable"),
                          (BOUNDS, "no trial")):
        with pytest.raises(searches.SearchError, match=message):
            searches.least_period(*searches.read_trials(text))
    done = post("period", tmp_path)
    assert done.returncode == 1 and "period_ps" not in done.stdout


# The benches on stand-in cells

STUCK = CASES / "benches" / "stuck_cells.spice"

# points of the overhead search in each D edge: the coarse sweep from -100 to 400 ps, then the refinement
POINTS = 26 + 12


@pytest.mark.parametrize("name", list(bench.FLOP_BENCHES))
def test_a_flip_flop_that_never_captures_gives_no_overhead(name, tmp_path):
    done = run_bench(name, TYPICAL, [STUCK], tmp_path / "run")
    assert done.returncode == 1 and "never took" in done.stderr and done.stdout == ""
    text = (tmp_path / "run" / "run.log").read_text()
    assert len(re.findall(r"(?m)^point (rise|fall) \S+ missed$", text)) == 2 * POINTS
    assert "failed" not in text.lower()


def test_a_feedback_that_never_passes_prints_the_upper_bound_and_fails(tmp_path):
    done = run_bench("prbs7_path", TYPICAL, [STUCK], tmp_path / "run")
    assert done.returncode == 1 and "upper bound" in done.stderr
    assert figures(done.stdout) == {"period_ps": 1000}


def test_a_fast_feedback_passes_at_the_lower_bound(tmp_path, gates):
    # the switch flip-flop has no clock to Q to speak of, so the XOR2 alone sets the period
    ideal = tmp_path / "switch_flip_flop.spice"
    ideal.write_text((CASES / "energy" / "switch_flip_flop.spice").read_text().replace(".subckt swdff ", ".subckt npl_dff_tg_1 "))
    done = run_bench("prbs7_path", TYPICAL, [ideal, *gates], tmp_path / "run")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"period_ps": 200}


# The benches on the flip-flop

@pytest.fixture(scope="module")
def slow_runs(tmp_path_factory):
    """Each flip-flop bench on its extracted cell at the slow corner, all at once: (post step, run folder)."""
    folder = tmp_path_factory.mktemp("slow")
    names = list(bench.FLOP_BENCHES)
    netlists = [built(EXTRACTED / f"{bench.FLOP_BENCHES[name]}.spice") for name in names]
    done = spice.run_calls([lambda name=name, netlist=netlist: run_bench(name, SLOW, [netlist], folder / name)
                            for name, netlist in zip(names, netlists)])
    return {name: (result, folder / name) for name, result in zip(names, done)}


@pytest.mark.parametrize("name", list(bench.FLOP_BENCHES))
def test_overhead_of_the_flip_flop_at_the_slow_corner(name, slow_runs):
    cell = bench.FLOP_BENCHES[name]
    done, folder = slow_runs[name]
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["overhead_ps"] == max(found["dq_rise_ps"], found["dq_fall_ps"])
    for edge in searches.EDGES:
        assert found[f"setup_{edge}_ps"] + found[f"cq_{edge}_ps"] == pytest.approx(found[f"dq_{edge}_ps"], abs=0.002)
        assert -100 < found[f"setup_{edge}_ps"] < 400
    points = searches.read_points((folder / "run.log").read_text())
    assert [len(points[edge]) for edge in searches.EDGES] == [POINTS, POINTS]

    # clock to Q with D settled 400 ps ahead, which the loop reports, against the slow Liberty's tables
    # (a second simulation) at the bench's 50 ps and 10 fF, each D edge against its own Q edge
    library = liberty.read_library(built(ROOT / "build" / "lib" / "naplait_slow_1p08V_125C.lib"))
    for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
        settled = max((point for point in points[edge] if point.delay is not None), key=lambda point: point.setup)
        (_, table), = liberty.arc_tables(library, cell, "Q", "CLK", kind)
        assert settled.delay - settled.setup == pytest.approx(table.at(0.05, 0.01) * 1e3, rel=0.01)
    slowest = max(table.at(0.05, 0.01) * 1e3 for kind in ("cell_rise", "cell_fall")
                  for _, table in liberty.arc_tables(library, cell, "Q", "CLK", kind))
    assert bench.settled_clock_to_q((folder / "run.log").read_text()) == pytest.approx(slowest, rel=0.01)


def test_period_of_the_feedback_at_the_slow_corner(tmp_path, flip_flop, gates):
    done = run_bench("prbs7_path", SLOW, [flip_flop, *gates], tmp_path / "run")
    assert done.returncode == 0, done.stderr
    period = figures(done.stdout)["period_ps"]
    bounds, found = searches.read_trials((tmp_path / "run" / "run.log").read_text())
    assert len(found) <= 2 + math.ceil(math.log2((bounds.upper - bounds.lower) / bounds.resolution))
    assert max(trial.period for trial in found if trial.mismatches) < period


# Energy per bit

def test_the_prbs7_sequence_follows_its_polynomial():
    bits = energy.prbs7(3 * 127)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))
    assert bits[127:254] == bits[:127] and sum(bits[:127]) == 64
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))
    assert energy.prbs7(10) == energy.prbs7(10, energy.PRBS7_SEED) != energy.prbs7(10, 0b0000001)
    for seed in (0, 128):
        with pytest.raises(ValueError):
            energy.prbs7(10, seed)


def test_energy_per_bit_of_switches_by_hand(tmp_path):
    # per cycle: the 3 fF CLK pin rises once, and the 2 fF D pin, the 4 fF master, the 5 fF slave and
    # the 10 fF load rise on 32 of 127 cycles; each rise takes C V^2 from the supply
    found = energy.bit_energy("swdff", TYPICAL, CASES / "energy" / "switch_flip_flop.spice", tmp_path / "run",
                              driver="swinv", driver_netlist=CASES / "energy" / "switch_inverter.spice")
    vdd, share = TYPICAL.vdd, 32 / 127
    assert (found.cycles, found.transitions) == (127, 64)
    assert found.per_cycle == pytest.approx((3 + share * (2 + 4 + 5 + 10)) * vdd ** 2, rel=0.03)
    per_cycle = {name: getattr(found, name) / found.cycles * 1e15 for name in ("flip_flop", "clock_driver", "data_driver")}
    assert per_cycle == pytest.approx({"flip_flop": share * (4 + 5 + 10) * vdd, "clock_driver": 3 * vdd,
                                       "data_driver": share * 2 * vdd}, rel=0.03)
    assert found.clock_pin == pytest.approx(found.clock_driver, rel=0.01, abs=0)
    assert found.supply == pytest.approx(found.flip_flop + found.clock_driver + found.data_driver, rel=1e-6, abs=0)


def plan_and_table(folder: Path, bits: list[int], rows: list[list[float]] | None = None) -> tuple[energy.BitPlan, spice.Result]:
    """A plan, and a run whose table holds Q right on every edge and 1 uA from the supply into the cell."""
    plan = energy.BitPlan(tuple(bits), 2)
    folder.mkdir()
    if rows is None:
        time = np.linspace(0, plan.window[1] + 5e-12, 2000)
        q = np.zeros_like(time)
        for moment, bit in plan.samples():
            q[time > moment - plan.period / 2] = bit * TYPICAL.vdd
        rows = [[t, v, -1e-6, 1e-6, 0, 0, 0, 0] for t, v in zip(time, q)]
    header = "time " + " ".join(energy.BIT_PROBES)
    (folder / energy.BIT_TABLE).write_text("\n".join([header, *(" ".join(map(str, row)) for row in rows)]))
    return plan, spice.Result(folder / "deck.sp")


def test_energy_by_hand_from_a_known_table(tmp_path):
    plan, result = plan_and_table(tmp_path / "run", energy.prbs7(12))
    found = energy.read_bit_energy(result, plan, TYPICAL, "probe")
    assert found.supply == pytest.approx(1e-6 * 10 * plan.period, rel=1e-9, abs=0) == pytest.approx(found.flip_flop, rel=1e-9, abs=0)
    assert found.per_cycle == pytest.approx(1e-6 * plan.period * TYPICAL.vdd * 1e15)


def test_missing_or_garbled_energy_output_fails(tmp_path):
    plan = energy.BitPlan(tuple(energy.prbs7(12)), 2)
    (tmp_path / "missing").mkdir()
    with pytest.raises(spice.SimulationError, match="wrote no"):
        energy.read_bit_energy(spice.Result(tmp_path / "missing" / "deck.sp"), plan, TYPICAL, "probe")
    plan, result = plan_and_table(tmp_path / "garbled", energy.prbs7(12), [[0, 0, "x", 0, 0, 0, 0, 0]] * 3)
    with pytest.raises(spice.SimulationError, match="unreadable"):
        energy.read_bit_energy(result, plan, TYPICAL, "probe")
    plan, result = plan_and_table(tmp_path / "short", energy.prbs7(12), [[t, 0, 0, 0, 0, 0, 0, 0] for t in (0, 1e-9, 2e-9)])
    with pytest.raises(spice.SimulationError, match="not over the window"):
        energy.read_bit_energy(result, plan, TYPICAL, "probe")
    plan, result = plan_and_table(tmp_path / "wrong", energy.prbs7(12))
    text = (result.folder / energy.BIT_TABLE).read_text().split("\n")
    flipped = [text[0], *(" ".join([line.split()[0], f"{TYPICAL.vdd - float(line.split()[1]):.12g}", *line.split()[2:]])
                          for line in text[1:])]
    (result.folder / energy.BIT_TABLE).write_text("\n".join(flipped))
    with pytest.raises(energy.EnergyError, match="wrong or unsettled"):
        energy.read_bit_energy(result, plan, TYPICAL, "probe")


def test_ports_that_are_not_tied_or_a_wrong_kit_fail(tmp_path):
    kit = energy.kit_cells()
    with pytest.raises(energy.EnergyError, match="RESET_B"):
        energy.bit_energy("sg13g2_dfrbpq_1", TYPICAL, kit, tmp_path / "run", cycles=4)
    with pytest.raises(energy.EnergyError, match="no port SET_B"):
        energy.bit_energy("sg13g2_dfrbpq_1", TYPICAL, kit, tmp_path / "run", cycles=4, ties={"RESET_B": 1, "SET_B": 1})
    with pytest.raises(energy.EnergyError, match="no subcircuit"):
        energy.bit_energy("npl_nothing_1", TYPICAL, kit, tmp_path / "run", cycles=4)
    with pytest.raises(spice.KitError, match="nokit"):
        energy.bit_energy("sg13g2_dfrbpq_1", TYPICAL, kit, tmp_path / "run", cycles=4, ties={"RESET_B": 1}, kit="nokit")


@pytest.mark.parametrize("cell", ["npl_dff_tg_1", "sg13g2_dfrbpq_1"])
def test_energy_per_bit_of_a_flip_flop(tmp_path, request, cell):
    if cell == "npl_dff_tg_1":
        netlist, ties = request.getfixturevalue("flip_flop"), {}
    else:
        netlist, ties = energy.kit_cells(), {"RESET_B": 1}
    found = energy.bit_energy(cell, TYPICAL, netlist, tmp_path / "run", cycles=8, ties=ties)
    assert (found.cycles, found.transitions) == (8, energy.BitPlan(tuple(energy.prbs7(16)), 8).transitions)
    assert found.supply == pytest.approx(found.flip_flop + found.clock_driver + found.data_driver, rel=1e-4, abs=0)
    # the clock driver charges the CLK pin on every cycle, and more besides
    assert found.clock_driver > found.clock_pin > 8 * 1e-15 * TYPICAL.vdd


def test_a_second_run_gives_the_same_energy(tmp_path):
    runs = [energy.energy_per_bit("sg13g2_dfrbpq_1", TYPICAL, energy.kit_cells(), tmp_path / name, cycles=2,
                                  skip=2, ties={"RESET_B": 1}) for name in ("one", "two")]
    assert runs[0] == runs[1] > 0


def test_the_flip_flop_decks_are_the_templates_output(tmp_path):
    written = bench.write_flop_decks(tmp_path)
    assert [path.name for path in written] == [f"{name}.sp" for name in bench.FLOP_BENCHES]
    for path in written:
        assert (ROOT / "benches" / path.name).read_text() == path.read_text(), \
            f"benches/{path.name} is not what python -m naplait.bench writes"
    assert "xglitch" in (tmp_path / "dff_tspc.sp").read_text()
    assert "xglitch" not in (tmp_path / "dff_tg.sp").read_text()


def test_a_template_without_its_marks_fails(tmp_path, monkeypatch):
    broken = tmp_path / "overhead.spt"
    broken.write_text(bench.OVERHEAD_TEMPLATE.read_text().replace("<<CONTROL>>", ""))
    monkeypatch.setattr(bench, "OVERHEAD_TEMPLATE", broken)
    with pytest.raises(bench.BenchError, match="no <<CONTROL>>"):
        bench.flop_deck("dff_tg")
