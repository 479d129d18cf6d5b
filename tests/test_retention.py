import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from naplait import retention, spice
from naplait.retention import Case, Outcome, Search, Trial

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "retention"
EXTRACTED = ROOT / "build" / "extracted"
SEARCH = Search(retention.SHORTEST_NS, retention.LONGEST_NS, retention.RESOLUTION)
MASTER = Case("npl_dff_c2mos_1", "ff", "high", 0)

# signoff's header of the slow corner, as it wrote it for a command bench
SIGNOFF_HEADER = """* slow_1p08V_125C
.lib {models}/cornerMOSlv.lib mos_ss
.lib {models}/cornerMOShv.lib mos_ss
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_ss
.include {models}/sg13g2_bondpad.lib
.option seed=1
.temp 125
.param vdd=1.08
"""


def signoff_header() -> str:
    return SIGNOFF_HEADER.format(models=spice.kit_ngspice() / "models")


def figures(text: str) -> dict[str, float]:
    """The "name = number" lines; every other line must be plainly not a figure."""
    found = {}
    for line in text.split("\n"):
        name, equals, value = line.partition(" = ")
        if equals:
            assert re.fullmatch(r"\w+", name), line
            found[name] = float(value)
        else:
            assert "=" not in line, line
    return found


def command(folder: Path, netlist: Path) -> subprocess.CompletedProcess:
    """The bench as signoff starts it: from the project's root, with signoff's header, netlist and run folder."""
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(signoff_header())
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder))
    return subprocess.run(["bash", "-e", "-o", "pipefail", "-c", f"{sys.executable} -m naplait.retention"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def bisection(threshold: float, search: Search = SEARCH, steps: int = retention.STEPS) -> list[Trial]:
    """The trials of the deck's loop on a flip-flop that keeps its bit for exactly threshold ns, with the
    phases printed to six digits as echo prints them."""
    def trial(phase: float) -> Trial:
        return Trial(float(f"{phase:.6g}"), "held" if phase <= threshold else "lost")

    trials = [trial(search.longest)]
    if trials[0].verdict == "held":
        return trials
    trials.append(trial(search.shortest))
    if trials[1].verdict == "lost":
        return trials
    held, lost = search.shortest, search.longest
    for _ in range(steps):
        phase = math.sqrt(held * lost)
        trials.append(trial(phase))
        if phase <= threshold:
            held = phase
        else:
            lost = phase
    return trials


def log(trials: list[Trial], search: Search = SEARCH) -> str:
    lines = ["No. of Data Rows : 1784", f"search {search.shortest:g} {search.longest:g} {search.resolution:g}"]
    return "\n".join(lines + [f"trial {trial.phase:g} {trial.verdict}" for trial in trials])


def outcome(text: str, case: Case = MASTER) -> Outcome:
    return retention.longest(case, *retention.read_search(text))


# The search on known flip-flops

@pytest.mark.parametrize("threshold", [1.0, 1.3, 65.5, 266.6, 700.0, 986.0])
def test_the_search_closes_within_two_percent_anywhere(threshold):
    trials = bisection(threshold)
    found = outcome(log(trials))
    assert len(trials) == retention.STEPS + 2
    assert found.ns <= threshold < found.lost_ns <= found.ns * 1.02
    assert not found.at_bound and not found.failed


def test_a_case_just_past_the_bound_prints_the_bound_and_says_so():
    for text in (log(bisection(1000.0)), (CASES / "held_at_bound.txt").read_text()):
        found = outcome(text)
        assert (found.ns, found.at_bound, found.failed) == (1000, True, False)
        assert "upper bound" in found.line() and "not a measured retention" in found.line()
    lines, whole = retention.report([found])
    assert whole and figures("\n".join(lines)) == {"c2mos_ns": 1000}
    assert "worst case: mos_ff high phase, stored 0, held at the upper bound" in lines[-2]


def test_a_case_just_inside_the_bound_gives_a_figure():
    found = outcome(log(bisection(999.0)))
    assert found.ns == pytest.approx(1000 ** (1 - 1 / 2 ** retention.STEPS), rel=1e-5)
    assert (found.lost_ns, found.at_bound) == (1000, False)
    assert "bound" not in found.line()
    lines, _ = retention.report([found])
    assert figures("\n".join(lines)) == {"c2mos_ns": pytest.approx(found.ns, abs=0.0005)}


def test_a_written_log_of_a_run():
    # the schematic run of the TSPC flip-flop holding 1 through a high phase at mos_ff
    found = outcome((CASES / "bisection.txt").read_text(), Case("npl_dff_tspc_1", "ff", "high", 1))
    assert (found.ns, found.lost_ns, found.verdict) == (65.5249, 66.4149, "lost")
    assert found.line() == "npl_dff_tspc_1 mos_ff high stored 1: 65.525 ns (Q lost the bit at 66.415 ns)"


def test_the_worst_case_is_picked_in_either_order():
    master = Outcome(MASTER, 266.552, lost_ns=270.172, verdict="lost")
    slave = Outcome(Case("npl_dff_c2mos_1", "ff", "low", 1), 239.28, lost_ns=242.53, verdict="missed")
    bound = Outcome(Case("npl_dff_c2mos_1", "tt", "high", 0), 1000, at_bound=True)
    tspc = Outcome(Case("npl_dff_tspc_1", "ff", "high", 1), 65.525, lost_ns=66.415, verdict="lost")
    for order in ([master, slave, bound, tspc], [tspc, bound, slave, master]):
        lines, whole = retention.report(order)
        assert whole and figures("\n".join(lines)) == {"c2mos_ns": 239.28, "tspc_ns": 65.525}
        assert "npl_dff_c2mos_1 worst case: mos_ff low phase, stored 1" in lines
        assert sum("npl_dff_c2mos_1 mos_" in line for line in lines) == 3
    with pytest.raises(retention.RetentionError, match="no case"):
        retention.worst([])


def test_a_loss_at_the_shortest_phase_fails_plainly(tmp_path):
    found = outcome((CASES / "lost_at_shortest.txt").read_text())
    assert (found.ns, found.failed, found.verdict) == (1, True, "lost")
    assert found.line().endswith("lost the bit even at 1 ns, the shortest phase tried (circuit failure)")
    lines, whole = retention.report([Outcome(MASTER, 266.552, lost_ns=270.172, verdict="lost"), found])
    assert not whole and figures("\n".join(lines)) == {"c2mos_ns": 1}

    # flip-flops whose Q never leaves VSS: every case fails at 1 ns, and the run says so
    done = command(tmp_path / "stuck", CASES / "stuck_flip_flops.spice")
    assert done.returncode == 1 and "lost its bit even at the shortest phase" in done.stderr
    assert figures(done.stdout) == {"c2mos_ns": 1, "tspc_ns": 1}
    assert done.stdout.count("(circuit failure)") == 24 and done.stdout.count("missed the new value") == 12


def test_flip_flops_that_never_leak_hold_at_the_bound(tmp_path):
    done = command(tmp_path / "ideal", CASES / "switch_flip_flops.spice")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"c2mos_ns": 1000, "tspc_ns": 1000}
    assert done.stdout.count("held at the search's upper bound") == 24
    deck = (tmp_path / "ideal" / "retention" / "npl_dff_tspc_1_ff_low_1" / "deck.sp").read_text()
    assert re.search(r"(?m)^\.lib \S+/cornerMOSlv\.lib mos_ff$", deck) and "dio_ff" in deck
    assert re.search(r"(?m)^\.temp 125$", deck) and re.search(r"(?m)^\.param vdd=1\.32$", deck)


def test_a_search_that_is_unfinished_or_inconsistent_fails():
    for trials, message in (
            ([Trial(1000, "lost"), Trial(1, "held"), Trial(500, "held"), Trial(520, "lost")], "not within 2 %"),
            ([Trial(1000, "lost"), Trial(1, "held"), Trial(31.6, "held"), Trial(20, "lost")], "held but"),
            ([Trial(1, "held"), Trial(31.6, "lost")], "never tried"),
            ([Trial(1, "held")], "never tried"),
            ([Trial(1000, "lost"), Trial(31.6, "lost")], "shortest phase"),
            ([Trial(1000, "lost"), Trial(1, "held"), Trial(0.5, "held")], "outside"),
            ([Trial(1000, "held"), Trial(1200, "held")], "outside")):
        with pytest.raises(retention.RetentionError, match=message):
            outcome(log(trials))
    # a bracket of just under 2 % closes, and one just over does not
    assert outcome(log([Trial(1000, "lost"), Trial(1, "held"), Trial(500, "held"), Trial(509.99, "lost")])).ns == 500
    with pytest.raises(retention.RetentionError, match="not within"):
        outcome(log([Trial(1000, "lost"), Trial(1, "held"), Trial(500, "held"), Trial(510.01, "lost")]))


def test_missing_or_garbled_output_fails(tmp_path, monkeypatch):
    good = (CASES / "bisection.txt").read_text()
    for text, message in ((good.replace("search 1 1000 1.02\n", ""), "0 times"),
                          (good.replace("search 1 1000 1.02\n", "search 1 1000 1.02\n" * 2), "2 times"),
                          (good.replace("search 1 1000 1.02", "search 1000 1 1.02"), "no search"),
                          (good.replace("search 1 1000 1.02", "search 1 1000 1"), "no search"),
                          (good.replace("search 1 1000 1.02", "search 1 1000"), "unreadable search"),
                          (good.replace("trial 1 held", "trial 1x held"), "unreadable trial"),
                          (good.replace("trial 1 held", "trial 1 kept"), "unreadable trial"),
                          (good.replace("trial 1 held", "trial nan held"), "unreadable trial"),
                          (re.sub(r"(?m)^trial .*$", "", good), "no trial"),
                          ("", "0 times")):
        with pytest.raises(retention.RetentionError, match=message):
            outcome(text)
    cut = good[:good.index("trial 177.828")]
    with pytest.raises(retention.RetentionError, match="not within"):
        outcome(cut)

    # a run whose log lacks the search is a tool failure that names its deck
    def truncated(folder, text, *_):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        (folder / "stdout.log").write_text(cut)
        return spice.Result(folder / "deck.sp")
    monkeypatch.setattr(spice, "run", truncated)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "npl_dff_c2mos_1.spice").write_text((CASES / "stuck_flip_flops.spice").read_text())
    with pytest.raises(spice.SimulationError, match=r"deck\.sp: the search stopped"):
        retention.run_case(MASTER, retention.Source(folder=tmp_path / "cells"), tmp_path / "run")
    monkeypatch.undo()

    # netlists that are missing or hold no flip-flop give no figure
    with pytest.raises(retention.RetentionError, match="is missing"):
        retention.Source(folder=tmp_path).cell_netlist("npl_dff_c2mos_1")
    done = command(tmp_path / "empty", tmp_path / "none.spice")
    assert done.returncode == 1 and done.stdout == "" and "no netlist" in done.stderr
    other = tmp_path / "other.spice"
    other.write_text((CASES / "stuck_flip_flops.spice").read_text().replace("npl_dff_tspc_1", "npl_dff_tg_1"))
    done = command(tmp_path / "other", other)
    assert done.returncode == 1 and done.stdout == "" and "holds no subcircuit npl_dff_tspc_1" in done.stderr


