"""Energy figures: checks of the Liberty's internal energies, and the supply energy per bit of every cell."""

from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from naplait import cells, liberty, spice
from naplait.circuit import Circuit

# An entry that grows with load by this share of VDD^2 per unit of load holds part of the load's own CV^2
SLOPE_SHARE = 0.25

# Second simulation of one edge, s
LEAD = 0.3e-9
WINDOW = 3e-9
MAX_STEP = 2e-12


class EnergyError(RuntimeError):
    pass


class WrongOutput(EnergyError):
    """The run was whole, but the cell's output did not follow its inputs."""


# Change with load

@dataclass(frozen=True)
class Slope:
    cell: str
    related: str
    when: str
    table: str
    slew: float      # ns
    loads: tuple[float, float]   # pF
    volts2: float    # pJ per pF, i.e. V^2

    def __str__(self) -> str:
        return (f"{self.cell} {self.related} when {self.when} {self.table} at {self.slew:g} ns: "
                f"{self.volts2:+.3f} V2 from {self.loads[0]:g} to {self.loads[1]:g} pF")


def _by_slew_alone(entry: liberty.Group, library: liberty.Group) -> bool:
    """An input pin's table, which no output load indexes."""
    template = next((other for other in library.groups if other.kind.endswith("_template") and other.name == entry.name), None)
    return template is not None and template.get("variable_2") is None and entry.get("index_2") is None


def load_slopes(library: liberty.Group, share: float = SLOPE_SHARE) -> list[Slope]:
    """Every step between neighbouring loads whose energy changes by more than share of VDD^2 per unit of load,
    steepest first. A library with no voltage or no internal energy raises, since nothing could be judged."""
    voltage = library.get("nom_voltage")
    try:
        vdd = float(voltage)
    except (TypeError, ValueError):
        raise EnergyError(f"library {library.name} gives no nom_voltage") from None
    if not vdd > 0:
        raise EnergyError(f"library {library.name} gives nom_voltage {voltage}")
    limit = share * vdd ** 2
    found, tables = [], 0
    for cell in library.all("cell"):
        for pin in cell.all("pin"):
            for group in pin.all("internal_power"):
                for kind in liberty.ENERGY_TABLES:
                    for entry in group.all(kind):
                        if _by_slew_alone(entry, library):
                            continue
                        grid = liberty.table(entry, library)
                        tables += 1
                        steps = np.diff(grid.values, axis=1) / np.diff(grid.loads)
                        for row, column in zip(*np.nonzero(np.abs(steps) > limit)):
                            found.append(Slope(cell.name, group.get("related_pin", ""), group.get("when", "1"), kind,
                                               float(grid.slews[row]),
                                               (float(grid.loads[column]), float(grid.loads[column + 1])),
                                               float(steps[row, column])))
    if not tables:
        raise EnergyError(f"library {library.name} has no internal energy table")
    return sorted(found, key=lambda slope: -abs(slope.volts2))


# Second simulation of one arc's two edges

def edge_deck(circuit: Circuit, corner: spice.Corner, netlist: Path, related: str, side: dict[str, int],
              slew: float, load: float, output: str, rising_input: bool) -> str:
    """One input edge with the other inputs held; ngspice integrates the supply charge itself, and a DC run
    at the final input levels gives the leakage current. slew in ns, load in pF."""
    ramp = slew * 1e-9 / 0.6
    low, high = (0.0, corner.vdd) if rising_input else (corner.vdd, 0.0)
    lines = [f'.include "{Path(netlist).resolve()}"',
             f"xdut {' '.join(port.lower() for port in circuit.ports)} {circuit.name}",
             f"vvdd vdd 0 {corner.vdd:g}",
             "vvss vss 0 0",
             f"vin {related.lower()} 0 pwl(0 {low:g} {LEAD:.6g} {low:g} {LEAD + ramp:.6g} {high:g})",
             *(f"v{name.lower()} {name.lower()} 0 {level * corner.vdd:g}" for name, level in side.items()),
             f"cout {output.lower()} 0 {load:g}p"]
    stop = LEAD + WINDOW
    control = [f"tran {MAX_STEP / 10:.6g} {stop:.6g} 0 {MAX_STEP:.6g}",
               f"meas tran supply integ i(vvdd) from={LEAD:.6g} to={stop:.6g}",
               f"meas tran before find v({output.lower()}) at={LEAD:.6g}",
               f"meas tran after find v({output.lower()}) at={stop:.6g}",
               f"alter @vin[pwl] = [ 0 {high:g} 1e-9 {high:g} ]",
               "op",
               "let standing = i(vvdd)",
               "print standing"]
    title = f"{circuit.name} {related} {'rising' if rising_input else 'falling'}, {output} loaded with {load:g} pF, {corner.name}"
    return spice.compose(title, corner, lines, control)


