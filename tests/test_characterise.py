import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from naplait import cells, characterise, liberty, spice
from naplait.characterise import CharacterisationError, EdgeFigures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "spice"
TYPICAL = spice.corner("typ_1p20V_25C")


# Measurements on synthetic waveforms

def test_crossing_of_a_ramp():
    time = np.linspace(0, 1e-9, 11)
    volts = np.clip((time - 0.2e-9) / 0.5e-9, 0, 1) * 1.2
    assert characterise.crossing(time, volts, 0.6, True) == pytest.approx(0.45e-9)
    assert characterise.crossing(time, volts, 0.6, False) is None
    assert characterise.crossing(time, 1.2 - volts, 0.6, False) == pytest.approx(0.45e-9)
    assert characterise.crossing(time, volts, 0.6, True, stop=0.4e-9) is None
    assert characterise.crossing(time, volts, 1.3, True) is None


def test_crossing_takes_the_first_after_start():
    time = np.linspace(0, 4, 401)
    volts = 0.6 + 0.6 * np.sin(2 * np.pi * time)
    assert characterise.crossing(time, volts, 0.6, True, start=0.5) == pytest.approx(1.0, abs=1e-9)
    assert characterise.crossing(time, volts, 0.6, True, start=1.5) == pytest.approx(2.0, abs=1e-9)
    assert characterise.crossing(time, volts, 0.6, False, start=0.0) == pytest.approx(0.5, abs=1e-9)


def test_transition_of_an_exponential_edge():
    tau, vdd = 100e-12, 1.2
    time = np.linspace(0, 2e-9, 200001)
    rising = vdd * (1 - np.exp(-time / tau))
    middle, slew = characterise.transition(time, rising, vdd, True, 0, 2e-9)
    assert middle == pytest.approx(tau * math.log(2), rel=1e-6)
    assert slew == pytest.approx(tau * math.log(4), rel=1e-6)
    middle, slew = characterise.transition(time, vdd - rising, vdd, False, 0, 2e-9)
    assert slew == pytest.approx(tau * math.log(4), rel=1e-6)


def test_transition_that_stops_short_is_none():
    time = np.linspace(0, 1e-9, 101)
    stuck = np.clip(time / 0.5e-9, 0, 0.7) * 1.2
    assert characterise.transition(time, stuck, 1.2, True, 0, 1e-9) is None
    assert characterise.transition(time, np.zeros_like(time), 1.2, True, 0, 1e-9) is None


def test_charge_less_the_standing_current():
    time = np.linspace(0, 1e-9, 1001)
    amperes = np.where((time > 0.2e-9) & (time < 0.4e-9), 1e-3, 0) + 5e-9
    assert characterise.charge(time, amperes, 0, 1e-9) == pytest.approx(0.2e-12, rel=1e-2)
    with pytest.raises(CharacterisationError, match="two time points"):
        characterise.charge(time, amperes, 2e-9, 3e-9)


def test_worst_picks_the_largest_in_either_order():
    assert characterise.worst({"!B": 0.12, "B": 0.15}) == ("B", 0.15)
    assert characterise.worst({"B": 0.15, "!B": 0.12}) == ("B", 0.15)
    assert characterise.worst({"!B": 0.15, "B": 0.12}) == ("!B", 0.15)
    with pytest.raises(CharacterisationError, match="no value for B"):
        characterise.worst({"!B": 0.15, "B": None})
    with pytest.raises(CharacterisationError):
        characterise.worst({})


# Arcs and decks

def test_arcs_of_the_cells():
    found = {(plan.related, plan.when, plan.sense) for plan in characterise.arc_plans(cells.circuit("npl_xor2_1"))}
    assert found == {("A", "!B", "positive_unate"), ("A", "B", "negative_unate"),
                     ("B", "!A", "positive_unate"), ("B", "A", "negative_unate")}
    found = {(plan.related, plan.when, plan.sense) for plan in characterise.arc_plans(cells.circuit("npl_mux2_1"))}
    assert found == {("A0", "!A1&!S", "positive_unate"), ("A0", "A1&!S", "positive_unate"),
                     ("A1", "!A0&S", "positive_unate"), ("A1", "A0&S", "positive_unate"),
                     ("S", "A0&!A1", "negative_unate"), ("S", "!A0&A1", "positive_unate")}


