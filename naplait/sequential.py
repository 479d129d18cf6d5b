"""Characterisation of the rising-edge flip-flops: clock to Q, set-up, hold, pulse widths, energy and leakage."""

from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from naplait import liberty, spice
from naplait.characterise import (CAPACITANCE_SLEW, LARGEST_STEP, LOADS, SETTLE_NS_PER_PF, SLEWS, SLEW_HIGH,
                                  SLEW_LOW, CharacterisationError, _fixture, charge, level_at, node, transition)
from naplait.circuit import Circuit

# Constraint grids, ns: data slew by clock slew for set-up and hold, clock slew for the pulse widths
CONSTRAINT_SLEWS = (0.01, 0.1, 0.6)
WIDTH_SLEWS = (0.01, 0.05, 0.2, 0.6)

# Q load of the constraint and pulse-width searches, pF
CONSTRAINT_LOAD = 0.01

# A constraint holds while Q comes out right and no later than this share of its settled clock to Q
PUSH_OUT = 1.10

# Searches stop once the bracket is this narrow, s, or after this many transients
TOLERANCE = 0.5e-12
TRIES = 40

# Timeline, s
LEAD = 0.2e-9
PHASE = 0.7e-9
SETTLE = 0.6e-9
MARGIN = 0.1e-9

# A dynamic node that a late D left part-way (the TSPC's y) can hold Q right past the usual settling time
# and let it fall back nanoseconds later, so a dynamic cell's trial reads Q this much later, s: a capture
# at the constraint then keeps its bit for more than the 5 ns of the retention rows with CLK held.
DYNAMIC_HOLD_ON = 5e-9

# Where a search starts without a neighbour, s: (lowest, highest)
START = {"setup": (-0.1e-9, 0.3e-9), "hold": (-0.2e-9, 0.2e-9), "width_high": (0.02e-9, 0.3e-9), "width_low": (0.02e-9, 0.3e-9)}
KINDS = tuple(START)
DATA_EDGES = ("rise", "fall")


def ramp(slew_ns: float) -> float:
    """Rail-to-rail time of a straight ramp with the given 20 % to 80 % slew, s."""
    return round(slew_ns / (SLEW_HIGH - SLEW_LOW) * 1e-9, 15)


def pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{moment:.9g} {volts:.9g}" for moment, volts in points)


def edges(start: float, levels: list[tuple[float, int]], length: float, vdd: float) -> list[tuple[float, float]]:
    """PWL points of a signal that starts at a level and ramps to each (time, level) in turn, in length s."""
    points = [(0.0, start * vdd)]
    level = start
    for moment, new in levels:
        if new == level:
            continue
        points += [(moment, level * vdd), (moment + length, new * vdd)]
        level = new
    return points


# Flip-flop pins

@dataclass(frozen=True)
class Pins:
    data: str
    clock: str
    output: str

    @classmethod
    def of(cls, circuit: Circuit) -> "Pins":
        if not circuit.clocked_on or not circuit.next_state:
            raise CharacterisationError(f"{circuit.name} is not a flip-flop")
        data = [pin for pin in circuit.inputs if pin != circuit.clocked_on]
        if data != [circuit.next_state] or len(circuit.outputs) != 1:
            raise CharacterisationError(f"{circuit.name}: only a D flip-flop with one output is characterised")
        return cls(circuit.next_state, circuit.clocked_on, circuit.outputs[0])


def _sources(circuit: Circuit, corner: spice.Corner, netlist: Path, pins: Pins, clock: list, data: list,
             load: float) -> list[str]:
    return [*_fixture(circuit, netlist, corner),
            f"v{node(pins.clock)} {node(pins.clock)} 0 pwl({pwl(clock)})",
            f"v{node(pins.data)} {node(pins.data)} 0 pwl({pwl(data)})",
            f"cload {node(pins.output)} 0 {load:g}p"]


def _probes(pins: Pins) -> str:
    return " ".join([f"v({node(pins.clock)})", f"v({node(pins.data)})", f"v({node(pins.output)})", "i(vvdd)",
                     f"i(v{node(pins.clock)})", f"i(v{node(pins.data)})"])


COLUMNS = 7


def _transient(stop: float) -> str:
    # a step past stop, so that a measure at stop never falls on the rounded last point
    return f"tran {LARGEST_STEP / 20:.6g} {stop + LARGEST_STEP:.9g} 0 {LARGEST_STEP:.6g}"


# Clock to Q, and the energy of the clock edge that moves Q