def test_a_failed_simulation_fails(tmp_path):
    broken = tmp_path / "npl_dff_c2mos_1.spice"
    broken.write_text(".subckt npl_dff_c2mos_1 D CLK Q VDD VSS\nxq Q D VSS VSS nomodel w=1u l=0.13u\n.ends\n")
    with pytest.raises(spice.SimulationError, match="deck.sp"):
        retention.run_case(MASTER, retention.Source(folder=tmp_path), tmp_path / "run")


# Models and corner

def test_signoff_header_gets_the_case_corner():
    lines = retention.header("ff", signoff_header())
    models = spice.kit_ngspice() / "models"
    assert lines == [f".lib {models}/cornerMOSlv.lib mos_ff", f".lib {models}/cornerMOShv.lib mos_ff",
                     f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ",
                     f".lib {models}/cornerHBT.lib hbt_typ", f".lib {models}/cornerDIO.lib dio_ff",
                     f".include {models}/sg13g2_bondpad.lib", ".option seed=1", ".temp 125", ".param vdd=1.32", ""]
    assert retention.header("tt") == [".lib cornerMOSlv.lib mos_tt", ".temp 125", ".param vdd=1.32",
                                      f".options seed={spice.SEED}"]


def test_a_header_without_its_corner_lines_fails():
    given = signoff_header()
    for text, message in ((given.replace(".temp 125\n", ""), r"\.temp 0 times"),
                          (given.replace(".param vdd=1.08\n", ".param vdd=1.08\n.param vdd=1.2\n"), "vdd 2 times"),
                          (re.sub(r"(?m)^.*cornerMOSlv.*$", "", given), "MOS models 0 times"),
                          (given.replace("mos_ss\n.lib", "mos_ss_mismatch\n.lib", 1), "cannot set the corner"),
                          (given.replace(".param vdd=1.08", ".param vdd=1.08 vddio=3.0"), "cannot set the corner")):
        with pytest.raises(retention.RetentionError, match=message):
            retention.header("ff", text)