def test_netlist_ports_must_be_the_circuits(tmp_path):
    circuit = cells.circuit("npl_xor2_1")
    characterise.check_netlist(ROOT / "spice" / "npl_xor2_1.spice", circuit)
    swapped = tmp_path / "npl_xor2_1.spice"
    swapped.write_text(".subckt npl_xor2_1 B A X VDD VSS\n.ends\n")
    with pytest.raises(CharacterisationError, match="has ports B A X"):
        characterise.check_netlist(swapped, circuit)
    swapped.write_text(".subckt npl_mux2_1 A0 A1 S X VDD VSS\n.ends\n")
    with pytest.raises(CharacterisationError, match="no subcircuit npl_xor2_1"):
        characterise.check_netlist(swapped, circuit)
    with pytest.raises(CharacterisationError, match="no netlist"):
        characterise.check_netlist(tmp_path / "absent.spice", circuit)


def test_the_input_ramp_follows_the_slew_thresholds():
    plan = characterise.schedule(0.05, 0.01)
    assert plan.ramp == pytest.approx(0.05e-9 / 0.6)
    assert plan.stop > plan.start + plan.ramp + 0.5e-9
    assert characterise.schedule(0.05, 0.01, 2).stop > plan.stop
    words = characterise.pwl(plan, 1.2, False).split()
    assert [float(word) for word in words] == pytest.approx([0, 1.2, plan.start, 1.2, plan.start + plan.ramp, 0])


def write_waves(folder: Path, slew: float, edges: dict, vdd: float = 1.2, stretch: float = 1.0) -> spice.Result:
    """wrdata files for each load: edges maps the input edge to (output start, output end) levels."""
    folder.mkdir(parents=True, exist_ok=True)
    for at, load in enumerate(characterise.LOADS):
        plan = characterise.schedule(slew, load, stretch)
        time = np.linspace(0, plan.stop, 4001)
        for edge, (first, last) in edges.items():
            rising = edge == "up"
            start = plan.start + plan.ramp / 2 + 50e-12
            shape = np.clip((time - start) / 100e-12, 0, 1)
            inputs = np.interp(time, [0, plan.start, plan.start + plan.ramp], [0, 0, vdd] if rising else [vdd, vdd, 0])
            output = first + (last - first) * shape
            rows = [" time v(a) v(x) i(vvdd) i(va)"] + [f"{t:.12e} {a:.12e} {x:.12e} -1e-9 0" for t, a, x in zip(time, inputs, output)]
            (folder / f"load{at}_{edge}.txt").write_text("\n".join(rows) + "\n")
    return spice.Result(folder / "deck.sp")


def test_measure_an_arc_from_its_waves(tmp_path):
    circuit = cells.circuit("npl_xor2_1")
    plan = characterise.arc_plans(circuit)[0]
    result = write_waves(tmp_path / "good", 0.05, {"up": (0, 1.2), "down": (1.2, 0)})
    figures, settled = characterise.measure_arc_run(result, circuit, TYPICAL, plan, 0.05, 1.0)
    assert settled
    assert figures[0]["rise"].delay == pytest.approx(0.1, abs=1e-4)
    assert figures[0]["fall"].slew == pytest.approx(0.06, abs=1e-4)

    result = write_waves(tmp_path / "short", 0.05, {"up": (0, 0.9), "down": (1.2, 0)})
    figures, settled = characterise.measure_arc_run(result, circuit, TYPICAL, plan, 0.05, 1.0)
    assert not settled
    assert figures[0]["rise"].delay is None