def edge_energy(result: spice.Result, corner: spice.Corner, load: float) -> tuple[str, float]:
    """(output edge, internal energy in pJ) from one run of edge_deck."""
    values = {name: result.figure(name) for name in ("supply", "before", "after", "standing")}
    missing = [name for name, value in values.items() if value is None]
    if missing:
        raise EnergyError(f"{result.deck}: ngspice measured no {', '.join(missing)}")
    before, after = values["before"] / corner.vdd, values["after"] / corner.vdd
    if before < 0.1 and after > 0.9:
        edge = "rise"
    elif before > 0.9 and after < 0.1:
        edge = "fall"
    else:
        raise EnergyError(f"{result.deck}: the output goes from {values['before']:.3f} V to {values['after']:.3f} V, "
                          "not from rail to rail")

    # i(vvdd) is negative while the supply delivers
    delivered = -(values["supply"] - values["standing"] * WINDOW)
    joules = corner.vdd * delivered
    if edge == "rise":
        joules -= load * 1e-12 * corner.vdd ** 2
    return edge, joules * 1e12


def arc_energies(circuit: Circuit, corner: spice.Corner, netlist: Path, related: str, side: dict[str, int],
                 slew: float, load: float, folder: Path) -> dict[str, float]:
    """{"rise": pJ, "fall": pJ} of the one output whose level the related pin moves."""
    outputs = [pin for pin in circuit.outputs
               if len({liberty.evaluate(liberty.parse_function(circuit.function[pin]), side | {related: level})
                       for level in (0, 1)}) == 2]
    if len(outputs) != 1:
        raise EnergyError(f"{circuit.name}: {related} with {liberty.condition(side)} moves {len(outputs)} outputs")
    decks = [(Path(folder) / edge, edge_deck(circuit, corner, netlist, related, side, slew, load, outputs[0], edge == "up"))
             for edge in ("up", "down")]
    found = dict(edge_energy(result, corner, load) for result in spice.run_all(decks))
    if set(found) != {"rise", "fall"}:
        raise EnergyError(f"{circuit.name}: both input edges moved the output the same way")
    return found


# Energy per bit of a flip-flop

CLOCK_HZ = 1.5e9
BIT_LOAD = 10e-15            # F on Q
BIT_SLEW = 50e-12            # s, 20 % to 80 %, at the drivers' inputs
BIT_LEAD = 200e-12           # s, to the first clock edge
BIT_MAX_STEP = 10e-12
SETTLE_CYCLES = 8
PRBS7_CYCLES = 127           # one whole period of the sequence
PRBS7_SEED = 0b1111111
DRIVER = "sg13g2_inv_1"

# A Q sample further than this share of VDD from its rail is a wrong bit
BIT_MARGIN = 0.1

BIT_TABLE = "bits.txt"
BIT_PROBES = ("v(q)", "i(vsupply)", "i(vcell)", "i(vclock)", "i(vdata)", "i(vclockpin)", "i(vdatapin)")


def prbs7(count: int, seed: int = PRBS7_SEED) -> list[int]:
    """count bits of x^7 + x^6 + 1: each bit is the XOR of the bits 6 and 7 places before it. Bit n of the
    seed stands n + 1 places before the first bit."""
    if not 0 < seed < 1 << 7:
        raise ValueError(f"seed {seed} is not a non-zero 7-bit number")
    history = [(seed >> n) & 1 for n in range(7)]
    bits = []
    for _ in range(count):
        bit = history[5] ^ history[6]
        bits.append(bit)
        history = [bit, *history[:6]]
    return bits


