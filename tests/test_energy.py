import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from naplait import cells, characterise, energy, liberty, spice
from naplait.circuit import Circuit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "energy"
TYPICAL = spice.corner("typ_1p20V_25C")
LIBRARY = ROOT / "build" / "lib" / "naplait_typ_1p20V_25C.lib"
PATCH = ROOT / "tests" / "faults" / "load_energy_on_fall.patch"

# The point of the edge-by-edge comparison; its two edges lie 12 fJ apart in the built library
CELL, RELATED, SIDE = "npl_xor2_1", "A", {"B": 0}
SLEW_NS, LOAD_PF = 0.05, 0.01
TOLERANCE_PJ, TOLERANCE_SHARE = 0.0003, 0.03


def _library(values: list[list[float]], vdd: float = 1.2, kind: str = "rise_power") -> liberty.Group:
    rows = ", \\\n".join(f'"{", ".join(str(value) for value in row)}"' for row in values)
    text = f"""library (probe) {{
  nom_voltage : {vdd};
  power_lut_template (energy_2x3) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.001, 0.01, 0.06");
  }}
  cell (probe_1) {{
    pin (X) {{
      direction : output;
      internal_power () {{
        related_pin : "A";
        {kind} (energy_2x3) {{
          values ({rows});
        }}
      }}
    }}
  }}
}}
"""
    return liberty.parse_library(text)


def _flat(first: float, step: float) -> list[list[float]]:
    """Two slews; the second load step of the first row climbs by step pJ."""
    return [[first, first, first + step], [first, first, first]]


# Change with load

def test_a_step_just_past_a_quarter_of_vdd_squared_is_found():
    limit = energy.SLOPE_SHARE * 1.2 ** 2 * 0.05     # pJ over the 0.01 to 0.06 pF step
    assert energy.load_slopes(_library(_flat(0.01, limit * 0.999))) == []
    found = energy.load_slopes(_library(_flat(0.01, limit * 1.001)))
    assert [(slope.related, slope.table, slope.slew, slope.loads) for slope in found] == [("A", "rise_power", 0.05, (0.01, 0.06))]
    assert found[0].volts2 == pytest.approx(energy.SLOPE_SHARE * 1.44 * 1.001)


def test_a_falling_entry_counts_as_much_as_a_rising_one():
    limit = energy.SLOPE_SHARE * 1.2 ** 2 * 0.05
    assert energy.load_slopes(_library(_flat(0.01, -limit * 0.999), kind="fall_power")) == []
    assert len(energy.load_slopes(_library(_flat(0.01, -limit * 1.001), kind="fall_power"))) == 1


def test_the_steepest_step_comes_first_in_either_order():
    for rows in ([[0, 0.01, 0.1], [0, 0, 0]], [[0, 0, 0], [0, 0.01, 0.1]]):
        found = energy.load_slopes(_library(rows), share=0.1)
        assert len(found) == 2 and abs(found[0].volts2) > abs(found[1].volts2)
        assert found[0].loads == (0.01, 0.06) and found[0].volts2 == pytest.approx(0.09 / 0.05)
        assert found[1].loads == (0.001, 0.01) and found[1].volts2 == pytest.approx(0.01 / 0.009)


def test_a_library_without_voltage_or_energy_cannot_be_judged():
    library = _library(_flat(0.01, 0))
    library.attributes.pop("nom_voltage")
    with pytest.raises(energy.EnergyError, match="nom_voltage"):
        energy.load_slopes(library)
    library = _library(_flat(0.01, 0))
    library.groups = [group for group in library.groups if group.kind != "cell"]
    with pytest.raises(energy.EnergyError, match="no internal energy"):
        energy.load_slopes(library)


def test_garbled_energy_values_fail():
    library = _library([[0.01, "x", 0.01], [0.01, 0.01, 0.01]])
    with pytest.raises(liberty.LibertyError):
        energy.load_slopes(library)


# The measurement against a hand calculation

SWITCH = Circuit("swbuf", ["A"], ["X"], {"X": "A"}, [])