def test_unsettled_decks_run_again_then_fail(tmp_path, monkeypatch):
    circuit = cells.circuit("npl_xor2_1")
    plan = characterise.arc_plans(circuit)[0]
    jobs = [characterise.Job(circuit, TYPICAL, Path("x.spice"), plan, 0.05, 1.0, tmp_path / "arc")]
    settles_at = {"stretch": 2.0}

    def fake_run_all(decks, workers=None):
        stretch = jobs[0].stretch
        last = 1.2 if stretch >= settles_at["stretch"] else 0.9
        return [write_waves(Path(folder), 0.05, {"up": (0, last), "down": (1.2, 0)}, stretch=stretch) for folder, _ in decks]

    monkeypatch.setattr(spice, "run_all", fake_run_all)
    said = []
    outcome = characterise.simulate(jobs, report=said.append)
    assert jobs[0].stretch == 2.0 and len(said) == 1
    assert outcome[0].figures[0]["rise"].delay == pytest.approx(0.1, abs=1e-4)

    jobs[0].stretch, settles_at["stretch"] = 1.0, 8.0
    with pytest.raises(CharacterisationError, match="does not settle in 4 times"):
        characterise.simulate(jobs, report=said.append)


def fake_outcome(name: str, broken: tuple | None = None):
    circuit = cells.circuit(name)
    jobs = [characterise.Job(circuit, TYPICAL, Path("x.spice"), None, None, 1.0, Path("leakage"))]
    outcome = {0: characterise.Measured(Path("leakage/deck.sp"), leakage=[(when, 100.0) for when in ("!A&!B", "!A&B", "A&!B", "A&B")])}
    for plan in characterise.arc_plans(circuit):
        for slew in characterise.SLEWS:
            figures = []
            for load in characterise.LOADS:
                per_edge = {}
                for edge in ("rise", "fall"):
                    delay = None if broken == (plan.related, plan.when, slew, load, edge) else 0.05 + 0.3 * slew + 5 * load
                    per_edge[edge] = EdgeFigures(delay, 0.02 + 0.5 * slew + 8 * load, 0.003, 4e-18)
                figures.append(per_edge)
            outcome[len(jobs)] = characterise.Measured(Path(f"{plan.label}_{slew}/deck.sp"), figures=figures)
            jobs.append(characterise.Job(circuit, TYPICAL, Path("x.spice"), plan, slew, 1.0, Path(plan.label)))
    return jobs, outcome


def test_assemble_a_cell_and_refuse_a_hole():
    jobs, outcome = fake_outcome("npl_xor2_1")
    library = characterise.assemble(["npl_xor2_1"], TYPICAL, jobs, outcome, {"npl_xor2_1": 6.8})
    cell = library.cells[0]
    assert cell.inputs["A"] == pytest.approx(4e-18 / 1.2 * 1e12)
    assert [arc.when for arc in cell.arcs] == ["!B", "B", "!A", "A"]
    assert cell.arcs[0].tables["cell_rise"][2][3] == pytest.approx(0.05 + 0.3 * 0.05 + 5 * 0.01)

    jobs, outcome = fake_outcome("npl_xor2_1", broken=("B", "A", 0.1, 0.025, "fall"))
    with pytest.raises(CharacterisationError, match=r"B->X when A .*never makes its fall at slew 0.1 ns, load 0.025 pF"):
        characterise.assemble(["npl_xor2_1"], TYPICAL, jobs, outcome, {"npl_xor2_1": 6.8})


def test_library_arguments_are_checked(tmp_path):
    with pytest.raises(CharacterisationError, match="no area given for npl_mux2_1"):
        characterise.characterise_library(["npl_xor2_1", "npl_mux2_1"], ROOT / "spice", tmp_path, {"npl_xor2_1": 6.8})
    with pytest.raises(CharacterisationError, match="not characterised: npl_mux2_1"):
        characterise.characterise_library(["npl_xor2_1"], ROOT / "spice", tmp_path, {"npl_xor2_1": 6.8, "npl_mux2_1": 7.0})
    with pytest.raises(cells.UnknownCell):
        characterise.characterise_library(["npl_nand9_1"], ROOT / "spice", tmp_path, {"npl_nand9_1": 1.0})
    with pytest.raises(CharacterisationError, match="no netlist"):
        characterise.characterise_library(["npl_xor2_1"], tmp_path, tmp_path, {"npl_xor2_1": 6.8})
    assert characterise.main(["npl_xor2_1", "--netlist-dir", str(tmp_path), "--out", str(tmp_path), "--area", "npl_xor2_1=6.8"]) == 1
    for wrong in ("npl_xor2_1", "npl_xor2_1=abc", "npl_xor2_1=-2"):
        with pytest.raises(SystemExit):
            characterise.main(["npl_xor2_1", "--area", wrong])