@dataclass(frozen=True)
class ClockPlan:
    """A first rising edge that stores the old bit, a falling edge, D moving to the new bit, and the measured edge."""
    clock_ramp: float
    data_ramp: float
    first: float
    fall: float
    data: float
    edge: float

    @classmethod
    def make(cls, clock_slew: float, data_slew: float = CAPACITANCE_SLEW, load: float = 0.0) -> "ClockPlan":
        """load in pF: Q, which the first edge set, gets as long to settle before the measured edge as it
        gets after it."""
        clock_ramp, data_ramp = ramp(clock_slew), ramp(data_slew)
        first = LEAD
        fall = first + clock_ramp + PHASE
        # D waits until the falling edge has settled: its charge on CLK is read up to here
        data = fall + clock_ramp + SETTLE
        edge = data + data_ramp + PHASE + SETTLE_NS_PER_PF * load * 1e-9
        return cls(clock_ramp, data_ramp, first, fall, data, edge)

    def stop(self, load: float) -> float:
        return self.edge + self.clock_ramp + SETTLE + SETTLE_NS_PER_PF * load * 1e-9

    def clock(self, vdd: float) -> list[tuple[float, float]]:
        return edges(0, [(self.first, 1), (self.fall, 0), (self.edge, 1)], self.clock_ramp, vdd)

    def data_points(self, old: int, new: int, vdd: float) -> list[tuple[float, float]]:
        return edges(old, [(self.data, new)], self.data_ramp, vdd)

    def early_data(self, old: int, new: int, vdd: float) -> list[tuple[float, float]]:
        """D moves while CLK is still high after the first edge."""
        return edges(old, [(self.first + self.clock_ramp + MARGIN, new)], self.data_ramp, vdd)


def clock_deck(circuit: Circuit, corner: spice.Corner, netlist: Path, slew: float) -> str:
    """For each load, Q rising and Q falling on the measured clock edge; then Q held at each level; then D moving
    to the other level while CLK is high, so that the falling edge opens the master on a new value."""
    pins = Pins.of(circuit)
    plan = ClockPlan.make(slew)
    lines = _sources(circuit, corner, netlist, pins, plan.clock(corner.vdd), plan.data_points(0, 1, corner.vdd), LOADS[0])
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    source, clock = f"v{node(pins.data)}", f"v{node(pins.clock)}"
    for at, load in enumerate(LOADS):
        loaded = ClockPlan.make(slew, load=load)
        control += [f"alter cload = {load:g}p", f"alter @{clock}[pwl] = [ {pwl(loaded.clock(corner.vdd))} ]"]
        for edge, (old, new) in (("rise", (0, 1)), ("fall", (1, 0))):
            control += [f"alter @{source}[pwl] = [ {pwl(loaded.data_points(old, new, corner.vdd))} ]",
                        _transient(loaded.stop(load)), f"wrdata load{at}_{edge}.txt {_probes(pins)}", "destroy all"]
    control += [f"alter cload = {CONSTRAINT_LOAD:g}p", f"alter @{clock}[pwl] = [ {pwl(plan.clock(corner.vdd))} ]"]
    for level in (0, 1):
        control += [f"alter @{source}[pwl] = [ {pwl(plan.data_points(level, level, corner.vdd))} ]",
                    _transient(plan.stop(CONSTRAINT_LOAD)), f"wrdata still{level}.txt {_probes(pins)}", "destroy all"]
    for level in (0, 1):
        control += [f"alter @{source}[pwl] = [ {pwl(plan.early_data(level, 1 - level, corner.vdd))} ]",
                    _transient(plan.edge), f"wrdata moved{level}.txt {_probes(pins)}", "destroy all"]
    return spice.compose(f"{circuit.name} clock to Q, clock slew {slew:g} ns, {corner.name}", corner, lines, control)


@dataclass
class ClockFigures:
    delay: dict[str, list[float]] = field(default_factory=dict)     # ns per load, by Q edge
    slew: dict[str, list[float]] = field(default_factory=dict)      # ns
    energy: dict[str, list[float]] = field(default_factory=dict)    # pJ, internal
    still: dict[int, dict[str, float]] = field(default_factory=dict)   # Q held at 0 or 1: pJ of the clock's rise and fall
    moved: dict[int, float] = field(default_factory=dict)   # Q at 0 or 1 and D the other: pJ of the clock's fall
    clock_charge: list[float] = field(default_factory=list)         # C moved by the clock source on its edges


def _window_energy(time, supply, start, stop, vdd) -> float:
    return vdd * charge(time, supply, start, stop)