def kit_cells(kit: str = spice.KIT) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spice.KitError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    path = Path(root) / kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise spice.KitError(f"kit file {path} is missing")
    return path


def subckt_ports(path: Path, cell: str) -> list[str]:
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"no netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    for line in text.split("\n"):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise EnergyError(f"{path} defines no subcircuit {cell}")


@dataclass(frozen=True)
class BitPlan:
    """D holds bits[k] from a quarter period after clock edge k to the same point after edge k + 1, so edge
    k + 1 captures bits[k] (and edge 0 bits[0]). The window covers whole cycles from an eighth of a period
    before edge skip, where the clock is low and D has settled."""
    bits: tuple[int, ...]
    skip: int
    period: float = 1 / CLOCK_HZ
    ramp: float = BIT_SLEW / 0.6
    lead: float = BIT_LEAD

    def __post_init__(self):
        if self.skip < 1 or self.cycles < 1:
            raise ValueError(f"{len(self.bits)} bits leave no whole cycle after skipping {self.skip}")

    @property
    def cycles(self) -> int:
        return len(self.bits) - self.skip

    def edge(self, k: int) -> float:
        return self.lead + k * self.period

    @property
    def window(self) -> tuple[float, float]:
        return self.edge(self.skip) - self.period / 8, self.edge(len(self.bits)) - self.period / 8

    @property
    def transitions(self) -> int:
        """D's edges inside the window."""
        return sum(self.bits[k] != self.bits[k - 1] for k in range(self.skip, len(self.bits)))

    def rises(self, pin: str) -> list[float]:
        """50 % points of the rising edges of CLK or D inside the window."""
        cycles = range(self.skip, len(self.bits))
        if pin == "CLK":
            return [self.edge(k) for k in cycles]
        return [self.edge(k) + self.period / 4 for k in cycles if self.bits[k] > self.bits[k - 1]]

    def samples(self) -> list[tuple[float, int]]:
        """(moment, bit) of Q at each clock edge's 50 % point in the run, just before that edge moves it."""
        return [(self.edge(m), self.bits[max(m - 2, 0)]) for m in range(1, len(self.bits))]


def _pwl(points: list[tuple[float, float]]) -> str:
    pairs = [f"{moment:.9g} {level:.6g}" for moment, level in points]
    rows = [" ".join(pairs[at:at + 4]) for at in range(0, len(pairs), 4)]
    return "\n+ ".join(rows)


def cell_nodes(cell: str, netlist: Path, nodes: dict[str, str], ties: dict[str, int]) -> list[str]:
    """The deck's node for each port of the cell's subcircuit, in its order; tied ports go to the cell's rails."""
    ties = {name.upper(): level for name, level in ties.items()}
    ports = subckt_ports(netlist, cell)
    named = []
    for port in ports:
        key = port.upper()
        if key in nodes and key not in ties:
            named.append(nodes[key])
        elif key in ties and key not in nodes:
            named.append(nodes["VDD"] if ties[key] else nodes["VSS"])
        else:
            raise EnergyError(f"{cell}: port {port} is neither one of {', '.join(nodes)} nor tied")
    if missing := set(nodes) - {port.upper() for port in ports}:
        raise EnergyError(f"{cell} has no port {', '.join(sorted(missing))}")
    if stray := set(ties) - {port.upper() for port in ports}:
        raise EnergyError(f"{cell} has no port {', '.join(sorted(stray))} to tie")
    return named


def driver_wiring(driver: str, driver_netlist: Path):
    """A function that writes one driver instance: name, input, output and supply nodes."""
    driver_ports = [port.upper() for port in subckt_ports(driver_netlist, driver)]
    if sorted(driver_ports) != ["A", "VDD", "VSS", "Y"]:
        raise EnergyError(f"driver {driver} has ports {' '.join(driver_ports)}, not A Y VDD VSS")

    def drive(name: str, into: str, out: str, supply: str) -> str:
        wiring = {"A": into, "Y": out, "VDD": supply, "VSS": "vss"}
        return f"{name} {' '.join(wiring[port] for port in driver_ports)} {driver}"
    return drive