def test_leakage_of_every_input_state(tmp_path):
    circuit = cells.circuit("npl_xor2_1")
    result = spice.run(tmp_path / "leakage", characterise.leakage_deck(circuit, TYPICAL, ROOT / "spice" / "npl_xor2_1.spice"))
    found = characterise.read_leakage(result, circuit)
    assert [when for when, _ in found] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert all(1 < watts < 1e5 for _, watts in found)


# Liberty writer and reader

def synthetic(names=("npl_xor2_1", "npl_mux2_1")) -> liberty.Library:
    library_cells = []
    for name in names:
        circuit = cells.circuit(name)
        arcs = []
        for at, plan in enumerate(characterise.arc_plans(circuit)):
            def grid(base, slope):
                return [[base + 0.01 * at + 0.3 * slew + slope * load for load in characterise.LOADS] for slew in characterise.SLEWS]
            arcs.append(liberty.Arc(plan.pin, plan.related, plan.when, plan.sense,
                                    {"cell_rise": grid(0.06, 9), "cell_fall": grid(0.05, 6),
                                     "rise_transition": grid(0.02, 10), "fall_transition": grid(0.015, 7)},
                                    {"rise_power": grid(0.003, 0), "fall_power": grid(0.004, 0)}))
        leakage = [(liberty.condition(dict(zip(circuit.inputs, map(int, f"{state:0{len(circuit.inputs)}b}")))), 100.0 + state)
                   for state in range(2 ** len(circuit.inputs))]
        library_cells.append(liberty.Cell(name, 6.8, {pin: 0.004 for pin in circuit.inputs}, dict(circuit.function), leakage, arcs))
    return liberty.Library("naplait_typ_1p20V_25C", "typ_1p20V_25C", 1.2, 25.0,
                           list(characterise.SLEWS), list(characterise.LOADS), library_cells)


def test_writer_is_byte_equal_twice(tmp_path):
    liberty.write_library(synthetic(), tmp_path / "one.lib")
    liberty.write_library(synthetic(), tmp_path / "two.lib")
    assert (tmp_path / "one.lib").read_bytes() == (tmp_path / "two.lib").read_bytes()
    text = (tmp_path / "one.lib").read_text()
    assert "date" not in text and "e-" not in text


@pytest.mark.parametrize("damage, message", [
    (lambda lib: lib.cells[0].arcs[0].tables.pop("cell_fall"), "no cell_fall"),
    (lambda lib: lib.cells[0].arcs[1].tables["cell_rise"][2].__setitem__(3, math.nan), "finite"),
    (lambda lib: lib.cells[0].arcs[1].tables["cell_rise"][2].__setitem__(3, None), "finite"),
    (lambda lib: lib.cells[0].arcs[0].energy["rise_power"].pop(), "rise_power is \\(\\d, \\d\\), not"),
    (lambda lib: lib.cells[0].arcs[0].tables["fall_transition"][0].__setitem__(0, 0.0), "slew of zero"),
    (lambda lib: setattr(lib.cells[1], "area", 0.0), "area"),
    (lambda lib: lib.cells[1].inputs.__setitem__("S", -1e-3), "pin S"),
    (lambda lib: lib.cells[1].leakage.clear(), "no leakage"),
    (lambda lib: lib.cells[0].outputs.__setitem__("X", "(A^C)"), "names C"),
    (lambda lib: lib.cells[0].arcs.clear(), "no timing arc"),
    (lambda lib: setattr(lib.cells[0].arcs[2], "sense", "non_unate"), "timing sense"),
    (lambda lib: lib.slews.reverse(), "does not rise"),
])
def test_writer_refuses_a_missing_or_garbled_figure(tmp_path, damage, message):
    library = synthetic()
    damage(library)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.write_library(library, tmp_path / "lib.lib")
    assert not (tmp_path / "lib.lib").exists()