def test_switch_buffer_energies_by_hand(tmp_path):
    # rise: the 2 fF inner node takes C V^2 from VDD, the load's C V^2 is taken off, the 1.44 uW leak is
    # taken off over the window; fall: nothing is drawn from VDD but the leak
    found = energy.arc_energies(SWITCH, TYPICAL, CASES / "switch_buffer.spice", "A", {}, SLEW_NS, LOAD_PF, tmp_path)
    assert found["rise"] == pytest.approx(2e-15 * 1.44 * 1e12, rel=0.01)
    assert found["fall"] == pytest.approx(0.0, abs=2e-5)


def test_a_garbled_or_missing_measure_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    with pytest.raises(spice.SimulationError):
        spice.parse(deck, "supply = -1.2e-14\nError: no such vector v(x)\n", "", 0)
    result = spice.parse(deck, "supply = -1.2e-14\nbefore = 0\nafter = 1.2\n", "", 0)
    with pytest.raises(spice.SimulationError, match="no standing"):
        energy.edge_energy(result, TYPICAL, LOAD_PF)
    result = spice.parse(deck, "supply = -1.2e-14\nmeas tran before find v(x) at=3e-10 failed!\nafter = 1.2\nstanding = 0\n", "", 0)
    with pytest.raises(energy.EnergyError, match="no before"):
        energy.edge_energy(result, TYPICAL, LOAD_PF)
    result = spice.parse(deck, "supply = -1.2e-14\nbefore = 0\nafter = 0.7\nstanding = 0\n", "", 0)
    with pytest.raises(energy.EnergyError, match="rail to rail"):
        energy.edge_energy(result, TYPICAL, LOAD_PF)


def test_sign_of_the_supply_charge():
    deck = Path("deck.sp")
    # 20 fC delivered in the window less 1 nA of leakage over it, at 1.2 V, with 10 fF charged on the rise
    rise = spice.parse(deck, f"supply = -2e-14\nbefore = 0\nafter = 1.2\nstanding = -1e-9\n", "", 0)
    expected = 1.2 * (2e-14 - 1e-9 * energy.WINDOW) - 0.01e-12 * 1.44
    assert energy.edge_energy(rise, TYPICAL, LOAD_PF) == ("rise", pytest.approx(expected * 1e12))
    fall = spice.parse(deck, f"supply = -2e-14\nbefore = 1.2\nafter = 0\nstanding = -1e-9\n", "", 0)
    assert energy.edge_energy(fall, TYPICAL, LOAD_PF) == ("fall", pytest.approx(1.2 * (2e-14 - 1e-9 * energy.WINDOW) * 1e12))


# The built library

def edge_mismatches(library: liberty.Group, measured: dict[str, float]) -> list[str]:
    """Each edge's table entry at the point against its own run."""
    groups = [group for group in library.one("cell", CELL).one("pin", "X").all("internal_power")
              if group.get("related_pin") == RELATED and group.get("when") == liberty.condition(SIDE)]
    if len(groups) != 1:
        return [f"{len(groups)} internal_power groups for {RELATED} when {liberty.condition(SIDE)}"]
    found = []
    for edge in ("rise", "fall"):
        entry = liberty.table(groups[0].one(f"{edge}_power", "energy_7x6"), library).at(SLEW_NS, LOAD_PF)
        if abs(entry - measured[edge]) > max(TOLERANCE_PJ, TOLERANCE_SHARE * abs(measured[edge])):
            found.append(f"{edge}: table {entry * 1e3:.3f} fJ, run {measured[edge] * 1e3:.3f} fJ")
    return found


@pytest.fixture(scope="module")
def measured(tmp_path_factory, built):
    netlist = built(ROOT / "build" / "extracted" / f"{CELL}.spice")
    folder = tmp_path_factory.mktemp("edges")
    return energy.arc_energies(cells.circuit(CELL), TYPICAL, netlist, RELATED, SIDE, SLEW_NS, LOAD_PF, folder)


def test_each_edge_agrees_with_its_own_run(measured, built):
    assert edge_mismatches(liberty.read_library(built(LIBRARY)), measured) == []


@pytest.mark.parametrize("corner", sorted(spice.CORNERS))
def test_no_entry_holds_the_load_energy(built, corner):
    path = built(ROOT / "build" / "lib" / f"naplait_{corner}.lib")
    assert energy.load_slopes(liberty.read_library(path)) == []


