"""The flip-flop's Liberty against D-to-Q runs of our own, one D edge at a time."""

from pathlib import Path

import numpy as np
import pytest

from naplait import cells, energy, liberty, sequential, spice
from naplait.characterise import _fixture, node

ROOT = Path(__file__).resolve().parent.parent
CELL = "npl_dff_tg_1"
TYPICAL = spice.corner("typ_1p20V_25C")
# Points of both the constraint grid and the delay grid, (data slew, clock slew) in ns: one on the
# diagonal and one off it, where a transposed table shows
POINTS = ((0.1, 0.1), (0.6, 0.01))
LOAD_PF = 0.01

# D to Q at the Liberty's set-up must come to the set-up plus the clock to Q that the set-up allows
TOLERANCE_PS = 1.0


def predicted(library: liberty.Group, edge: str, point: tuple[float, float], cell: str = CELL) -> tuple[float, float]:
    """(set-up, D to Q) in ps: D at the set-up, Q pushed out as far as the set-up allows."""
    data_slew, clock_slew = point
    setup = liberty.constraint_tables(library, cell, "D", "setup_rising")[edge].at(data_slew, clock_slew) * 1e3
    arcs = dict(liberty.arc_tables(library, cell, "Q", "CLK", f"cell_{edge}"))
    clock_to_q = arcs["1"].at(clock_slew, LOAD_PF) * 1e3
    return setup, setup + sequential.PUSH_OUT * clock_to_q


def d_to_q_deck(netlist: Path, edge: str, point: tuple[float, float], setup_ps: float, cell: str = CELL) -> str:
    """D moves setup_ps before the measured clock edge, after a first edge stored the other bit."""
    circuit = cells.circuit(cell)
    vdd = TYPICAL.vdd
    data_slew, clock_slew = point
    plan = sequential.ClockPlan.make(clock_slew, data_slew)
    old, new = (0, 1) if edge == "rise" else (1, 0)
    edge_50 = plan.edge + plan.clock_ramp / 2
    data_start = edge_50 - setup_ps * 1e-12 - plan.data_ramp / 2
    data = [(0.0, old * vdd), (data_start, old * vdd), (data_start + plan.data_ramp, new * vdd)]
    lines = [*_fixture(circuit, netlist, TYPICAL),
             f"vclk clk 0 pwl({sequential.pwl(plan.clock(vdd))})",
             f"vd d 0 pwl({sequential.pwl(data)})",
             f"cq {node('Q')} 0 {LOAD_PF}p"]
    control = [f"tran 1p {plan.stop(LOAD_PF):.9g} 0 20p",
               f"meas tran dq trig v(d) val={vdd / 2} {edge}=1 targ v(q) val={vdd / 2} {edge}=1"]
    return spice.compose(f"{cell} D to Q at the set-up, D {edge}, slews {data_slew:g} and {clock_slew:g} ns",
                         TYPICAL, lines, control)


def mismatches(library: liberty.Group, measured: dict[tuple, float | None], cell: str = CELL) -> list[str]:
    found = []
    for (edge, point), value in measured.items():
        setup, expected = predicted(library, edge, point, cell)
        if value is None:
            found.append(f"{edge} at {point}: Q never followed D at {setup:.1f} ps of set-up")
        elif abs(value - expected) > TOLERANCE_PS:
            found.append(f"{edge} at {point}: D to Q {value:.1f} ps, Liberty {expected:.1f} ps")
    return found


@pytest.fixture(scope="module")
def library(built):
    return liberty.read_library(built(ROOT / "build" / "lib" / "naplait_typ_1p20V_25C.lib"))


def measure(library, folder: Path, built, cell: str = CELL) -> dict[tuple, float | None]:
    netlist = built(ROOT / "build" / "extracted" / f"{cell}.spice")
    keys = [(edge, point) for point in POINTS for edge in ("rise", "fall")]
    decks = [(folder / f"{edge}_{at}", d_to_q_deck(netlist, edge, point, predicted(library, edge, point, cell)[0], cell))
             for at, (edge, point) in enumerate(keys)]
    results = spice.run_all(decks)
    return {key: (None if result.figure("dq") is None else result.figure("dq") * 1e12) for key, result in zip(keys, results)}


@pytest.fixture(scope="module")
def measured(library, tmp_path_factory, built):
    return measure(library, tmp_path_factory.mktemp("dq"), built)


def test_d_to_q_at_each_edges_setup_agrees_with_the_liberty(library, measured):
    assert mismatches(library, measured) == []


@pytest.mark.parametrize("cell", ["npl_dff_c2mos_1", "npl_dff_tspc_1"])
def test_the_dynamic_flip_flops_d_to_q_agrees_with_their_liberty(cell, library, tmp_path, built):
    assert mismatches(library, measure(library, tmp_path, built, cell), cell) == []


def swapped(library: liberty.Group, kind: str) -> liberty.Group:
    """The library with the rise and fall tables of the set-up, or of clock to Q, exchanged."""
    cell = library.one("cell", CELL)
    if kind == "setup":
        group = next(t for t in cell.one("pin", "D").all("timing") if t.get("timing_type") == "setup_rising")
        names = ("rise_constraint", "fall_constraint")
    else:
        group = cell.one("pin", "Q").all("timing")[0]
        names = ("cell_rise", "cell_fall")
    for entry in group.groups:
        if entry.kind in names:
            entry.kind = names[1 - names.index(entry.kind)]
    return library