def measure_clock(result: spice.Result, corner: spice.Corner, slew: float) -> ClockFigures:
    vdd = corner.vdd
    tolerance = 0.1 * vdd
    figures = ClockFigures()
    for at, load in enumerate(LOADS):
        plan = ClockPlan.make(slew, load=load)
        stop = plan.stop(load)
        for edge in ("rise", "fall"):
            data = result.table(f"load{at}_{edge}.txt", COLUMNS)
            time, clock, output, supply, clock_source = data[:, 0], data[:, 1], data[:, 3], -data[:, 4], -data[:, 5]
            if time[-1] < stop * (1 - 1e-9):
                raise spice.SimulationError(f"{result.deck}: load{at}_{edge}.txt ends at {time[-1]:g} s, before {stop:g} s")
            rising = edge == "rise"
            before, after = (0.0, vdd) if rising else (vdd, 0.0)
            found = transition(time, output, vdd, rising, plan.edge, stop)
            if abs(level_at(time, output, plan.edge) - before) > tolerance or abs(output[-1] - after) > tolerance or not found:
                raise CharacterisationError(f"{result.deck}: Q does not {edge} cleanly on the clock edge at load {load:g} pF")
            figures.delay.setdefault(edge, []).append((found[0] - (plan.edge + plan.clock_ramp / 2)) * 1e9)
            figures.slew.setdefault(edge, []).append(found[1] * 1e9)
            joules = _window_energy(time, supply, plan.edge, stop, vdd)
            if rising:
                joules -= load * 1e-12 * vdd ** 2
            figures.energy.setdefault(edge, []).append(joules * 1e12)
            if at == 0:
                figures.clock_charge += [abs(charge(time, clock_source, plan.fall, plan.data)),
                                         abs(charge(time, clock_source, plan.edge, stop))]
    plan = ClockPlan.make(slew)
    for level in (0, 1):
        data = result.table(f"still{level}.txt", COLUMNS)
        time, output, supply = data[:, 0], data[:, 3], -data[:, 4]
        if np.abs(output[time > plan.first + plan.clock_ramp + SETTLE] - level * vdd).max(initial=0) > tolerance:
            raise CharacterisationError(f"{result.deck}: Q does not hold {level} while D stays at it")
        figures.still[level] = {"rise": _window_energy(time, supply, plan.edge, plan.stop(CONSTRAINT_LOAD), vdd) * 1e12,
                                "fall": _window_energy(time, supply, plan.fall, plan.edge, vdd) * 1e12}
    for level in (0, 1):
        data = result.table(f"moved{level}.txt", COLUMNS)
        time, output, supply = data[:, 0], data[:, 3], -data[:, 4]
        if np.abs(output[(time > plan.first + plan.clock_ramp + SETTLE) & (time < plan.edge)] - level * vdd).max(initial=0) > tolerance:
            raise CharacterisationError(f"{result.deck}: Q does not hold {level} while D moves with CLK high")
        if time[-1] < plan.edge * (1 - 1e-9):
            raise spice.SimulationError(f"{result.deck}: moved{level}.txt ends at {time[-1]:g} s, before {plan.edge:g} s")
        figures.moved[level] = _window_energy(time, supply, plan.fall, plan.edge, vdd) * 1e12
    return figures


# Energy and capacitance of D

def data_deck(circuit: Circuit, corner: spice.Corner, netlist: Path, slew: float) -> str:
    """D rising and falling with CLK low (master open) and with CLK high (master shut); Q never moves."""
    pins = Pins.of(circuit)
    lines = _sources(circuit, corner, netlist, pins, [(0, 0), (1e-9, 0)], [(0, 0), (1e-9, 0)], CONSTRAINT_LOAD)
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for level in (0, 1):
        plan = DataPlan.make(slew, level)
        control += [f"alter @v{node(pins.clock)}[pwl] = [ {pwl(plan.clock(corner.vdd))} ]",
                    f"alter @v{node(pins.data)}[pwl] = [ {pwl(plan.data(corner.vdd))} ]",
                    _transient(plan.stop), f"wrdata clock{level}.txt {_probes(pins)}", "destroy all"]
    return spice.compose(f"{circuit.name} D energy, slew {slew:g} ns, {corner.name}", corner, lines, control)


@dataclass(frozen=True)
class DataPlan:
    clock_level: int
    clock_ramp: float
    data_ramp: float
    rise: float
    fall: float
    stop: float

    @classmethod
    def make(cls, slew: float, clock_level: int) -> "DataPlan":
        clock_ramp, data_ramp = ramp(CAPACITANCE_SLEW), ramp(slew)
        settled = LEAD + 2 * clock_ramp + PHASE + (0 if clock_level else PHASE)
        rise = settled + MARGIN
        fall = rise + data_ramp + SETTLE
        return cls(clock_level, clock_ramp, data_ramp, rise, fall, fall + data_ramp + SETTLE)

    def clock(self, vdd: float) -> list[tuple[float, float]]:
        # a first edge stores 0, so Q stays low whatever D does later
        steps = [(LEAD, 1)] + ([] if self.clock_level else [(LEAD + self.clock_ramp + PHASE, 0)])
        return edges(0, steps, self.clock_ramp, vdd)

    def data(self, vdd: float) -> list[tuple[float, float]]:
        return edges(0, [(self.rise, 1), (self.fall, 0)], self.data_ramp, vdd)


@dataclass
class DataFigures:
    energy: dict[int, dict[str, float]] = field(default_factory=dict)   # by CLK level: pJ of D's rise and fall
    charge: list[float] = field(default_factory=list)                   # C moved by D's source on its edges


