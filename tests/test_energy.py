import subprocess
import sys
from pathlib import Path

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