def test_swapped_or_doubled_entries_fail(measured, built):
    library = liberty.read_library(built(LIBRARY))
    swapped = {"rise": measured["fall"], "fall": measured["rise"]}
    assert len(edge_mismatches(library, swapped)) == 2
    for edge in ("rise", "fall"):
        assert len(edge_mismatches(library, measured | {edge: measured[edge] * 2})) == 1


# The planted fault: the load's C V^2 taken off the fall instead of the rise

@pytest.fixture(scope="module")
def planted(tmp_path_factory, built):
    netlist = built(ROOT / "build" / "extracted")
    copy = tmp_path_factory.mktemp("planted")
    for part in ("naplait", "signoff", "sizing"):
        subprocess.run(["cp", "-r", str(ROOT / part), str(copy / part)], check=True)
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    script = ("import sys, naplait.characterise as c; assert c.__file__.startswith(sys.argv[1]), c.__file__; "
              "sys.exit(c.main(sys.argv[2:]))")
    done = subprocess.run([sys.executable, "-c", script, str(copy), CELL, "--corner", TYPICAL.name,
                           "--netlist-dir", str(netlist), "--out", str(copy / "lib"), "--sim-dir", str(copy / "sim"),
                           "--area", f"{CELL}=1"], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return liberty.read_library(copy / "lib" / LIBRARY.name)


def test_the_planted_fault_fails_both_checks(planted, measured):
    assert len(edge_mismatches(planted, measured)) == 2
    steep = energy.load_slopes(planted)
    assert {slope.table for slope in steep} == {"rise_power", "fall_power"}
    assert all(abs(slope.volts2 / 1.44 - (1 if slope.table == "rise_power" else -1)) < 0.1 for slope in steep)


# Energy per bit of a combinational cell

# Charges are compared with abs=0, since pytest.approx would otherwise allow 1 pC, far more than any of them

SWITCH_XOR = Circuit("swxor", ["A", "B"], ["X"], {"X": "(A^B)"}, [])
SWITCH_DRIVER = {"driver": "swinv", "driver_netlist": CASES / "switch_inverter.spice"}
XOR_NETLIST = ROOT / "build" / "extracted" / "npl_xor2_1.spice"
MUX_NETLIST = ROOT / "build" / "extracted" / "npl_mux2_1.spice"
TYPICAL_LIBRARY = ROOT / "lib" / "naplait_typ_1p20V_25C.lib"

# The Liberty's internal energies at the point nearest the drive, summed over the bit times in which
# exactly one input moves the output, must come within this share of the run, rises and falls apart
HAND_SHARE = 0.05
# The load must take C V on each rise of the expected output to within this share
LOAD_SHARE = 0.01


def _shifted(bits: list[int] | tuple[int, ...], shift: int) -> list[int]:
    return [*bits[shift:], *bits[:shift]]


def test_each_input_takes_its_own_phase_of_the_sequence():
    assert energy.phases(2) == (0, 63) and energy.phases(3) == (0, 42, 84)
    plan = energy.GatePlan.prbs7(["A", "B"], 127)
    a, b = plan.bits
    sequence = energy.prbs7(plan.length)
    assert list(a) == sequence and list(b) == energy.prbs7(63 + plan.length)[63:]
    assert b[:127] == tuple(_shifted(sequence[:127], 63))
    assert a != b and any(x == y for x, y in zip(a, b))

    # the XOR of two phases is a third phase, so X of XOR2 moves as often as each input
    xor = [x ^ y for x, y in zip(a, b)]
    assert any(xor[:127] == _shifted(sequence[:127], shift) for shift in range(1, 127))
    assert plan.transitions(xor) == plan.transitions(a) == plan.transitions(b) == 64

    mux = energy.GatePlan.prbs7(["A0", "A1", "S"], 16)
    assert len(set(mux.bits)) == 3 and mux.bits[2] == tuple(energy.prbs7(84 + 24)[84:])


def test_the_deck_drives_each_input_with_its_own_bits(tmp_path):
    plan = energy.GatePlan.prbs7(["A", "B"], 16)
    deck = energy.gate_deck(SWITCH_XOR, TYPICAL, CASES / "switch_xor2.spice", plan, {}, **SWITCH_DRIVER)
    sources = {line.split()[0]: line.split("pwl(")[1] for line in deck.replace("\n+ ", " ").split("\n")
               if line.startswith("vin_")}
    assert set(sources) == {"vin_a", "vin_b"} and sources["vin_a"] != sources["vin_b"]
    assert "xdut pin_a pin_b out_x vdd_cell vss swxor" in deck


@pytest.mark.parametrize("other", ["same", "complement"])
def test_equal_or_complementary_inputs_are_refused(other):
    bits = tuple(energy.prbs7(12))
    twin = bits if other == "same" else tuple(1 - bit for bit in bits)
    with pytest.raises(ValueError, match="same" if other == "same" else "complementary"):
        energy.GatePlan(("A", "B"), (bits, twin), 2)
    # one bit apart is enough
    energy.GatePlan(("A", "B"), (bits, (1 - twin[0], *twin[1:])), 2)
    energy.GatePlan(("A", "B"), ((1 - bits[0], *bits[1:]), twin), 2)


def test_a_plan_without_whole_bit_times_or_with_unequal_sequences_is_refused():
    bits = tuple(energy.prbs7(12))
    with pytest.raises(ValueError):
        energy.GatePlan(("A", "B"), (bits, bits[1:]), 2)
    with pytest.raises(ValueError):
        energy.GatePlan(("A",), (bits, bits[::-1]), 2)
    with pytest.raises(ValueError):
        energy.GatePlan(("A", "B"), (bits, bits[::-1]), 12)
    with pytest.raises(ValueError):
        energy.GatePlan(("A", "B"), (bits, bits[::-1]), 0)


def test_energy_per_bit_of_a_switch_xor_by_hand(tmp_path):
    # per bit time: each 2 fF pin rises on 32 of 127 bit times, and so does the 10 fF load, because X is
    # itself a phase of the sequence; each rise takes C V^2 from the supply and nothing else does
    found = energy.gate_energy(SWITCH_XOR, TYPICAL, CASES / "switch_xor2.spice", tmp_path / "run", **SWITCH_DRIVER)
    vdd, share = TYPICAL.vdd, 32 / 127
    assert (found.cycles, found.edges, found.output_rises) == (127, {"A": 64, "B": 64}, 32)
    assert found.per_cycle == pytest.approx(share * (2 + 2 + 10) * vdd ** 2, rel=0.02)
    per_cycle = {name: charge / found.cycles * 1e15
                 for name, charge in (("gate", found.gate), ("load", found.load), *found.drivers.items())}
    assert per_cycle == pytest.approx({"gate": share * 10 * vdd, "load": share * 10 * vdd,
                                       "A": share * 2 * vdd, "B": share * 2 * vdd}, rel=0.02)
    assert found.pins == pytest.approx(found.drivers, rel=0.01, abs=0)
    assert found.supply == pytest.approx(found.gate + sum(found.drivers.values()), rel=1e-6, abs=0)


def known_run(folder: Path, plan: energy.GatePlan, rows: list[list] | None = None) -> spice.Result:
    """A run whose table holds X right at every bit and 1 uA from the supply into the cell."""
    folder.mkdir()
    probes = energy.gate_probes(plan.pins, "X")
    if rows is None:
        time = np.linspace(0, plan.stop, 4000)
        x = np.zeros_like(time)
        for moment, bit in zip(plan.samples(), plan.expected("(A^B)")):
            x[time > moment - plan.period / 2] = bit * TYPICAL.vdd
        rows = [[t, v, -1e-6, 1e-6, *[0] * (len(probes) - 3)] for t, v in zip(time, x)]
    (folder / energy.BIT_TABLE).write_text("\n".join(["time " + " ".join(probes), *(" ".join(map(str, row)) for row in rows)]))
    return spice.Result(folder / "deck.sp")


def test_energy_by_hand_from_a_known_table(tmp_path):
    plan = energy.GatePlan.prbs7(["A", "B"], 10, skip=2)
    found = energy.read_gate_energy(known_run(tmp_path / "run", plan), plan, TYPICAL, SWITCH_XOR)
    assert found.supply == pytest.approx(1e-6 * 10 * plan.period, abs=0) == pytest.approx(found.gate, abs=0)
    assert found.per_cycle == pytest.approx(1e-6 * plan.period * TYPICAL.vdd * 1e15)
    assert found.load == found.drivers["A"] == found.pins["B"] == 0


def test_missing_or_garbled_gate_output_fails(tmp_path):
    plan = energy.GatePlan.prbs7(["A", "B"], 10, skip=2)
    columns = 1 + len(energy.gate_probes(plan.pins, "X"))
    (tmp_path / "missing").mkdir()
    with pytest.raises(spice.SimulationError, match="wrote no"):
        energy.read_gate_energy(spice.Result(tmp_path / "missing" / "deck.sp"), plan, TYPICAL, SWITCH_XOR)
    garbled = known_run(tmp_path / "garbled", plan, [[0, 0, "x", *[0] * (columns - 3)]] * 3)
    with pytest.raises(spice.SimulationError, match="unreadable"):
        energy.read_gate_energy(garbled, plan, TYPICAL, SWITCH_XOR)
    narrow = known_run(tmp_path / "narrow", plan, [[t, 0, 0, 0, 0, 0] for t in (0, 1e-9, 2e-9)])
    with pytest.raises(spice.SimulationError, match="unreadable"):
        energy.read_gate_energy(narrow, plan, TYPICAL, SWITCH_XOR)
    short = known_run(tmp_path / "short", plan, [[t, *[0] * (columns - 1)] for t in (0, 1e-9, plan.samples()[-1] - 1e-12)])
    with pytest.raises(spice.SimulationError, match="not over the window"):
        energy.read_gate_energy(short, plan, TYPICAL, SWITCH_XOR)


def test_an_output_just_outside_its_margin_is_wrong(tmp_path):
    plan = energy.GatePlan.prbs7(["A", "B"], 10, skip=2)
    result = known_run(tmp_path / "run", plan)
    path = result.folder / energy.BIT_TABLE
    lines = path.read_text().split("\n")
    limit = energy.BIT_MARGIN * TYPICAL.vdd

    def shifted(by: float) -> str:
        return "\n".join([lines[0], *(" ".join([line.split()[0], repr(float(line.split()[1]) + by), *line.split()[2:]])
                                      if float(line.split()[1]) == 0 else line for line in lines[1:])])
    path.write_text(shifted(limit * 0.99))
    energy.read_gate_energy(result, plan, TYPICAL, SWITCH_XOR)
    path.write_text(shifted(limit * 1.01))
    with pytest.raises(energy.WrongOutput, match="wrong or unsettled"):
        energy.read_gate_energy(result, plan, TYPICAL, SWITCH_XOR)


@pytest.mark.parametrize("fault", ["inverted", "stuck"])
def test_a_cell_with_a_wrong_output_fails(tmp_path, fault):
    # WrongOutput is what the sizing loop takes for the candidate's failure rather than the tool's
    with pytest.raises(energy.WrongOutput, match="X is wrong or unsettled"):
        energy.energy_per_bit("npl_xor2_1", TYPICAL, CASES / f"xor2_{fault}.spice", tmp_path / "run", cycles=4)


def test_a_netlist_without_the_cell_or_a_wrong_kit_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="no subcircuit npl_xor2_1"):
        energy.energy_per_bit("npl_xor2_1", TYPICAL, CASES / "switch_xor2.spice", tmp_path / "run", cycles=4)
    with pytest.raises(energy.EnergyError, match="no netlist"):
        energy.energy_per_bit("npl_xor2_1", TYPICAL, tmp_path / "nothing.spice", tmp_path / "run", cycles=4)
    two_inputs = Circuit("swbuf", ["A", "B"], ["X"], {"X": "(A^B)"}, [])
    with pytest.raises(energy.EnergyError, match="no port B"):
        energy.gate_energy(two_inputs, TYPICAL, CASES / "switch_buffer.spice", tmp_path / "run", cycles=4)
    with pytest.raises(spice.KitError, match="nokit"):
        energy.energy_per_bit("npl_xor2_1", TYPICAL, CASES / "xor2_stuck.spice", tmp_path / "run", cycles=4, kit="nokit")