def measure_data(result: spice.Result, corner: spice.Corner, slew: float) -> DataFigures:
    vdd = corner.vdd
    figures = DataFigures()
    for level in (0, 1):
        plan = DataPlan.make(slew, level)
        data = result.table(f"clock{level}.txt", COLUMNS)
        time, output, supply, source = data[:, 0], data[:, 3], -data[:, 4], -data[:, 6]
        if time[-1] < plan.stop * (1 - 1e-9):
            raise spice.SimulationError(f"{result.deck}: clock{level}.txt ends at {time[-1]:g} s, before {plan.stop:g} s")
        if np.abs(output[time > plan.rise]).max(initial=0) > 0.1 * vdd:
            raise CharacterisationError(f"{result.deck}: Q moves while only D switches with CLK at {level}")
        figures.energy[level] = {"rise": _window_energy(time, supply, plan.rise, plan.fall, vdd) * 1e12,
                                 "fall": _window_energy(time, supply, plan.fall, plan.stop, vdd) * 1e12}
        figures.charge += [abs(charge(time, source, plan.rise, plan.fall)), abs(charge(time, source, plan.fall, plan.stop))]
    return figures


# Leakage per state

STATES = tuple(itertools.product((0, 1), repeat=3))   # (D, CLK, stored bit)

# A keeper's stack node floats and takes hundreds of ns to settle, so leakage is a DC solution, seeded with
# each net's level at the end of a transient that stored the bit. In a dynamic flip-flop a storage node
# that nothing drives floats in the operating point to its leakage balance, which can lose the bit (the
# state then gives the current of the same inputs once the bit has leaked away) or leave it mid-rail
# under a static stage that then draws a crowbar current. Both are where the cell settles when the clock
# stops for longer than its retention.


def inner_nets(circuit: Circuit) -> list[str]:
    nets = {net for device in circuit.devices for net in (device.drain, device.gate, device.source)}
    return sorted(nets - set(circuit.ports))


def state_deck(circuit: Circuit, corner: spice.Corner, netlist: Path) -> str:
    """Each state from a transient that stores the bit on a first edge and then brings CLK and D to their levels."""
    pins = Pins.of(circuit)
    clock_ramp = ramp(CAPACITANCE_SLEW)
    fall = LEAD + clock_ramp + PHASE
    stop = fall + 2 * clock_ramp + MARGIN + SETTLE
    lines = _sources(circuit, corner, netlist, pins, [(0, 0), (1e-9, 0)], [(0, 0), (1e-9, 0)], CONSTRAINT_LOAD)
    control = []
    for at, (data, clock, stored) in enumerate(STATES):
        clock_steps = [(LEAD, 1)] + ([] if clock else [(fall, 0)])
        data_steps = [(fall + clock_ramp + MARGIN, data)]
        control += [f"alter @v{node(pins.clock)}[pwl] = [ {pwl(edges(0, clock_steps, clock_ramp, corner.vdd))} ]",
                    f"alter @v{node(pins.data)}[pwl] = [ {pwl(edges(stored, data_steps, clock_ramp, corner.vdd))} ]",
                    _transient(stop),
                    *(f"meas tran level{at}_{net.lower()} find v(xdut.{net.lower()}) at={stop:.9g}"
                      for net in inner_nets(circuit)),
                    "destroy all"]
    return spice.compose(f"{circuit.name} states for leakage, {corner.name}", corner, lines, control)


def read_levels(result: spice.Result, circuit: Circuit) -> list[dict[str, float]]:
    found = []
    for at in range(len(STATES)):
        levels = {net: result.figure(f"level{at}_{net.lower()}") for net in inner_nets(circuit)}
        missing = [net for net, value in levels.items() if value is None]
        if missing:
            raise CharacterisationError(f"{result.deck}: no level of {', '.join(missing)} in state {at}")
        found.append(levels)
    return found


def leakage_deck(circuit: Circuit, corner: spice.Corner, netlist: Path, levels: list[dict[str, float]]) -> str:
    """One instance a state, each with its own sources, solved together in one operating point; the leakage
    counts every source, the inputs' gate current too."""
    pins = Pins.of(circuit)
    lines = [f'.include "{Path(netlist).resolve()}"', "vvss vss 0 0"]
    for at, (data, clock, stored) in enumerate(STATES):
        ports = {pins.data: f"d{at}", pins.clock: f"clk{at}", pins.output: f"q{at}", "VDD": f"vdd{at}", "VSS": "vss"}
        lines += [f"xdut{at} {' '.join(ports[port] for port in circuit.ports)} {circuit.name}",
                  f"vvdd{at} vdd{at} 0 {corner.vdd:g}",
                  f"vd{at} d{at} 0 {data * corner.vdd:g}",
                  f"vclk{at} clk{at} 0 {clock * corner.vdd:g}",
                  ".nodeset " + " ".join(f"v(xdut{at}.{net.lower()})={value:.6g}" for net, value in levels[at].items())]
    control = ["op", *(f"let leak{at} = -(i(vvdd{at}) * {corner.vdd:g} + i(vd{at}) * {data * corner.vdd:g} "
                       f"+ i(vclk{at}) * {clock * corner.vdd:g})" for at, (data, clock, _) in enumerate(STATES)),
               *(f"print leak{at}" for at in range(len(STATES))),
               *(f"let output{at} = v(q{at})" for at in range(len(STATES))),
               *(f"print output{at}" for at in range(len(STATES)))]
    return spice.compose(f"{circuit.name} leakage, {corner.name}", corner, lines, control)