def test_reader_tables_and_interpolation(tmp_path):
    liberty.write_library(synthetic(), tmp_path / "lib.lib")
    library = liberty.read_library(tmp_path / "lib.lib")
    (when, table), *_ = liberty.arc_tables(library, "npl_xor2_1", "X", "A", "cell_rise")
    assert when == "!B"
    assert table.at(0.05, 0.01) == pytest.approx(0.06 + 0.3 * 0.05 + 9 * 0.01)
    assert table.at(0.07, 0.004) == pytest.approx(0.06 + 0.3 * 0.07 + 9 * 0.004)
    with pytest.raises(liberty.LibertyError, match="outside"):
        table.at(0.7, 0.01)
    with pytest.raises(liberty.LibertyError, match="outside"):
        table.at(0.05, 0.0005)


def test_nearest_grid_point_from_either_side(tmp_path):
    table = liberty.Table(np.array([0.01, 0.05, 0.1]), np.array([0.001, 0.01]), np.array([[1, 2], [3, 4], [5, 6]], float))
    assert table.nearest(0.04, 0.009) == 4
    assert table.nearest(0.06, 0.002) == 3
    assert table.nearest(0.09, 0.002) == 5
    assert table.nearest(0.02, 0.008) == 2


def test_reader_refuses_a_garbled_or_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match="line 7"):
        liberty.read_library(CASES / "garbled.lib")
    with pytest.raises(liberty.LibertyError, match="no Liberty file"):
        liberty.read_library(tmp_path / "absent.lib")
    liberty.write_library(synthetic(), tmp_path / "lib.lib")
    text = (tmp_path / "lib.lib").read_text()
    (tmp_path / "cut.lib").write_text(text[: text.index("\n", len(text) // 2) + 1])
    with pytest.raises(liberty.LibertyError, match="ends inside"):
        liberty.read_library(tmp_path / "cut.lib")
    quote = text.index('"', text.index("values", text.index("cell_rise (")))
    (tmp_path / "short.lib").write_text(text[:quote + 1] + text[text.index(", ", quote) + 2:])
    with pytest.raises(liberty.LibertyError, match=f"values for a {len(characterise.SLEWS)} by {len(characterise.LOADS)} grid"):
        liberty.arc_tables(liberty.read_library(tmp_path / "short.lib"), "npl_xor2_1", "X", "A", "cell_rise")


def test_function_syntax():
    cases = {
        "A|B&C": lambda a, b, c: a | (b & c),
        "!A^B": lambda a, b, c: (1 - a) ^ b,
        "A' C": lambda a, b, c: (1 - a) & c,
        "(A+B)*!C": lambda a, b, c: (a | b) & (1 - c),
        "((A&!C)|(B&C))": lambda a, b, c: b if c else a,
    }
    for text, truth in cases.items():
        tree = liberty.parse_function(text)
        for a, b, c in np.ndindex(2, 2, 2):
            assert liberty.evaluate(tree, {"A": a, "B": b, "C": c}) == truth(a, b, c), text
    for garbled in ("A&", "(A|B", "A)|B", "", "A#B"):
        with pytest.raises(liberty.LibertyError):
            liberty.parse_function(garbled)


def read_by_tools(path: Path, scratch: Path) -> None:
    script = scratch / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    said = done.stdout + done.stderr
    assert done.returncode == 0, said
    assert "CELLS 0" not in said and "CELLS" in said, said
    assert not [line for line in said.split("\n") if "warning" in line.lower() or "error" in line.lower()], said
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "warning" not in (done.stdout + done.stderr).lower()


def test_opensta_and_yosys_read_the_written_library(tmp_path):
    liberty.write_library(synthetic(), tmp_path / "naplait.lib")
    read_by_tools(tmp_path / "naplait.lib", tmp_path)


def test_opensta_complains_of_a_garbled_library(tmp_path):
    with pytest.raises(AssertionError):
        read_by_tools(CASES / "garbled.lib", tmp_path)
