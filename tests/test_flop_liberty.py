"""The flip-flop's Liberty against D-to-Q runs of our own, one D edge at a time."""

from pathlib import Path

import numpy as np
import pytest

from naplait import cells, energy, liberty, sequential, spice
from naplait.characterise import _fixture, node

ROOT = Path(__file__).resolve().parent.parent
CELL = "npl_dff_tg_1"
TYPICAL = spice.corner("typ_1p20V_25C")
# a point of both the constraint grid and the delay grid
SLEW_NS, LOAD_PF = 0.1, 0.01

# D to Q at the Liberty's set-up must come to the set-up plus the clock to Q that the set-up allows
TOLERANCE_PS = 1.0

# D edges whose two tables lie too close at this point for a swap to move the figure past the tolerance
UNSEEN_SWAPS: set[str] = set()


def predicted(library: liberty.Group, edge: str) -> tuple[float, float]:
    """(set-up, D to Q) in ps at the bench's point: D at the set-up, Q pushed out as far as the set-up allows."""
    setup = liberty.constraint_tables(library, CELL, "D", "setup_rising")[edge].at(SLEW_NS, SLEW_NS) * 1e3
    arcs = dict(liberty.arc_tables(library, CELL, "Q", "CLK", f"cell_{edge}"))
    clock_to_q = arcs["1"].at(SLEW_NS, LOAD_PF) * 1e3
    return setup, setup + sequential.PUSH_OUT * clock_to_q


def d_to_q_deck(netlist: Path, edge: str, setup_ps: float) -> str:
    """D moves setup_ps before the measured clock edge, after a first edge stored the other bit."""
    circuit = cells.circuit(CELL)
    vdd = TYPICAL.vdd
    plan = sequential.ClockPlan.make(SLEW_NS, SLEW_NS)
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
    return spice.compose(f"{CELL} D to Q at the set-up, D {edge}", TYPICAL, lines, control)


def mismatches(library: liberty.Group, measured: dict[str, float]) -> list[str]:
    found = []
    for edge in ("rise", "fall"):
        setup, expected = predicted(library, edge)
        if measured.get(edge) is None:
            found.append(f"{edge}: Q never followed D at {setup:.1f} ps of set-up")
        elif abs(measured[edge] - expected) > TOLERANCE_PS:
            found.append(f"{edge}: D to Q {measured[edge]:.1f} ps, Liberty {expected:.1f} ps")
    return found


def _built(path: Path) -> Path:
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run the build stages of `make test` first")
    return path


@pytest.fixture(scope="module")
def library():
    return liberty.read_library(_built(ROOT / "build" / "lib" / "naplait_typ_1p20V_25C.lib"))


@pytest.fixture(scope="module")
def measured(library, tmp_path_factory):
    netlist = _built(ROOT / "build" / "extracted" / f"{CELL}.spice")
    folder = tmp_path_factory.mktemp("dq")
    decks = [(folder / edge, d_to_q_deck(netlist, edge, predicted(library, edge)[0])) for edge in ("rise", "fall")]
    results = spice.run_all(decks)
    return {edge: (None if result.figure("dq") is None else result.figure("dq") * 1e12)
            for edge, result in zip(("rise", "fall"), results)}


def test_d_to_q_at_each_edges_setup_agrees_with_the_liberty(library, measured):
    assert mismatches(library, measured) == []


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


def test_a_doubled_setup_fails_the_comparison(measured):
    planted = doubled_setup(liberty.read_library(ROOT / "build" / "lib" / "naplait_typ_1p20V_25C.lib"))
    assert len(mismatches(planted, measured)) == 2


def test_a_missing_figure_fails(library):
    assert mismatches(library, {"rise": None, "fall": 300.0})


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
    """pJ a cycle that the cell's own supply delivers, summed from the Liberty by counting events.

    Each clock edge that moves Q costs the Q arc's energy and charges the load on a rise, every other
    rising clock edge costs the CLK pin's rise with Q still, and every falling one its fall. D moves a
    quarter period after the rising edge, while CLK is high, and the master follows at the next falling
    edge, which together cost D's energy when CLK is low."""
    cell = library.one("cell", CELL)
    power = cell.one("pin", "Q").all("internal_power")[0]
    moved = {edge: liberty.table(power.all(f"{edge}_power")[0], library).at(BIT_SLEW_NS, LOAD_PF) for edge in ("rise", "fall")}
    still = {edge: sum(_passive(cell, "CLK", when, edge, BIT_SLEW_NS) for when in ("D&Q", "!D&!Q")) / 2 for edge in ("rise", "fall")}
    open_ = sum(_passive(cell, "D", "!CLK", edge, BIT_SLEW_NS) for edge in ("rise", "fall")) / 2
    rises = sum(1 for before, after in zip(bits, bits[1:]) if after > before)
    falls = sum(1 for before, after in zip(bits, bits[1:]) if after < before)
    cycles = len(bits) - 1
    total = (rises * (moved["rise"] + LOAD_PF * vdd ** 2) + falls * moved["fall"]
             + (cycles - rises - falls) * still["rise"] + cycles * still["fall"]
             + (rises + falls) * open_)
    return total / cycles


def test_energy_per_bit_against_the_liberty_by_hand(library, tmp_path):
    netlist = _built(ROOT / "build" / "extracted" / f"{CELL}.spice")
    found = energy.bit_energy(CELL, TYPICAL, netlist, tmp_path, cycles=ENERGY_CYCLES)
    measured = found.flip_flop * TYPICAL.vdd / found.cycles * 1e12
    bits = energy.prbs7(energy.SETTLE_CYCLES + ENERGY_CYCLES)[energy.SETTLE_CYCLES - 1:]
    expected = hand_energy(library, bits, TYPICAL.vdd)
    assert abs(measured - expected) <= ENERGY_TOLERANCE * expected, (measured, expected)
    assert abs(2 * measured - expected) > ENERGY_TOLERANCE * expected
