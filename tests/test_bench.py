"""The configuration's benches as our runner composes and reads them."""

from pathlib import Path

import pytest

from naplait import bench, spice

ROOT = Path(__file__).resolve().parent.parent
SLOW = spice.corner("slow_1p08V_125C")


def test_the_configuration_names_each_bench_and_post_step():
    found = bench.load()
    assert {"xor2", "mux2", "dff_tg", "dff_c2mos", "dff_tspc", "prbs7_path"} <= set(found)
    assert (found["dff_tg"].post, found["prbs7_path"].post, found["xor2"].post) == ("overhead", "period", None)
    assert found["prbs7_path"].cells(["npl_xor2_1", "npl_mux2_1", "npl_dff_tg_1", "npl_nokit"]) == \
        ["npl_xor2_1", "npl_mux2_1", "npl_dff_tg_1"]


def test_a_deck_keeps_its_title_and_gets_a_run_only_where_it_has_no_control_block():
    found = bench.load()
    netlist = ROOT / "build" / "extracted" / "npl_xor2_1.spice"
    text = bench.compose(found["xor2"], SLOW, [netlist])
    lines = text.split("\n")
    assert lines[0] == found["xor2"].text().split("\n")[0]
    assert ".lib cornerMOSlv.lib mos_ss" in lines and f'.include "{netlist}"' in lines
    assert lines.count(".control") == 1 and "run" in lines and lines[-2] == ".end"
    assert bench.compose(found["dff_tg"], SLOW, [netlist]).count(".control") == 1


def test_an_unknown_post_step_or_a_missing_deck_is_refused(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "x"\ndeck = "x.sp"\npost = "python -m naplait.searches nokit"\n')
    with pytest.raises(bench.BenchError, match="unknown post step"):
        bench.load(config, tmp_path)
    config.write_text('[[bench]]\nname = "x"\ndeck = "x.sp"\n')
    with pytest.raises(bench.BenchError, match="no deck"):
        bench.load(config, tmp_path)["x"].text()
    config.write_text('[[bench]]\nname = "x"\n')
    with pytest.raises(bench.BenchError, match="bench x of .* has no deck"):
        bench.load(config, tmp_path)
    config.write_text("[[bench]\n")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.load(config, tmp_path)


def test_a_command_bench_is_left_to_its_command(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "r"\ncommand = "python -m naplait.retention"\n'
                      '[[bench]]\nname = "x"\ndeck = "x.sp"\n')
    assert list(bench.load(config, tmp_path)) == ["x"]
    assert "retention" not in bench.load() and "dff_tspc" in bench.load()


def fake_run(stdout: str, values: dict | None = None):
    def run(folder, text):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        (folder / "stdout.log").write_text(stdout)
        (folder / "stderr.log").write_text("")
        return spice.Result(folder / "deck.sp", values=dict(values or {}))
    return run


def sweep(rise: float, fall: float) -> str:
    lines = []
    for edge, floor in (("rise", rise), ("fall", fall)):
        lines += [f"point {edge} {setup:g} {floor + abs(setup - 60) + setup:g}" for setup in range(40, 81)]
    return "\n".join(lines)


def test_a_garbled_search_output_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run("point rise 40 3x5.0\npoint fall 40 300\n"))
    with pytest.raises(spice.SimulationError, match="deck.sp.*cannot be read"):
        bench.run(bench.load()["dff_tg"], SLOW, [], tmp_path / "run")


def test_a_capture_that_never_comes_is_a_circuit_failure(tmp_path, monkeypatch):
    missed = "\n".join(f"point {edge} {setup} missed" for edge in ("rise", "fall") for setup in range(0, 400, 20))
    monkeypatch.setattr(spice, "run", fake_run(missed))
    with pytest.raises(bench.CircuitFailure, match="never took the new value"):
        bench.run(bench.load()["dff_tg"], SLOW, [], tmp_path / "run")


def test_a_measure_that_never_crossed_is_a_circuit_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run("", {"a_blo_rise": 1e-10, "delay_ps": None}))
    with pytest.raises(bench.CircuitFailure, match="delay_ps never crossed"):
        bench.run(bench.load()["xor2"], SLOW, [], tmp_path / "run")


@pytest.mark.parametrize("rise, fall, worse", [(250.0, 270.0, 270.0), (270.0, 250.0, 270.0)])
def test_settled_clock_to_q_takes_the_worse_edge(rise, fall, worse):
    # at the sweep's largest set-up (80 ps) D to Q is floor + 20 + 80, so clock to Q is floor + 20
    assert bench.settled_clock_to_q(sweep(rise, fall)) == pytest.approx(worse + 20)


def test_a_least_delay_the_search_could_not_pin_down_is_a_circuit_failure(tmp_path, monkeypatch):
    coarse = "\n".join(f"point {edge} {setup} {400 + abs(setup - 100)}" for edge in ("rise", "fall")
                       for setup in range(0, 401, 20))
    monkeypatch.setattr(spice, "run", fake_run(coarse))
    with pytest.raises(bench.CircuitFailure, match="40 ps apart, over 0.5 ps"):
        bench.run(bench.load()["dff_tg"], SLOW, [], tmp_path / "run")