def doubled_setup(library: liberty.Group) -> liberty.Group:
    group = next(t for t in library.one("cell", CELL).one("pin", "D").all("timing") if t.get("timing_type") == "setup_rising")
    for entry in group.groups:
        values = entry.attributes["values"][0]
        entry.attributes["values"] = [", ".join(str(2 * float(word)) for word in values.replace(",", " ").split())]
    return library


@pytest.mark.parametrize("kind", ["setup", "clock_to_q"])
def test_a_swapped_edge_fails_the_comparison(library, measured, kind):
    planted = swapped(liberty.read_library(ROOT / "build" / "lib" / "naplait_typ_1p20V_25C.lib"), kind)
    assert mismatches(planted, measured), f"swapped {kind} went unseen"


def transposed_setup(library: liberty.Group) -> liberty.Group:
    """The set-up tables with data slew and clock slew exchanged."""
    group = next(t for t in library.one("cell", CELL).one("pin", "D").all("timing") if t.get("timing_type") == "setup_rising")
    for entry in group.groups:
        values = np.array([float(word) for word in entry.attributes["values"][0].replace(",", " ").split()])
        size = int(round(len(values) ** 0.5))
        entry.attributes["values"] = [", ".join(str(value) for value in values.reshape(size, size).T.flat)]
    return library


def test_a_doubled_setup_fails_the_comparison(measured):
    planted = doubled_setup(liberty.read_library(ROOT / "build" / "lib" / "naplait_typ_1p20V_25C.lib"))
    assert len(mismatches(planted, measured)) == 2 * len(POINTS)


def test_a_transposed_setup_fails_the_comparison(measured):
    planted = transposed_setup(liberty.read_library(ROOT / "build" / "lib" / "naplait_typ_1p20V_25C.lib"))
    assert [line for line in mismatches(planted, measured) if str(POINTS[1]) in line]


def test_a_missing_figure_fails(library):
    point = POINTS[0]
    assert mismatches(library, {("rise", point): None, ("fall", point): 300.0})


# Energy per bit against the Liberty's internal energies

ENERGY_CYCLES = 63
ENERGY_TOLERANCE = 0.05
BIT_SLEW_NS = energy.BIT_SLEW * 1e9


def _passive(cell: liberty.Group, pin: str, when: str, edge: str, slew: float) -> float:
    group = next(power for power in cell.one("pin", pin).all("internal_power") if power.get("when") == when)
    entry = group.one(f"{edge}_power", group.all(f"{edge}_power")[0].name)
    values = [float(word) for word in entry.attributes["values"][0].replace(",", " ").split()]
    index = [float(word) for word in entry.get("index_1").replace(",", " ").split()]
    return float(np.interp(slew, index, values))


def hand_energy(library: liberty.Group, bits: list[int], vdd: float) -> float:
    """pJ a cycle that the cell's own supply delivers, summed from the Liberty group by group, each where its
    `when` holds. D moves a quarter period after a rising clock edge, while CLK is high. When the new bit
    differs from Q, the falling edge opens the master on it and the next rising edge moves Q, which costs
    Q's arc and, on a rise, the load's C V^2; otherwise both clock edges leave Q where it is."""
    cell = library.one("cell", CELL)
    power = cell.one("pin", "Q").all("internal_power")[0]
    moved = {edge: liberty.table(power.all(f"{edge}_power")[0], library).at(BIT_SLEW_NS, LOAD_PF) for edge in ("rise", "fall")}
    total = 0.0
    for before, after in zip(bits, bits[1:]):
        held = liberty.condition({"D": after, "Q": before})
        if after == before:
            total += _passive(cell, "CLK", held, "rise", BIT_SLEW_NS) + _passive(cell, "CLK", held, "fall", BIT_SLEW_NS)
            continue
        edge = "rise" if after else "fall"
        total += (_passive(cell, "D", "CLK", edge, BIT_SLEW_NS) + _passive(cell, "CLK", held, "fall", BIT_SLEW_NS)
                  + moved[edge] + (LOAD_PF * vdd ** 2 if after else 0.0))
    return total / (len(bits) - 1)


def test_energy_per_bit_against_the_liberty_by_hand(library, tmp_path, built):
    netlist = built(ROOT / "build" / "extracted" / f"{CELL}.spice")
    found = energy.bit_energy(CELL, TYPICAL, netlist, tmp_path, cycles=ENERGY_CYCLES)
    measured = found.flip_flop * TYPICAL.vdd / found.cycles * 1e12
    bits = energy.prbs7(energy.SETTLE_CYCLES + ENERGY_CYCLES)[energy.SETTLE_CYCLES - 1:]
    expected = hand_energy(library, bits, TYPICAL.vdd)
    assert abs(measured - expected) <= ENERGY_TOLERANCE * expected, (measured, expected)
    assert abs(2 * measured - expected) > ENERGY_TOLERANCE * expected