def read_leakage(result: spice.Result, circuit: Circuit, corner: spice.Corner) -> list[tuple[str, float]]:
    pins = Pins.of(circuit)
    found = []
    for at, (data, clock, stored) in enumerate(STATES):
        watts, output = result.figure(f"leak{at}"), result.figure(f"output{at}")
        if watts is None or output is None:
            raise CharacterisationError(f"{result.deck}: no leakage for state {at}")
        if abs(output - stored * corner.vdd) > 0.1 * corner.vdd and not circuit.dynamic:
            raise CharacterisationError(f"{result.deck}: state {at} does not hold Q at {stored}")
        levels = {pins.data: data, pins.clock: clock, pins.output: stored}
        found.append((liberty.condition(levels), watts * 1e12))
    return found


# Set-up, hold and pulse-width searches

@dataclass(frozen=True)
class Search:
    """One least-value search: the flip-flop must store the bit with Q no later than PUSH_OUT times its settled
    clock to Q. x is the set-up or hold time (D's 50 % point before or after the clock's), or for a pulse width
    the time between the pulse's 50 % points."""
    kind: str                  # setup, hold, width_high, width_low
    edge: str                  # D's constrained edge (rise, fall); for a pulse width, Q's edge
    clock_slew: float          # ns
    data_slew: float           # ns
    low: float                 # starting bracket, s
    high: float
    hold_on: float = 0.0       # s that Q must stay right after its usual settling time

    @property
    def captured(self) -> int:
        """The bit the measured clock edge stores."""
        if self.kind == "hold":
            return 0 if self.edge == "rise" else 1
        return 1 if self.edge == "rise" else 0

    def timeline(self) -> dict[str, float]:
        clock_ramp, data_ramp = ramp(self.clock_slew), ramp(self.data_slew)
        first = LEAD
        fall = first + clock_ramp + PHASE
        early = fall + clock_ramp + MARGIN                 # D may move from here on while CLK is low
        edge = early + 2 * data_ramp + PHASE               # 50 % point of the measured rising clock edge
        # A hold search sets D up for the captured bit while CLK is still high after the first edge, the
        # harder history for a dynamic cell: npl_dff_tspc_1's stack node under y is then left low rather
        # than precharged, and its hold at 100 ps of clock slew is 4 ps later.
        settle = first + clock_ramp + MARGIN if self.kind == "hold" else early
        # D's 50 % point can come as early as half a ramp after it may first move
        reach = edge - settle - data_ramp / 2
        # A hold search's latest D edge starts once the clock edge has ended, since a clocked-CMOS master is
        # still half open at 85 % of a 600 ps clock ramp.
        ceiling = {"setup": reach, "hold": PHASE / 2 + (clock_ramp + data_ramp) / 2,
                   "width_high": PHASE, "width_low": PHASE}[self.kind]
        # A dynamic master can keep the old bit for a D edge well before a slow clock edge (below -350 ps at
        # 600 ps slews in npl_dff_c2mos_1), so hold reaches back as far as D's edge still follows the one
        # that set up the old bit.
        floor = {"setup": -reach, "hold": -reach + data_ramp}.get(self.kind, 1e-12)
        last = {"setup": clock_ramp, "hold": max(clock_ramp, ceiling + data_ramp), "width_high": clock_ramp + ceiling,
                "width_low": clock_ramp}[self.kind]
        stop = edge + last + SETTLE + SETTLE_NS_PER_PF * CONSTRAINT_LOAD * 1e-9 + self.hold_on
        return {"clock_ramp": clock_ramp, "data_ramp": data_ramp, "first": first, "fall": fall, "early": early,
                "settle": settle, "edge": edge, "ceiling": ceiling, "floor": floor, "stop": stop}


def _levels(points: list[tuple[str | float, str | float]], vdd: float) -> str:
    """PWL text; a time or level given as text is an ngspice expansion, a level as a number a share of VDD."""
    return " ".join(f"{moment if isinstance(moment, str) else format(moment, '.12g')} "
                    f"{level if isinstance(level, str) else format(level * vdd, 'g')}" for moment, level in points)


