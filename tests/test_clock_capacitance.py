"""The flip-flops' Liberty CLK capacitance against the charge that CLK takes over each settled edge."""

from pathlib import Path

import pytest

from naplait import cells, liberty, sequential, spice
from naplait.characterise import _fixture, node

ROOT = Path(__file__).resolve().parent.parent
FLOPS = [name for name in cells.CELLS if cells.circuit(name).clocked_on]
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SLEW_NS = 0.05
LOAD_PF = 0.001
TOLERANCE = 0.05

# An edge counts as settled when the last quarter of its window carries under this share of its charge
SETTLED = 0.01

# Timeline, s: a first rising and falling edge store D, then the measured pair, each edge with its window
START = 0.2e-9
WINDOW = 2e-9


def edge_deck(cell: str, corner: spice.Corner, netlist: Path, level: int) -> str:
    """D held at one level; the charge that the CLK source gives over each measured edge, and its tail."""
    circuit = cells.circuit(cell)
    pins = sequential.Pins.of(circuit)
    vdd = corner.vdd
    ramp = sequential.ramp(SLEW_NS)
    moments = [START + at * WINDOW for at in range(4)]
    clock = sequential.edges(0, list(zip(moments, (1, 0, 1, 0))), ramp, vdd)
    lines = [*_fixture(circuit, netlist, corner),
             f"vclk {node(pins.clock)} 0 pwl({sequential.pwl(clock)})",
             f"vd {node(pins.data)} 0 {level * vdd:g}",
             f"cq {node(pins.output)} 0 {LOAD_PF}p"]
    control = [f"tran 1p {moments[-1] + WINDOW:.9g} 0 10p"]
    for name, start in (("rise", moments[2]), ("fall", moments[3])):
        end = start + WINDOW
        control += [f"meas tran {name}_q integ i(vclk) from={start:.9g} to={end:.9g}",
                    f"meas tran {name}_tail integ i(vclk) from={end - WINDOW / 4:.9g} to={end:.9g}"]
    return spice.compose(f"{cell} CLK charge per edge, D at {level}, {corner.name}", corner, lines, control)


def edge_capacitance(result: spice.Result, edge: str, vdd: float) -> float | None:
    """fF; None where a measure failed or the edge had not settled by the window's end."""
    total, tail = result.figure(f"{edge}_q"), result.figure(f"{edge}_tail")
    if total is None or tail is None or total == 0 or abs(tail) > SETTLED * abs(total):
        return None
    return abs(total) / vdd * 1e15


def mismatches(listed: float, measured: dict[tuple[str, int], float | None]) -> list[str]:
    """Edges whose settled charge per volt, the mean over the D levels, is more than TOLERANCE away from
    the Liberty's figure (one figure for every state, as the Liberty defines it)."""
    found = [f"CLK {edge}, D at {level}: no settled charge" for (edge, level), farads in sorted(measured.items())
             if farads is None]
    if found or not measured:
        return found or ["no edge was measured"]
    for edge in sorted({edge for edge, _ in measured}):
        levels = {level: farads for (other, level), farads in measured.items() if other == edge}
        mean = sum(levels.values()) / len(levels)
        if abs(listed - mean) > TOLERANCE * mean:
            each = ", ".join(f"D at {level} {farads:.3f}" for level, farads in sorted(levels.items()))
            found.append(f"CLK {edge}: {mean:.3f} fF ({each}), Liberty {listed:.3f} fF")
    return found


@pytest.fixture(scope="module")
def measured(tmp_path_factory, built) -> dict:
    """(cell, corner) to {(edge, D level): fF}, every deck in one parallel batch."""
    folder = tmp_path_factory.mktemp("clock_charge")
    keys = [(cell, corner, level) for cell in FLOPS for corner in CORNERS for level in (0, 1)]
    decks = [(folder / f"{cell}_{corner}_d{level}",
              edge_deck(cell, spice.corner(corner), built(ROOT / "build" / "extracted" / f"{cell}.spice"), level))
             for cell, corner, level in keys]
    found = {}
    for (cell, corner, level), result in zip(keys, spice.run_all(decks)):
        for edge in ("rise", "fall"):
            found.setdefault((cell, corner), {})[edge, level] = edge_capacitance(result, edge, spice.corner(corner).vdd)
    return found


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_clock_capacitance(measured, cell, corner):
    library = liberty.load_library(ROOT / "lib" / f"naplait_{corner}.lib")
    listed = next(entry for entry in library.cells if entry.name == cell)
    clock = sequential.Pins.of(cells.circuit(cell)).clock
    assert not mismatches(listed.inputs[clock] * 1e3, measured[cell, corner])


# The comparison itself

EDGES = {("rise", 0): 2.0, ("fall", 0): 2.0, ("rise", 1): 2.0, ("fall", 1): 2.0}


def test_within_tolerance_passes():
    assert not mismatches(2.0 * 1.049, EDGES)
    assert not mismatches(2.0 * 0.951, EDGES)


@pytest.mark.parametrize("share", [1.051, 0.949])
def test_just_past_tolerance_fails(share):
    assert len(mismatches(2.0 * share, EDGES)) == 2


@pytest.mark.parametrize("order", [(2.0, 2.3), (2.3, 2.0)])
def test_each_edge_is_judged(order):
    rise, fall = order
    found = mismatches(2.0, {("rise", 0): rise, ("fall", 0): fall})
    assert len(found) == 1 and "2.300" in found[0]


@pytest.mark.parametrize("order", [(1.8, 2.4), (2.4, 1.8)])
def test_levels_are_averaged(order):
    low, high = order
    assert not mismatches(2.1, {("rise", 0): low, ("rise", 1): high})
    assert mismatches(2.1 * 1.06, {("rise", 0): low, ("rise", 1): high})


def test_missing_edge_fails():
    assert mismatches(2.0, {("rise", 0): 2.0, ("fall", 0): None})
    assert mismatches(2.0, {})


class Printed:
    def __init__(self, values):
        self.values = values

    def figure(self, name):
        if name not in self.values:
            raise spice.SimulationError(f"ngspice printed no {name}")
        return self.values[name]


def test_unsettled_edge_has_no_figure():
    vdd = 1.2
    assert edge_capacitance(Printed({"rise_q": -2.4e-15, "rise_tail": -2.3e-17}), "rise", vdd) == pytest.approx(2.0)
    assert edge_capacitance(Printed({"rise_q": -2.4e-15, "rise_tail": -2.5e-17}), "rise", vdd) is None
    assert edge_capacitance(Printed({"rise_q": None, "rise_tail": 0.0}), "rise", vdd) is None
    with pytest.raises(spice.SimulationError):
        edge_capacitance(Printed({"rise_q": -2.4e-15}), "rise", vdd)