def bit_deck(cell: str, corner: spice.Corner, netlist: Path, plan: BitPlan, ties: dict[str, int],
             driver: str, driver_netlist: Path, load: float = BIT_LOAD) -> str:
    """The cell with CLK and D from two drivers on one measured supply, each part behind its own ammeter,
    and an ammeter between each driver and its pin."""
    named = cell_nodes(cell, netlist, {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd_cell", "VSS": "vss"}, ties)
    drive = driver_wiring(driver, driver_netlist)

    # the drivers invert, so their inputs carry the complements
    vdd, half = corner.vdd, plan.ramp / 2
    data = [(0.0, (1 - plan.bits[0]) * vdd)]
    for k in range(1, len(plan.bits)):
        if plan.bits[k] != plan.bits[k - 1]:
            middle = plan.edge(k) + plan.period / 4
            data += [(middle - half, (1 - plan.bits[k - 1]) * vdd), (middle + half, (1 - plan.bits[k]) * vdd)]

    includes = dict.fromkeys(f'.include "{Path(path).resolve()}"' for path in (netlist, driver_netlist))
    lines = [*includes,
             f"xdut {' '.join(named)} {cell}",
             drive("xclock", "clock_in", "clock_out", "vdd_clock"),
             drive("xdata", "data_in", "data_out", "vdd_data"),
             "vclockpin clock_out clk 0",
             "vdatapin data_out d 0",
             f"cload q 0 {load:.6g}",
             f"vsupply vdd 0 {vdd:g}",
             "vcell vdd vdd_cell 0",
             "vclock vdd vdd_clock 0",
             "vdata vdd vdd_data 0",
             "vvss vss 0 0",
             f"vclockin clock_in 0 pulse({vdd:g} 0 {plan.lead - half:.9g} {plan.ramp:.9g} {plan.ramp:.9g} "
             f"{plan.period / 2 - plan.ramp:.9g} {plan.period:.9g})",
             f"vdatain data_in 0 pwl({_pwl(data)})"]
    stop = plan.window[1] + 5e-12
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               f"tran {BIT_MAX_STEP / 10:.6g} {stop:.9g} 0 {BIT_MAX_STEP:.6g}",
               f"wrdata {BIT_TABLE} {' '.join(BIT_PROBES)}"]
    title = f"{cell} energy per bit, PRBS7 on D, clock {1e-9 / plan.period:.3g} GHz, {corner.name}"
    return spice.compose(title, corner, lines, control)


def window_charge(time: np.ndarray, amperes: np.ndarray, start: float, stop: float) -> float:
    """What flowed from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    current = np.concatenate(([np.interp(start, time, amperes)], amperes[inside], [np.interp(stop, time, amperes)]))
    return float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(moments)))


def edge_charge(time: np.ndarray, amperes: np.ndarray, moments: list[float], reach: float) -> float:
    """What flowed within reach of each moment."""
    return sum(window_charge(time, amperes, moment - reach, moment + reach) for moment in moments)


@dataclass(frozen=True)
class BitEnergy:
    cell: str
    corner: str
    vdd: float            # V
    cycles: int
    transitions: int      # of D inside the window
    supply: float         # C over the window, from the measured supply
    flip_flop: float      # C, through the cell's VDD pin
    clock_driver: float   # C, through the CLK driver's VDD pin
    data_driver: float    # C, through the D driver's VDD pin
    clock_pin: float      # C into the CLK pin over its rising edges
    data_pin: float       # C into the D pin over its rising edges

    @property
    def per_cycle(self) -> float:
        """fJ per clock cycle."""
        return self.supply * self.vdd / self.cycles * 1e15

    def lines(self) -> list[str]:
        """The figure and each part's charge per cycle, fC, as name = value."""
        parts = {"supply": self.supply, "flip_flop": self.flip_flop, "clock_driver": self.clock_driver,
                 "data_driver": self.data_driver, "clock_pin": self.clock_pin, "data_pin": self.data_pin}
        return [f"energy_per_bit_fj = {self.per_cycle:.4f}",
                *(f"{name}_fc = {charge / self.cycles * 1e15:.4f}" for name, charge in parts.items()),
                f"cycles = {self.cycles}", f"d_edges = {self.transitions}", f"vdd = {self.vdd:g}"]


def read_bit_energy(result: spice.Result, plan: BitPlan, corner: spice.Corner, cell: str) -> BitEnergy:
    data = result.table(BIT_TABLE, 1 + len(BIT_PROBES))
    time = data[:, 0]
    start, stop = plan.window
    if time[0] > start or time[-1] < stop:
        raise spice.SimulationError(f"{result.deck}: {BIT_TABLE} runs from {time[0]:g} to {time[-1]:g} s, "
                                    f"not over the window {start:g} to {stop:g} s")
    wrong = [moment for moment, bit in plan.samples()
             if abs(np.interp(moment, time, data[:, 1]) - bit * corner.vdd) > BIT_MARGIN * corner.vdd]
    if wrong:
        raise WrongOutput(f"{result.deck}: Q is wrong or unsettled at {len(wrong)} of {len(plan.samples())} clock "
                          f"edges, first at {wrong[0] * 1e9:.3f} ns")
    supply, flip_flop, clock_driver, data_driver = (window_charge(time, data[:, column], start, stop)
                                                    for column in (2, 3, 4, 5))
    clock_pin, data_pin = (edge_charge(time, data[:, column], plan.rises(pin), plan.period / 8)
                           for column, pin in ((6, "CLK"), (7, "D")))
    # i(vsupply) is negative while the supply delivers
    return BitEnergy(cell, corner.name, corner.vdd, plan.cycles, plan.transitions, -supply, flip_flop,
                     clock_driver, data_driver, clock_pin, data_pin)


def bit_energy(cell: str, corner: spice.Corner, netlist: Path, folder: Path, cycles: int = PRBS7_CYCLES,
               skip: int = SETTLE_CYCLES, ties: dict[str, int] | None = None, seed: int = PRBS7_SEED,
               driver: str = DRIVER, driver_netlist: Path | None = None, kit: str = spice.KIT) -> BitEnergy:
    """The run behind energy_per_bit, with each part's charge."""
    plan = BitPlan(tuple(prbs7(skip + cycles, seed)), skip)
    driver_netlist = kit_cells(kit) if driver_netlist is None else driver_netlist
    deck = bit_deck(cell, corner, netlist, plan, ties or {}, driver, driver_netlist)
    return read_bit_energy(spice.run(folder, deck, kit=kit), plan, corner, cell)


# Energy per bit of a combinational cell

PRBS7_PERIOD = 127


def phases(count: int) -> tuple[int, ...]:
    """Where each of count inputs starts in the PRBS7 sequence, in bits, spread evenly over its period.

    XOR2 gets A at 0 and B at 63, MUX2 gets A0 at 0, A1 at 42 and S at 84. Two different phases of the
    sequence are never equal or complementary over a whole period, and their XOR is a third phase, so the
    output of XOR2 toggles as often as each input. Spreading the phases evenly keeps every pair apart over
    short runs as well.
    """
    if not 0 < count <= PRBS7_PERIOD:
        raise ValueError(f"{count} inputs cannot take distinct phases of a {PRBS7_PERIOD}-bit sequence")
    return tuple(n * PRBS7_PERIOD // count for n in range(count))


@dataclass(frozen=True)
class GatePlan:
    """Input pins[n] holds bits[n][k] from a quarter period into bit time k to the same point of bit time
    k + 1, so every input moves at the same moment. The window covers whole bit times from skip on, each
    from half a period before its input change to half a period after it. The output for bit k is
    sampled where the inputs start to leave it."""
    pins: tuple[str, ...]
    bits: tuple[tuple[int, ...], ...]
    skip: int
    period: float = 1 / CLOCK_HZ
    ramp: float = BIT_SLEW / 0.6
    lead: float = BIT_LEAD

    def __post_init__(self):
        if not self.pins or len(self.pins) != len(self.bits) or len({len(bits) for bits in self.bits}) != 1:
            raise ValueError(f"{len(self.pins)} pins and {len(self.bits)} bit sequences of lengths "
                             f"{sorted({len(bits) for bits in self.bits})}")
        if self.skip < 1 or self.cycles < 1:
            raise ValueError(f"{self.length} bits leave no whole bit time after skipping {self.skip}")
        for (first, one), (second, other) in combinations(zip(self.pins, self.bits), 2):
            if one == other:
                raise ValueError(f"{first} and {second} carry the same bits")
            if all(a != b for a, b in zip(one, other)):
                raise ValueError(f"{first} and {second} carry complementary bits")

    @classmethod
    def prbs7(cls, pins: list[str], cycles: int, skip: int = SETTLE_CYCLES, seed: int = PRBS7_SEED) -> GatePlan:
        count = skip + cycles
        return cls(tuple(pins), tuple(tuple(prbs7(offset + count, seed)[offset:]) for offset in phases(len(pins))), skip)

    @property
    def length(self) -> int:
        return len(self.bits[0])

    @property
    def cycles(self) -> int:
        return self.length - self.skip

    def change(self, k: int) -> float:
        """50 % point of the source ramps that bring in bit k."""
        return self.lead + k * self.period + self.period / 4

    @property
    def window(self) -> tuple[float, float]:
        return self.change(self.skip) - self.period / 2, self.change(self.length) - self.period / 2

    @property
    def stop(self) -> float:
        return self.samples()[-1] + 5e-12

    def levels(self, k: int) -> dict[str, int]:
        return {pin: bits[k] for pin, bits in zip(self.pins, self.bits)}

    def expected(self, function: str) -> list[int]:
        tree = liberty.parse_function(function)
        return [liberty.evaluate(tree, self.levels(k)) for k in range(self.length)]

    def transitions(self, bits: list[int] | tuple[int, ...]) -> int:
        """Edges of a sequence inside the window."""
        return sum(bits[k] != bits[k - 1] for k in range(self.skip, self.length))

    def rises(self, bits: list[int] | tuple[int, ...]) -> list[int]:
        """Bit times inside the window in which a sequence rises."""
        return [k for k in range(self.skip, self.length) if bits[k] > bits[k - 1]]

    def samples(self) -> list[float]:
        """Moment at which the output of each bit is checked: where the next source ramps begin."""
        return [self.change(k + 1) - self.ramp / 2 for k in range(self.length)]


def gate_probes(pins: tuple[str, ...], output: str) -> tuple[str, ...]:
    return (f"v(out_{output.lower()})", "i(vsupply)", "i(vcell)", "i(vload)",
            *(f"i(vdrive_{pin.lower()})" for pin in pins), *(f"i(vpin_{pin.lower()})" for pin in pins))


def gate_deck(circuit: Circuit, corner: spice.Corner, netlist: Path, plan: GatePlan, ties: dict[str, int],
              driver: str, driver_netlist: Path, load: float = BIT_LOAD) -> str:
    """The cell with each input from its own driver, the drivers and the cell on one measured supply, each
    behind its own ammeter, an ammeter between each driver and its pin, and one before the load."""
    if len(circuit.outputs) != 1:
        raise EnergyError(f"{circuit.name} has outputs {' '.join(circuit.outputs)}, not exactly one")
    if sorted(plan.pins) != sorted(circuit.inputs):
        raise EnergyError(f"{circuit.name} has inputs {' '.join(circuit.inputs)}, the plan drives {' '.join(plan.pins)}")
    output = circuit.outputs[0]
    nodes = {**{pin.upper(): f"pin_{pin.lower()}" for pin in circuit.inputs}, output.upper(): f"out_{output.lower()}",
             "VDD": "vdd_cell", "VSS": "vss"}
    named = cell_nodes(circuit.name, netlist, nodes, ties)
    drive = driver_wiring(driver, driver_netlist)

    # the drivers invert, so their inputs carry the complements
    vdd, half = corner.vdd, plan.ramp / 2
    includes = dict.fromkeys(f'.include "{Path(path).resolve()}"' for path in (netlist, driver_netlist))
    lines = [*includes,
             f"xdut {' '.join(named)} {circuit.name}",
             f"vload out_{output.lower()} load_{output.lower()} 0",
             f"cload load_{output.lower()} 0 {load:.6g}",
             f"vsupply vdd 0 {vdd:g}",
             "vcell vdd vdd_cell 0",
             "vvss vss 0 0"]
    for pin, bits in zip(plan.pins, plan.bits):
        name = pin.lower()
        levels = [(0.0, (1 - bits[0]) * vdd)]
        for k in range(1, plan.length):
            if bits[k] != bits[k - 1]:
                middle = plan.change(k)
                levels += [(middle - half, (1 - bits[k - 1]) * vdd), (middle + half, (1 - bits[k]) * vdd)]
        lines += [drive(f"xdrive_{name}", f"in_{name}", f"drive_{name}", f"supply_{name}"),
                  f"vpin_{name} drive_{name} pin_{name} 0",
                  f"vdrive_{name} vdd supply_{name} 0",
                  f"vin_{name} in_{name} 0 pwl({_pwl(levels)})"]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               f"tran {BIT_MAX_STEP / 10:.6g} {plan.stop:.9g} 0 {BIT_MAX_STEP:.6g}",
               f"wrdata {BIT_TABLE} {' '.join(gate_probes(plan.pins, output))}"]
    title = (f"{circuit.name} energy per bit, PRBS7 on {' '.join(plan.pins)}, {1e-9 / plan.period:.3g} Gb/s, "
             f"{corner.name}")
    return spice.compose(title, corner, lines, control)


@dataclass(frozen=True)
class GateEnergy:
    cell: str
    corner: str
    vdd: float                  # V
    cycles: int
    output: str
    edges: dict[str, int]       # of each input inside the window
    output_rises: int           # of the expected output inside the window
    supply: float               # C over the window, from the measured supply
    gate: float                 # C, through the cell's VDD pin
    drivers: dict[str, float]   # C, through each input driver's VDD pin
    pins: dict[str, float]      # C into each input pin over the bit times in which it rises
    load: float                 # C into the load over the bit times in which the output rises

    @property
    def per_cycle(self) -> float:
        """fJ per bit time."""
        return self.supply * self.vdd / self.cycles * 1e15

    def lines(self) -> list[str]:
        """The figure and each part's charge per bit time, fC, as name = value."""
        parts = {"supply": self.supply, "gate": self.gate,
                 **{f"{pin.lower()}_driver": charge for pin, charge in self.drivers.items()},
                 **{f"{pin.lower()}_pin": charge for pin, charge in self.pins.items()},
                 f"{self.output.lower()}_load": self.load}
        return [f"energy_per_bit_fj = {self.per_cycle:.4f}",
                *(f"{name}_fc = {charge / self.cycles * 1e15:.4f}" for name, charge in parts.items()),
                f"cycles = {self.cycles}",
                *(f"{pin.lower()}_edges = {count}" for pin, count in self.edges.items()),
                f"{self.output.lower()}_rises = {self.output_rises}", f"vdd = {self.vdd:g}"]


def read_gate_energy(result: spice.Result, plan: GatePlan, corner: spice.Corner, circuit: Circuit) -> GateEnergy:
    output = circuit.outputs[0]
    count = len(plan.pins)
    data = result.table(BIT_TABLE, 1 + len(gate_probes(plan.pins, output)))
    time = data[:, 0]
    start, stop = plan.window
    if time[0] > start or time[-1] < plan.samples()[-1]:
        raise spice.SimulationError(f"{result.deck}: {BIT_TABLE} runs from {time[0]:g} to {time[-1]:g} s, "
                                    f"not over the window {start:g} to {stop:g} s and the last sample")
    expected = plan.expected(circuit.function[output])
    wrong = [moment for moment, bit in zip(plan.samples(), expected)
             if abs(np.interp(moment, time, data[:, 1]) - bit * corner.vdd) > BIT_MARGIN * corner.vdd]
    if wrong:
        raise WrongOutput(f"{result.deck}: {output} is wrong or unsettled at {len(wrong)} of {plan.length} bits, "
                          f"first at {wrong[0] * 1e9:.3f} ns")

    def over(column: int, bit_times: list[int]) -> float:
        return sum(window_charge(time, data[:, column], plan.change(k) - plan.period / 2, plan.change(k) + plan.period / 2)
                   for k in bit_times)

    supply, gate = (window_charge(time, data[:, column], start, stop) for column in (2, 3))
    drivers = {pin: window_charge(time, data[:, 5 + n], start, stop) for n, pin in enumerate(plan.pins)}
    pins = {pin: over(5 + count + n, plan.rises(bits)) for n, (pin, bits) in enumerate(zip(plan.pins, plan.bits))}
    # i(vsupply) is negative while the supply delivers
    return GateEnergy(circuit.name, corner.name, corner.vdd, plan.cycles, output,
                      {pin: plan.transitions(bits) for pin, bits in zip(plan.pins, plan.bits)},
                      len(plan.rises(expected)), -supply, gate, drivers, pins, over(4, plan.rises(expected)))


def gate_energy(circuit: Circuit, corner: spice.Corner, netlist: Path, folder: Path, cycles: int = PRBS7_CYCLES,
                skip: int = SETTLE_CYCLES, ties: dict[str, int] | None = None, seed: int = PRBS7_SEED,
                driver: str = DRIVER, driver_netlist: Path | None = None, kit: str = spice.KIT) -> GateEnergy:
    """The run behind energy_per_bit of a combinational cell, with each part's charge. The subcircuit is
    the circuit's name, and its inputs take the phases of phases() in the circuit's order."""
    plan = GatePlan.prbs7(circuit.inputs, cycles, skip, seed)
    driver_netlist = kit_cells(kit) if driver_netlist is None else driver_netlist
    deck = gate_deck(circuit, corner, netlist, plan, ties or {}, driver, driver_netlist)
    return read_gate_energy(spice.run(folder, deck, kit=kit), plan, corner, circuit)


# Either kind of cell

def cell_energy(cell: str, corner: spice.Corner, netlist: Path, folder: Path, cycles: int = PRBS7_CYCLES,
                **options) -> BitEnergy | GateEnergy:
    """gate_energy for a combinational cell of the library, bit_energy for a flip-flop of the library or
    for a cell from elsewhere, such as the kit's flip-flops."""
    if cell in cells.MODULES and cells.circuit(cell).clocked_on is None:
        return gate_energy(cells.circuit(cell), corner, netlist, folder, cycles, **options)
    return bit_energy(cell, corner, netlist, folder, cycles, **options)


def energy_per_bit(cell: str, corner: spice.Corner, netlist: Path, folder: Path, cycles: int = PRBS7_CYCLES,
                   **options) -> float:
    """Supply energy per bit time in fJ at 1.5 Gb/s, with 10 fF on the output, from cell_energy.

    A flip-flop gets the PRBS7 sequence on D and a 1.5 GHz clock on CLK. A combinational cell gets the
    sequence on every input, each from its own phase (see phases), all moving a quarter period into the
    bit time. Every input comes from a kit inverter (sg13g2_inv_1) on the same measured supply as the cell.
    The figure counts everything that supply delivers over whole bit times after the first skip: the
    cell's switching, short-circuit and leakage, the 10 fF load's C V^2 on each rise of the output, the
    charge that the inverters put on the cell's input pins, and the inverters' own switching,
    short-circuit and leakage. It leaves out the gate charge of the inverters' inputs, which ideal sources
    drive. A wrong or unsettled output at any bit raises WrongOutput, an EnergyError, and a failed run
    spice.SimulationError. Ports other than the inputs, the output, VDD and VSS must be tied, e.g.
    ties={"RESET_B": 1}, and are tied to the cell's own supply pins.
    """
    return cell_energy(cell, corner, netlist, folder, cycles, **options).per_cycle


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m naplait.energy",
                                     description="Energy per bit of a cell, with each part's charge per bit time.")
    parser.add_argument("cell")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--cycles", type=int, default=PRBS7_CYCLES)
    parser.add_argument("--tie", action="append", default=[], metavar="PORT=0|1")
    parser.add_argument("--folder", type=Path)
    given = parser.parse_args(argv)
    ties = {}
    for entry in given.tie:
        port, _, level = entry.partition("=")
        if level not in ("0", "1"):
            parser.error(f"--tie {entry}: give PORT=0 or PORT=1")
        ties[port] = int(level)
    folder = given.folder or Path("build") / "sim" / "energy" / f"{given.cell}_{given.corner}"
    try:
        found = cell_energy(given.cell, spice.corner(given.corner), given.netlist, folder, given.cycles, ties=ties)
    except (EnergyError, spice.SimulationError, KeyError, ValueError) as error:
        print(f"energy per bit: {error}", file=sys.stderr)
        return 1
    print("\n".join(found.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