def test_the_sign_off_configuration_runs_the_bench_on_both_flip_flops():
    benches = tomllib.loads((ROOT / "signoff" / "naplait.toml").read_text())["bench"]
    entry = next(bench for bench in benches if bench["name"] == "retention")
    assert entry["command"].endswith("-m naplait.retention")
    assert sorted(entry["cell"]) == sorted(retention.CELLS.values()) and entry["no_corners"]


# Hand estimate at one case of the C2MOS flip-flop

SLAVE = Case("npl_dff_c2mos_1", "ff", "low", 1)


def hand_estimate(netlist: Path, folder: Path, node: str, held: int, stored: int, clock: int, data: int) -> float:
    """Phase, ns, for which a storage node keeps held, and Q stored, at mos_ff with CLK and D held. A DC run forces the
    node to each level, every other node in its held state, and takes the net leakage into it and v(Q). A
    1 MHz AC run at each level takes the node's capacitance. The node may move from its rail until Q leaves
    the 10 % band of stored, which takes the integral of C / I over that swing."""
    body = re.search(r"(?ims)^\s*\.subckt\s+npl_dff_c2mos_1\b.*?\n(.*?)^\s*\.ends", netlist.read_text())
    assert body and re.search(rf"\s{node}\s", body[1]), f"{netlist} has no node {node} in npl_dff_c2mos_1"
    count, step = 100, 0.01
    start, sign = (retention.VDD, -1) if held else (0, 1)
    lines = [f"* node {node} of npl_dff_c2mos_1 held, leakage and capacitance", *retention.header("ff"), body[1],
             f"vclk CLK 0 {{{clock} * vdd}}", f"vd D 0 {{{data} * vdd}}", "vvdd VDD 0 {vdd}", "vvss VSS 0 0",
             f"vnode {node} 0 dc {start} ac 1", f"cq Q 0 {retention.LOAD_FF:g}f",
             ".control", "set num_threads=1",
             f"let count = {count}", "let leak = vector(count)", "let out = vector(count)", "let cap = vector(count)",
             "let n = 0", "while n lt count",
             f"  let level = {start} + {sign * step} * n", "  alter vnode dc = $&level", "  op",
             f"  let leak[n] = {sign} * i(vnode)", "  let out[n] = v(Q)", "  ac lin 1 1meg 1meg",
             "  let cap[n] = real(imag(-i(vnode)) / (2 * pi * 1e6))", "  destroy all",
             "  let one = leak[n]", "  let two = out[n]", "  let three = cap[n]",
             "  echo point $&level $&one $&two $&three", "  let n = n + 1", "end", "quit", ".endc", ".end", ""]
    spice.run(folder, "\n".join(lines))
    points = np.array([[float(word) for word in line.split()[1:]]
                       for line in (folder / "stdout.log").read_text().split("\n") if line.startswith("point ")])
    assert points.shape == (count, 4)
    level, leak, out, cap = points.T
    swing = np.abs(level - start)

    # Q's edge of the band, between two levels
    edge = (1 - retention.BAND) * retention.VDD if stored else retention.BAND * retention.VDD
    past = (out < edge) if stored else (out > edge)
    assert not past[0] and past.any()
    after = int(np.argmax(past))
    share = (edge - out[after - 1]) / (out[after] - out[after - 1])
    trip = swing[after - 1] + share * (swing[after] - swing[after - 1])

    assert (leak[:after + 1] > 0).all() and (cap > 0).all()
    grid = np.linspace(0, trip, 400)
    return float(np.trapezoid(np.interp(grid, swing, cap / leak), grid)) * 1e9


def test_hand_estimate_of_the_c2mos_slave_against_the_bench(tmp_path, built):
    # The slave node s holds 0 (Q = 1) through a low phase and is charged by the off MPs2 under MPs1, which
    # is on because D = 0 puts m at 0. About 4.3 fF and 13.9 nA at 0 V, and Q leaves its band near 0.56 V.
    # The first extracted layout gave 242.5 ns on the bench and 240.3 ns by the estimate (the master node m in a
    # high phase: 281.3 ns and 249.5 ns), and the loop's sizing 277.6 ns and 274.5 ns.
    netlist = built(EXTRACTED / "npl_dff_c2mos_1.spice")
    bench = retention.run_case(SLAVE, retention.Source(folder=EXTRACTED), tmp_path / "bench")
    hand = hand_estimate(netlist, tmp_path / "hand", "s", held=0, stored=1, clock=0, data=0)
    assert not bench.at_bound and not bench.failed
    assert hand / bench.ns == pytest.approx(1, abs=0.25)