def _sources_for(search: Search, vdd: float, t: dict[str, float]) -> tuple[str, str]:
    """PWL point lists of CLK and D; the search's own times and levels are ngspice vectors, expanded by $&."""
    clock_ramp, data_ramp, edge = t["clock_ramp"], t["data_ramp"], t["edge"]
    old, new = 1 - search.captured, search.captured
    rise = [(edge - clock_ramp / 2, 0), (edge + clock_ramp / 2, 1)]
    stored = [(0.0, 0), (t["first"], 0), (t["first"] + clock_ramp, 1)]
    moved = [(0.0, old), (t["early"], old), (t["early"] + data_ramp, new)]

    # a pulse of ramps at the clock's slope, cut short into a triangle when it is narrower than a ramp
    pulse = [("$&a0", "$&level"), ("$&a1", "$&level"), ("$&a2", 0 if search.kind == "width_high" else 1)]
    if search.kind == "setup":
        return _levels(stored + [(t["fall"], 1), (t["fall"] + clock_ramp, 0)] + rise, vdd), \
            _levels([(0.0, old), ("$&a0", old), ("$&a1", new)], vdd)
    if search.kind == "hold":
        settled = [(0.0, old), (t["settle"], old), (t["settle"] + data_ramp, new)]
        return _levels(stored + [(t["fall"], 1), (t["fall"] + clock_ramp, 0)] + rise, vdd), \
            _levels(settled + [("$&a0", new), ("$&a1", old)], vdd)
    if search.kind == "width_high":
        return _levels(stored + [(t["fall"], 1), (t["fall"] + clock_ramp, 0)] + rise[:1] + pulse, vdd), _levels(moved, vdd)
    # D moves while CLK is high, so only the low pulse lets it into the master
    return _levels(stored + [("$&a3", 1)] + pulse, vdd), _levels(moved, vdd)


def _times(search: Search, t: dict[str, float], vdd: float) -> list[str]:
    """The vectors that place the searched ramp, from the vector x."""
    clock_ramp, data_ramp, edge = t["clock_ramp"], t["data_ramp"], t["edge"]
    if search.kind == "setup":
        return [f"let a0 = {edge - data_ramp / 2:.12g} - x", f"let a1 = a0 + {data_ramp:.12g}"]
    if search.kind == "hold":
        return [f"let a0 = {edge - data_ramp / 2:.12g} + x", f"let a1 = a0 + {data_ramp:.12g}"]

    # x is the width between the 50 % points; reach is the time from the rail to the pulse's far level
    lines = [f"let reach = ({clock_ramp:.12g} + x) / 2",
             f"if reach gt {clock_ramp:.12g}",
             f"  let reach = {clock_ramp:.12g}",
             "end"]
    if search.kind == "width_high":
        lines += [f"let a0 = {edge - clock_ramp / 2:.12g} + reach",
                  f"let a1 = {edge + clock_ramp / 2:.12g} + x - reach",
                  f"let a2 = {edge + clock_ramp / 2:.12g} + x",
                  f"let level = {vdd:g} * reach / {clock_ramp:.12g}"]
    else:
        lines += [f"let a3 = {edge - clock_ramp / 2:.12g} - x",
                  "let a0 = a3 + reach",
                  f"let a1 = {edge + clock_ramp / 2:.12g} - reach",
                  f"let a2 = {edge + clock_ramp / 2:.12g}",
                  f"let level = {vdd:g} * (1 - reach / {clock_ramp:.12g})"]
    return lines + ["if a1 lt a0 + 1e-14", "  let a1 = a0 + 1e-14", "end"]