def test_library_cells_take_their_own_path(monkeypatch):
    calls = []
    monkeypatch.setattr(energy, "bit_energy", lambda cell, *rest, **options: calls.append(("bit", cell)))
    monkeypatch.setattr(energy, "gate_energy", lambda circuit, *rest, **options: calls.append(("gate", circuit.name)))
    for cell in ("npl_xor2_1", "npl_mux2_1", "npl_dff_tg_1", "sg13g2_dfrbpq_1"):
        energy.cell_energy(cell, TYPICAL, Path("unused.spice"), Path("unused"))
    assert calls == [("gate", "npl_xor2_1"), ("gate", "npl_mux2_1"), ("bit", "npl_dff_tg_1"), ("bit", "sg13g2_dfrbpq_1")]


def test_the_command_prints_the_figure_or_fails(tmp_path, built):
    command = [sys.executable, "-m", "naplait.energy", "npl_mux2_1"]
    done = subprocess.run([*command, str(built(MUX_NETLIST)), "--cycles", "2", "--folder", str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.split("\n") if line]
    assert names[:2] == ["energy_per_bit_fj", "supply_fc"] and "s_pin_fc" in names and "x_rises" in names
    done = subprocess.run([*command, str(CASES / "switch_xor2.spice"), "--folder", str(tmp_path / "bad")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "no subcircuit" in done.stderr and done.stdout == ""


def test_energy_per_bit_of_the_mux(tmp_path, built):
    found = energy.gate_energy(cells.circuit("npl_mux2_1"), TYPICAL, built(MUX_NETLIST), tmp_path / "run", cycles=16)
    plan = energy.GatePlan.prbs7(["A0", "A1", "S"], 16)
    assert found.output_rises == len(plan.rises(plan.expected("((A0&!S)|(A1&S))"))) > 0
    assert found.load == pytest.approx(found.output_rises * energy.BIT_LOAD * TYPICAL.vdd, rel=LOAD_SHARE, abs=0)
    assert found.supply == pytest.approx(found.gate + sum(found.drivers.values()), rel=1e-4, abs=0)
    assert all(found.drivers[pin] > found.pins[pin] > 0 for pin in plan.pins)


# The figure of npl_xor2_1 against a hand sum over the typical Liberty

@pytest.fixture(scope="module")
def xor_run(tmp_path_factory, built):
    """The figure's run of npl_xor2_1, and its table."""
    folder = tmp_path_factory.mktemp("xor_figure")
    circuit = cells.circuit("npl_xor2_1")
    found = energy.gate_energy(circuit, TYPICAL, built(XOR_NETLIST), folder)
    plan = energy.GatePlan.prbs7(circuit.inputs, energy.PRBS7_CYCLES)
    data = spice.Result(folder / "deck.sp").table(energy.BIT_TABLE, 1 + len(energy.gate_probes(plan.pins, "X")))
    return found, plan, data


def bit_time_energies(plan: energy.GatePlan, data: np.ndarray) -> list[float]:
    """fJ that the cell's VDD pin and the pins that rise draw in each bit time of the window."""
    time, count = data[:, 0], len(plan.pins)
    found = []
    for k in range(plan.skip, plan.length):
        start, stop = plan.change(k) - plan.period / 2, plan.change(k) + plan.period / 2
        columns = [3, *(5 + count + n for n, bits in enumerate(plan.bits) if bits[k] > bits[k - 1])]
        found.append(sum(energy.window_charge(time, data[:, column], start, stop) for column in columns) * TYPICAL.vdd * 1e15)
    return found


def hand_mismatches(library: liberty.Group, plan: energy.GatePlan, measured: list[float],
                    load_edge: str = "rise") -> list[str]:
    """A hand sum over the Liberty against the run, over the bit times in which exactly one input moves X: the arc's
    internal energy, C V^2 of the load on each edge of load_edge, and C V^2 of the pin's Liberty capacitance
    when the pin rises, nearest 50 ps and 10 fF. Bit times in which A and B move together have no arc."""
    cell = library.one("cell", "npl_xor2_1")
    groups = cell.one("pin", "X").all("internal_power")
    expected = plan.expected("(A^B)")
    vdd = TYPICAL.vdd
    sums = {"rise": [0.0, 0.0], "fall": [0.0, 0.0]}
    for at, k in enumerate(range(plan.skip, plan.length)):
        levels, before = plan.levels(k), plan.levels(k - 1)
        moved = [pin for pin in plan.pins if levels[pin] != before[pin]]
        if len(moved) != 1:
            continue
        pin, edge = moved[0], "rise" if expected[k] else "fall"
        when = liberty.condition({other: level for other, level in levels.items() if other != pin})
        group = [entry for entry in groups if entry.get("related_pin") == pin and entry.get("when") == when]
        if len(group) != 1:
            return [f"{len(group)} internal_power groups for {pin} when {when}"]
        internal = liberty.table(group[0].one(f"{edge}_power", "energy_7x6"), library).nearest(SLEW_NS, LOAD_PF)
        hand = internal * 1e3 + (LOAD_PF * 1e3 * vdd ** 2 if edge == load_edge else 0.0)
        if levels[pin]:
            hand += float(cell.one("pin", pin).get("capacitance")) * 1e3 * vdd ** 2
        sums[edge][0] += hand
        sums[edge][1] += measured[at]
    return [f"X {edge}: hand {hand:.1f} fJ, run {run:.1f} fJ" for edge, (hand, run) in sums.items()
            if not abs(hand - run) <= HAND_SHARE * run]


def test_the_load_takes_c_v_on_each_rise_of_x(xor_run):
    found, plan, data = xor_run
    charge = 32 * energy.BIT_LOAD * TYPICAL.vdd
    assert found.output_rises == 32
    assert found.load == pytest.approx(charge, rel=LOAD_SHARE, abs=0)
    assert found.load != pytest.approx(2 * charge, rel=LOAD_SHARE, abs=0)

    # taken over the falls of X instead, the same charge comes out
    falls = plan.rises([1 - bit for bit in plan.expected("(A^B)")])
    swapped = sum(energy.window_charge(data[:, 0], data[:, 4], plan.change(k) - plan.period / 2,
                                       plan.change(k) + plan.period / 2) for k in falls)
    assert len(falls) == 32 and swapped == pytest.approx(-charge, rel=LOAD_SHARE, abs=0)


def test_the_figure_of_the_xor_agrees_with_the_liberty_by_hand(xor_run):
    found, plan, data = xor_run
    measured = bit_time_energies(plan, data)
    assert hand_mismatches(liberty.read_library(TYPICAL_LIBRARY), plan, measured) == []
    # the bit times add up to the cell's and the pins' share of the figure
    assert sum(measured) == pytest.approx((found.gate + sum(found.pins.values())) * TYPICAL.vdd * 1e15, rel=1e-6)


def _edited(change) -> liberty.Group:
    library = liberty.read_library(TYPICAL_LIBRARY)
    for group in library.one("cell", "npl_xor2_1").one("pin", "X").all("internal_power"):
        change(group)
    return library


def _swap(group: liberty.Group) -> None:
    for entry in group.groups:
        entry.kind = {"rise_power": "fall_power", "fall_power": "rise_power"}.get(entry.kind, entry.kind)


def _double(group: liberty.Group) -> None:
    for entry in group.groups:
        values = entry.attributes["values"][0]
        entry.attributes["values"] = [", ".join(str(2 * float(word)) for word in values.replace(",", " ").split())]


def test_a_swapped_or_doubled_hand_sum_fails(xor_run):
    _, plan, data = xor_run
    measured = bit_time_energies(plan, data)
    # the falls lose the most when the edges swap, since every rise carries the load's C V^2 as well
    assert [line.split(":")[0] for line in hand_mismatches(_edited(_swap), plan, measured)] == ["X fall"]
    assert len(hand_mismatches(_edited(_double), plan, measured)) == 2
    assert len(hand_mismatches(liberty.read_library(TYPICAL_LIBRARY), plan, measured, load_edge="fall")) == 2
    assert len(hand_mismatches(liberty.read_library(TYPICAL_LIBRARY), plan, [2 * value for value in measured])) == 2