def search_deck(circuit: Circuit, corner: spice.Corner, netlist: Path, search: Search) -> str:
    """One bisection in one ngspice run: a settled reference, a bracket grown until one end passes and the other
    fails, then halving down to TOLERANCE. Every transient prints its value, verdict and clock to Q."""
    pins = Pins.of(circuit)
    vdd = corner.vdd
    t = search.timeline()
    lines = [*_fixture(circuit, netlist, corner),
             f"v{node(pins.clock)} {node(pins.clock)} 0 pwl(0 0 1e-9 0)",
             f"v{node(pins.data)} {node(pins.data)} 0 pwl(0 0 1e-9 0)",
             f"cload {node(pins.output)} 0 {CONSTRAINT_LOAD:g}p"]
    clock, data = _sources_for(search, vdd, t)
    rising = search.captured == 1
    final_ok = f"qend {'gt' if rising else 'lt'} {0.5 * vdd:g}"
    edge = t["edge"]
    low = max(min(search.low, t["ceiling"]), t["floor"])
    high = min(max(search.high, low), t["ceiling"])

    def attempt(indent: str) -> list[str]:
        return [indent + line for line in [
            *_times(search, t, vdd),
            f"alter @v{node(pins.clock)}[pwl] = [ {clock} ]",
            f"alter @v{node(pins.data)}[pwl] = [ {data} ]",
            _transient(t["stop"]),
            f"meas tran tq when v({node(pins.output)})={0.5 * vdd:g} {'rise' if rising else 'fall'}=1 "
            f"from={edge - t['clock_ramp'] / 2:.12g}",
            f"meas tran qend find v({node(pins.output)}) at={t['stop']:.12g}"]]

    control = [f"let x = {t['ceiling']:.12g}", "let a0 = 0", "let a1 = 0", "let a2 = 0", "let a3 = 0", "let reach = 0",
               "let level = 0", "let failures = 0", "let tq = -1", "let qend = -1", "let ok = 0",
               f"let low = {low:.12g}", f"let high = {high:.12g}", f"let step = {max(high - low, 10e-12):.12g}",
               f"let floor = {t['floor']:.12g}", f"let ceiling = {t['ceiling']:.12g}",
               "let phase = 0", "let tries = 0", "let reference = -1", "let tqlow = -1", "let tqhigh = -1",
               *attempt(""),
               f"if (tq gt 0) and ({final_ok})",
               f"  let reference = tq - {edge:.12g}",
               "end",
               "echo \"reference = $&reference\"",
               "destroy all",
               "let x = high",
               "if reference gt 0",
               f"while tries lt {TRIES}",
               "  let tq = -1",
               "  let qend = -1",
               *attempt("  "),
               f"  let ok = (tq gt 0) and ({final_ok}) and (tq - {edge:.12g} le {PUSH_OUT} * reference)",
               "  echo \"try = $&x ok=$&ok tq=$&tq\"",
               "  if ok eq 0",
               "    let failures = failures + 1",
               "  end",
               "  destroy all",
               "  let tries = tries + 1",
               "  if phase eq 0",
               "    if ok",
               "      let tqhigh = tq",
               "      let phase = 1",
               "      let x = low",
               "    else",
               "      let low = high",
               "      let high = high + step",
               "      let step = step * 2",
               "      if high gt ceiling",
               "        let high = ceiling",
               "      end",
               "      let x = high",
               "    end",
               "  else",
               "    if phase eq 1",
               "      if ok",
               "        let tqhigh = tq",
               "        let high = low",
               "        if low lt floor + 1e-15",
               "          let phase = 2",
               "        else",
               "          let low = low - step",
               "          let step = step * 2",
               "          if low lt floor",
               "            let low = floor",
               "          end",
               "          let x = low",
               "        end",
               "      else",
               "        let tqlow = tq",
               "        let phase = 2",
               "      end",
               "    else",
               "      if ok",
               "        let high = x",
               "        let tqhigh = tq",
               "      else",
               "        let low = x",
               "        let tqlow = tq",
               "      end",
               "    end",
               "  end",
               "  if phase eq 2",
               f"    if high - low lt {TOLERANCE:.6g}",
               "      break",
               "    end",
               "    let x = (low + high) / 2",
               "  end",
               "end",
               "end",
               "echo \"low = $&low\"",
               "echo \"high = $&high\"",
               "echo \"tqlow = $&tqlow\"",
               "echo \"tqhigh = $&tqhigh\"",
               "echo \"phase = $&phase\"",
               "echo \"failures = $&failures\""]
    title = (f"{circuit.name} {search.kind} {search.edge}, clock slew {search.clock_slew:g} ns, "
             f"data slew {search.data_slew:g} ns, {corner.name}")
    return spice.compose(title, corner, lines, control)


def read_search(result: spice.Result, search: Search) -> float:
    """The least passing x, s, with the last bracket interpolated on clock to Q where both ends have one."""
    reference = result.figure("reference")
    if reference is None or reference <= 0:
        raise CharacterisationError(f"{result.deck}: the flip-flop does not store its bit even when settled")
    values = {name: result.figure(name) for name in ("low", "high", "tqlow", "tqhigh", "phase", "failures")}
    missing = [name for name, value in values.items() if value is None]
    if missing:
        raise CharacterisationError(f"{result.deck}: the search printed no {', '.join(missing)}")
    low, high = values["low"], values["high"]
    if values["phase"] != 2 or high - low > TOLERANCE * 1.01:
        raise CharacterisationError(f"{result.deck}: no bracket under {TOLERANCE * 1e12:g} ps in {TRIES} runs "
                                    f"({low:g} to {high:g} s)")
    if values["failures"] < 1:
        raise CharacterisationError(f"{result.deck}: no trial failed down to {low:g} s, so no failure point was found")
    limit = PUSH_OUT * reference
    edge = search.timeline()["edge"]
    late_low, late_high = values["tqlow"] - edge, values["tqhigh"] - edge
    if values["tqlow"] > 0 and late_low > limit > late_high:
        return high - (high - low) * (limit - late_high) / (late_low - late_high)
    return high


def neighbours_first(grid: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """Grid points in the order a search visits them: along each row, then back along the next."""
    rows = sorted({clock for clock, _ in grid})
    order = []
    for at, clock in enumerate(rows):
        row = sorted(data for c, data in grid if c == clock)
        order += [(clock, data) for data in (row if at % 2 == 0 else row[::-1])]
    return order


def bracket(kind: str, previous: float | None, clock_slew: float, data_slew: float) -> tuple[float, float]:
    """A starting bracket around the neighbouring grid point's result, or the wide default."""
    if previous is None:
        return START[kind]
    half = 5e-12 + 0.05 * ramp(max(clock_slew, data_slew))
    return previous - half, previous + half


def run_chain(circuit: Circuit, corner: spice.Corner, netlist: Path, kind: str, edge: str,
              points: list[tuple[float, float]], folder: Path) -> dict[tuple[float, float], float]:
    """Searches over the grid points in turn, each started around its neighbour's result; values in s."""
    previous = None
    found = {}
    for at, (clock, data) in enumerate(points):
        low, high = bracket(kind, previous, clock, data)
        search = Search(kind, edge, clock, data, low, high, DYNAMIC_HOLD_ON if circuit.dynamic else 0.0)
        result = spice.run(Path(folder) / f"p{at}", search_deck(circuit, corner, netlist, search))
        previous = read_search(result, search)
        found[(clock, data)] = previous
    return found


# The whole flip-flop at one corner

@dataclass
class FlopRuns:
    clock: dict[float, ClockFigures] = field(default_factory=dict)
    data: dict[float, DataFigures] = field(default_factory=dict)
    leakage: list[tuple[str, float]] = field(default_factory=list)
    searches: dict[tuple[str, str], dict[tuple[float, float], float]] = field(default_factory=dict)


def tasks(circuit: Circuit, corner: spice.Corner, netlist: Path, folder: Path, runs: FlopRuns) -> list:
    """Callables that fill runs, longest first; each runs its decks one after another."""
    folder = Path(folder)
    found = []
    grid = neighbours_first([(clock, data) for clock in CONSTRAINT_SLEWS for data in CONSTRAINT_SLEWS])
    widths = [(clock, CAPACITANCE_SLEW) for clock in WIDTH_SLEWS]
    for kind in KINDS:
        for edge in DATA_EDGES:
            points = widths if kind.startswith("width") else grid

            def chain(kind=kind, edge=edge, points=points):
                runs.searches[kind, edge] = run_chain(circuit, corner, netlist, kind, edge, points, folder / f"{kind}_{edge}")
            found.append(chain)
    for at, slew in enumerate(SLEWS):
        def clock(slew=slew, at=at):
            result = spice.run(folder / f"clock_s{at}", clock_deck(circuit, corner, netlist, slew))
            runs.clock[slew] = measure_clock(result, corner, slew)

        def data(slew=slew, at=at):
            result = spice.run(folder / f"data_s{at}", data_deck(circuit, corner, netlist, slew))
            runs.data[slew] = measure_data(result, corner, slew)
        found += [clock, data]

    def leakage():
        states = spice.run(folder / "states", state_deck(circuit, corner, netlist))
        result = spice.run(folder / "leakage", leakage_deck(circuit, corner, netlist, read_levels(states, circuit)))
        runs.leakage[:] = read_leakage(result, circuit, corner)
    found.append(leakage)
    return found


def cell(circuit: Circuit, corner: spice.Corner, runs: FlopRuns, area: float) -> liberty.Cell:
    pins = Pins.of(circuit)
    vdd = corner.vdd
    clock_farads = runs.clock[CAPACITANCE_SLEW].clock_charge
    data_farads = runs.data[CAPACITANCE_SLEW].charge
    inputs = {pin: sum(charges) / len(charges) / vdd * 1e12
              for pin, charges in ((pins.data, data_farads), (pins.clock, clock_farads))}
    inputs = {pin: inputs[pin] for pin in circuit.inputs}

    tables = {kind: [] for kind in (*liberty.TIMING_TABLES, *liberty.ENERGY_TABLES)}
    for slew in SLEWS:
        figures = runs.clock[slew]
        for edge in ("rise", "fall"):
            tables[f"cell_{edge}"].append(figures.delay[edge])
            tables[f"{edge}_transition"].append(figures.slew[edge])
            tables[f"{edge}_power"].append(figures.energy[edge])
    arc = liberty.Arc(pins.output, pins.clock, "1", "non_unate",
                      {kind: tables[kind] for kind in liberty.TIMING_TABLES},
                      {kind: tables[kind] for kind in liberty.ENERGY_TABLES}, kind="rising_edge")

    def square(kind: str, edge: str) -> list[list[float]]:
        values = runs.searches[kind, edge]
        return [[values[clock, data] * 1e9 for clock in CONSTRAINT_SLEWS] for data in CONSTRAINT_SLEWS]

    def widest(kind: str) -> list[float]:
        return [max(runs.searches[kind, edge][clock, CAPACITANCE_SLEW] for edge in DATA_EDGES) * 1e9
                for clock in WIDTH_SLEWS]

    held = {liberty.condition({pins.data: level, pins.output: level}):
            {edge: [runs.clock[slew].still[level][edge] for slew in SLEWS] for edge in ("rise", "fall")}
            for level in (1, 0)}

    # with D against Q the rising edge moves Q, whose arc carries that energy
    held |= {liberty.condition({pins.data: 1 - level, pins.output: level}):
             {"rise": [0.0] * len(SLEWS), "fall": [runs.clock[slew].moved[level] for slew in SLEWS]}
             for level in (0, 1)}
    moved = {liberty.condition({pins.clock: level}):
             {edge: [runs.data[slew].energy[level][edge] for slew in SLEWS] for edge in ("rise", "fall")}
             for level in (1, 0)}
    flop = liberty.Flop(pins.clock, pins.data,
                        {edge: square("setup", edge) for edge in DATA_EDGES},
                        {edge: square("hold", edge) for edge in DATA_EDGES},
                        {"high": widest("width_high"), "low": widest("width_low")}, held, moved)
    return liberty.Cell(circuit.name, area, inputs, {pins.output: "IQ"}, list(runs.leakage), [arc], flop)
