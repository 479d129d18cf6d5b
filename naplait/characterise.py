"""Liberty of the combinational cells from ngspice runs on their netlists, one library per corner."""

from __future__ import annotations

import argparse
import itertools
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from naplait import cells, liberty, spice
from naplait.circuit import ROOT, Circuit

# Index grids, ns and pF. The bench point (50 ps, 10 fF) sits on both.
SLEWS = (0.01, 0.025, 0.05, 0.1, 0.2, 0.35, 0.6)
LOADS = (0.001, 0.0025, 0.005, 0.01, 0.025, 0.06)

# Slew of the edges that measure pin capacitance, ns
CAPACITANCE_SLEW = 0.05

# Thresholds as shares of the swing
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

LEAD_NS = 0.2
SETTLE_NS = 0.5
SETTLE_NS_PER_PF = 50.0
SETTLED_SHARE = 0.02
WINDOW_TRIES = 3
INPUT_EDGES = ("up", "down")
LARGEST_STEP = 20e-12

CORNER_NAMES = ("typ_1p20V_25C", "slow_1p08V_125C")


class CharacterisationError(RuntimeError):
    pass


# Arcs

@dataclass(frozen=True)
class ArcPlan:
    pin: str
    related: str
    side: tuple[tuple[str, int], ...]
    sense: str

    @property
    def when(self) -> str:
        return liberty.condition(dict(self.side))

    @property
    def label(self) -> str:
        levels = "_".join(f"{name}{level}" for name, level in self.side)
        return f"{self.related}_{self.pin}_{levels}".lower()

    def output_edges(self) -> tuple[str, str]:
        """The output's edges as the related input rises, then falls."""
        return ("rise", "fall") if self.sense == "positive_unate" else ("fall", "rise")


def arc_plans(circuit: Circuit) -> list[ArcPlan]:
    """Every input-to-output arc, once for each level of the other inputs that lets it through."""
    plans = []
    for pin in circuit.outputs:
        tree = liberty.parse_function(circuit.function[pin])
        unknown = liberty.pins_of(tree) - set(circuit.inputs)
        if unknown:
            raise CharacterisationError(f"{circuit.name}: function of {pin} names {', '.join(sorted(unknown))}")
        for related in circuit.inputs:
            others = [name for name in circuit.inputs if name != related]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = liberty.evaluate(tree, side | {related: 0})
                high = liberty.evaluate(tree, side | {related: 1})
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    plans.append(ArcPlan(pin, related, tuple(side.items()), sense))
    return plans


# Measurements

def crossing(time: np.ndarray, volts: np.ndarray, level: float, rising: bool,
             start: float = -math.inf, stop: float = math.inf) -> float | None:
    """The first time after start (and before stop) that the waveform passes level in the given direction."""
    over = (volts - level) if rising else (level - volts)
    before, after = over[:-1], over[1:]
    found = np.flatnonzero((before < 0) & (after >= 0) & (time[1:] > start) & (time[:-1] < stop))
    if not found.size:
        return None
    at = found[0]
    moment = time[at] + (time[at + 1] - time[at]) * (-before[at]) / (after[at] - before[at])
    return float(moment) if start <= moment <= stop else None


def transition(time: np.ndarray, volts: np.ndarray, vdd: float, rising: bool,
               start: float, stop: float) -> tuple[float, float] | None:
    """(time of the 50 % point, 20 % to 80 % slew), or None if the output never makes the edge."""
    marks = {share: crossing(time, volts, share * vdd, rising, start, stop) for share in (SLEW_LOW, DELAY_SHARE, SLEW_HIGH)}
    if None in marks.values():
        return None
    return marks[DELAY_SHARE], abs(marks[SLEW_HIGH] - marks[SLEW_LOW])


def charge(time: np.ndarray, amperes: np.ndarray, start: float, stop: float) -> float:
    """What flowed between start and stop, less the current still standing at stop."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise CharacterisationError(f"fewer than two time points between {start:g} and {stop:g}")
    span_time, span_current = time[inside], amperes[inside] - amperes[inside][-1]
    return float(np.sum((span_current[1:] + span_current[:-1]) / 2 * np.diff(span_time)))


def level_at(time: np.ndarray, volts: np.ndarray, moment: float) -> float:
    return float(np.interp(moment, time, volts))


def worst(figures: dict) -> tuple:
    """(key, value) of the largest figure; a missing figure is a circuit that failed, so it raises."""
    if not figures:
        raise CharacterisationError("no figures to pick the worst of")
    missing = [key for key, value in figures.items() if value is None]
    if missing:
        raise CharacterisationError(f"no value for {missing[0]}")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


# Decks

def node(port: str) -> str:
    return port.lower()


def netlist_ports(path: Path, cell: str) -> list[str]:
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"no netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise CharacterisationError(f"{path} defines no subcircuit {cell}")


def check_netlist(path: Path, circuit: Circuit) -> None:
    ports = netlist_ports(path, circuit.name)
    if ports != circuit.ports:
        raise CharacterisationError(f"{path}: {circuit.name} has ports {' '.join(ports)}, "
                                    f"and its circuit {' '.join(circuit.ports)}")


@dataclass(frozen=True)
class Schedule:
    """One input edge from a DC operating point, in seconds."""
    ramp: float
    start: float
    stop: float


def schedule(slew: float, load: float, stretch: float = 1.0) -> Schedule:
    """slew in ns and load in pF; the edge gets its rail-to-rail ramp and a settling time that grows with the load."""
    ramp = round(slew / (SLEW_HIGH - SLEW_LOW) * 1e-9, 15)
    start = round(LEAD_NS * 1e-9, 15)
    settle = (SETTLE_NS + SETTLE_NS_PER_PF * load) * stretch * 1e-9
    return Schedule(ramp, start, round(start + ramp + settle, 15))


def pwl(plan: Schedule, vdd: float, rising: bool) -> str:
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    points = [(0.0, low), (plan.start, low), (round(plan.start + plan.ramp, 15), high)]
    return " ".join(f"{moment:.9g} {volts:.9g}" for moment, volts in points)


def _fixture(circuit: Circuit, netlist: Path, corner: spice.Corner) -> list[str]:
    return [
        f'.include "{Path(netlist).resolve()}"',
        f"xdut {' '.join(node(port) for port in circuit.ports)} {circuit.name}",
        f"vvdd {node('VDD')} 0 {corner.vdd:g}",
        f"vvss {node('VSS')} 0 0",
    ]


def arc_deck(circuit: Circuit, corner: spice.Corner, netlist: Path, arc: ArcPlan, slew: float, stretch: float) -> str:
    """Each load gets two transients, the related input rising and then falling, each from its DC operating point."""
    side = dict(arc.side)
    source = f"v{node(arc.related)}"
    lines = _fixture(circuit, netlist, corner)
    for name in circuit.inputs:
        if name == arc.related:
            lines.append(f"{source} {node(name)} 0 pwl({pwl(schedule(slew, LOADS[0]), corner.vdd, True)})")
        else:
            lines.append(f"v{node(name)} {node(name)} 0 {side[name] * corner.vdd:g}")
    for name in circuit.outputs:
        lines.append(f"cload_{node(name)} {node(name)} 0 {LOADS[0]:g}p")

    probes = " ".join([f"v({node(arc.related)})", *(f"v({node(name)})" for name in circuit.outputs),
                       "i(vvdd)", f"i({source})"])
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for at, load in enumerate(LOADS):
        plan = schedule(slew, load, stretch)
        control.append(f"alter cload_{node(arc.pin)} = {load:g}p")
        for edge in INPUT_EDGES:
            control += [f"alter @{source}[pwl] = [ {pwl(plan, corner.vdd, edge == 'up')} ]",
                        f"tran {LARGEST_STEP / 20:.6g} {plan.stop:.9g} 0 {LARGEST_STEP:.6g}",
                        f"wrdata load{at}_{edge}.txt {probes}",
                        "destroy all"]
    title = f"{circuit.name} {arc.related}->{arc.pin} when {arc.when}, slew {slew:g} ns, {corner.name}"
    return spice.compose(title, corner, lines, control)


def leakage_deck(circuit: Circuit, corner: spice.Corner, netlist: Path) -> str:
    lines = _fixture(circuit, netlist, corner)
    lines += [f"v{node(name)} {node(name)} 0 0" for name in circuit.inputs]
    sources = [("VDD", "vvdd"), ("VSS", "vvss"), *((name, f"v{node(name)}") for name in circuit.inputs)]
    total = " + ".join(f"v({node(port)})*i({source})" for port, source in sources)
    control = []
    for at, levels in enumerate(itertools.product((0, 1), repeat=len(circuit.inputs))):
        control += [f"alter v{node(name)} = {level * corner.vdd:g}" for name, level in zip(circuit.inputs, levels)]
        control += ["op", f"let leak{at} = -({total})", f"print leak{at}", "destroy all"]
    return spice.compose(f"{circuit.name} leakage, {corner.name}", corner, lines, control)


# Reading the runs

@dataclass
class EdgeFigures:
    delay: float | None = None        # ns
    slew: float | None = None         # ns
    energy: float | None = None       # pJ, internal
    input_charge: float = 0.0         # C


def measure_arc_run(result: spice.Result, circuit: Circuit, corner: spice.Corner, arc: ArcPlan,
                    slew: float, stretch: float) -> tuple[list[dict[str, EdgeFigures]], bool]:
    """Per load, the figures of the output's rise and fall, and whether every edge settled in its window."""
    columns = 2 + len(circuit.outputs) + 2
    output = 2 + circuit.outputs.index(arc.pin)
    tolerance = SETTLED_SHARE * corner.vdd
    figures, settled = [], True
    for at, load in enumerate(LOADS):
        plan = schedule(slew, load, stretch)
        per_edge = {}
        for input_edge, edge in zip(INPUT_EDGES, arc.output_edges()):
            data = result.table(f"load{at}_{input_edge}.txt", columns)
            time, volts, supply, source = data[:, 0], data[:, output], -data[:, -2], -data[:, -1]
            if time[-1] < plan.stop * (1 - 1e-9):
                raise spice.SimulationError(f"{result.deck}: load{at}_{input_edge}.txt ends at {time[-1]:g} s, before {plan.stop:g} s")
            rising = edge == "rise"
            before, after = (0.0, corner.vdd) if rising else (corner.vdd, 0.0)
            if abs(level_at(time, volts, plan.start) - before) > tolerance or abs(volts[-1] - after) > tolerance:
                settled = False
            figure = EdgeFigures()
            if found := transition(time, volts, corner.vdd, rising, plan.start, plan.stop):
                figure.delay = (found[0] - (plan.start + plan.ramp / 2)) * 1e9
                figure.slew = found[1] * 1e9
            joules = corner.vdd * charge(time, supply, plan.start, plan.stop)
            if rising:
                joules -= load * 1e-12 * corner.vdd ** 2
            figure.energy = joules * 1e12
            figure.input_charge = charge(time, source, plan.start, plan.stop)
            per_edge[edge] = figure
        figures.append(per_edge)
    return figures, settled


@dataclass
class Measured:
    deck: Path
    figures: list[dict[str, EdgeFigures]] | None = None
    leakage: list[tuple[str, float]] | None = None


def read_leakage(result: spice.Result, circuit: Circuit) -> list[tuple[str, float]]:
    found = []
    for at, levels in enumerate(itertools.product((0, 1), repeat=len(circuit.inputs))):
        watts = result.figure(f"leak{at}")
        if watts is None:
            raise CharacterisationError(f"{result.deck}: no leakage for state {at}")
        found.append((liberty.condition(dict(zip(circuit.inputs, levels))), watts * 1e12))
    return found


# The whole library

@dataclass
class Job:
    circuit: Circuit
    corner: spice.Corner
    netlist: Path
    arc: ArcPlan | None
    slew: float | None
    stretch: float
    folder: Path

    def deck(self) -> str:
        if self.arc is None:
            return leakage_deck(self.circuit, self.corner, self.netlist)
        return arc_deck(self.circuit, self.corner, self.netlist, self.arc, self.slew, self.stretch)


def jobs_for(names: list[str], netlist_dir: Path, corners: list[spice.Corner], sim_dir: Path) -> list[Job]:
    jobs = []
    for corner in corners:
        for name in names:
            circuit = cells.circuit(name)
            if circuit.clocked_on:
                continue
            netlist = Path(netlist_dir) / f"{name}.spice"
            check_netlist(netlist, circuit)
            base = Path(sim_dir) / corner.name / name
            jobs.append(Job(circuit, corner, netlist, None, None, 1.0, base / "leakage"))
            for arc in arc_plans(circuit):
                for at, slew in enumerate(SLEWS):
                    jobs.append(Job(circuit, corner, netlist, arc, slew, 1.0, base / f"{arc.label}_s{at}"))
    return jobs


def simulate(jobs: list[Job], workers: int | None = None, report=print) -> dict[int, Measured]:
    """Run every deck; an arc deck whose edges outlast their window runs again with twice the time."""
    outcome: dict[int, Measured] = {}
    pending = list(range(len(jobs)))
    for attempt in range(WINDOW_TRIES):
        if attempt:
            report(f"characterise: {len(pending)} decks again with {jobs[pending[0]].stretch:g} times the settling time")
        results = spice.run_all([(jobs[at].folder, jobs[at].deck()) for at in pending], workers)
        again = []
        for at, result in zip(pending, results):
            job = jobs[at]
            if job.arc is None:
                outcome[at] = Measured(result.deck, leakage=read_leakage(result, job.circuit))
                continue
            figures, settled = measure_arc_run(result, job.circuit, job.corner, job.arc, job.slew, job.stretch)
            outcome[at] = Measured(result.deck, figures=figures)
            if not settled:
                again.append(at)
        if not again:
            return outcome
        if attempt < WINDOW_TRIES - 1:
            for at in again:
                jobs[at].stretch *= 2
        pending = again
    job = jobs[pending[0]]
    raise CharacterisationError(f"{job.circuit.name} {job.arc.related}->{job.arc.pin} when {job.arc.when} at {job.corner.name}: "
                                f"the output does not settle in {job.stretch:g} times the usual window; see {job.folder}")


def assemble(names: list[str], corner: spice.Corner, jobs: list[Job], outcome: dict[int, Measured],
             areas: dict[str, float], flops: dict[str, liberty.Cell] | None = None) -> liberty.Library:
    from naplait import sequential
    library_cells = []
    for name in names:
        circuit = cells.circuit(name)
        if circuit.clocked_on:
            if not flops or name not in flops:
                raise CharacterisationError(f"{name} at {corner.name} has no flip-flop figures")
            library_cells.append(flops[name])
            continue
        mine = [(job, outcome[at]) for at, job in enumerate(jobs) if job.corner == corner and job.circuit.name == name]
        leakage = next(measured.leakage for job, measured in mine if job.arc is None)
        capacitance = {pin: [] for pin in circuit.inputs}
        arcs = []
        for arc in arc_plans(circuit):
            runs = {job.slew: measured for job, measured in mine if job.arc == arc}
            tables = {kind: [] for kind in (*liberty.TIMING_TABLES, *liberty.ENERGY_TABLES)}
            for slew in SLEWS:
                rows = {kind: [] for kind in tables}
                for at, per_edge in enumerate(runs[slew].figures):
                    for edge in ("rise", "fall"):
                        figure = per_edge[edge]
                        if figure.delay is None:
                            raise CharacterisationError(
                                f"{name} {arc.related}->{arc.pin} when {arc.when} at {corner.name}: the output never "
                                f"makes its {edge} at slew {slew:g} ns, load {LOADS[at]:g} pF; see {runs[slew].deck}")
                        rows[f"cell_{edge}"].append(figure.delay)
                        rows[f"{edge}_transition"].append(figure.slew)
                        rows[f"{edge}_power"].append(figure.energy)
                    if at == 0 and math.isclose(slew, CAPACITANCE_SLEW):
                        capacitance[arc.related] += [abs(per_edge[edge].input_charge) / corner.vdd * 1e12 for edge in ("rise", "fall")]
                for kind in tables:
                    tables[kind].append(rows[kind])
            arcs.append(liberty.Arc(arc.pin, arc.related, arc.when, arc.sense,
                                    {kind: tables[kind] for kind in liberty.TIMING_TABLES},
                                    {kind: tables[kind] for kind in liberty.ENERGY_TABLES}))
        missing = [pin for pin, values in capacitance.items() if not values]
        if missing:
            raise CharacterisationError(f"{name}: no run measures the capacitance of {', '.join(missing)}")
        if name not in areas:
            raise CharacterisationError(f"no area given for {name}")
        library_cells.append(liberty.Cell(
            name, areas[name], {pin: sum(values) / len(values) for pin, values in capacitance.items()},
            dict(circuit.function), leakage, arcs))
    return liberty.Library(f"naplait_{corner.name}", corner.name, corner.vdd, corner.temp,
                           list(SLEWS), list(LOADS), library_cells,
                           list(sequential.CONSTRAINT_SLEWS), list(sequential.WIDTH_SLEWS))


def characterise_flops(names: list[str], netlist_dir: Path, corners: list[spice.Corner], sim_dir: Path,
                       workers: int | None, areas: dict[str, float]) -> dict[tuple[str, str], liberty.Cell]:
    """Each flip-flop's searches and decks on one pool, the long search chains first."""
    from naplait import sequential
    runs, work = {}, []
    for corner in corners:
        for name in names:
            circuit = cells.circuit(name)
            netlist = Path(netlist_dir) / f"{name}.spice"
            check_netlist(netlist, circuit)
            runs[name, corner.name] = sequential.FlopRuns()
            work += sequential.tasks(circuit, corner, netlist, Path(sim_dir) / corner.name / name, runs[name, corner.name])
    if not work:
        return {}
    work.sort(key=lambda task: 0 if task.__name__ == "chain" else 1)
    spice.run_calls(work, workers)
    return {(name, corner_name): sequential.cell(cells.circuit(name), spice.corner(corner_name), found, areas[name])
            for (name, corner_name), found in runs.items()}


def library_path(out_dir: Path, corner_name: str) -> Path:
    return Path(out_dir) / f"naplait_{corner_name}.lib"


def characterise_library(names: list[str], netlist_dir: Path, out_dir: Path, areas: dict[str, float],
                         corner_names: tuple[str, ...] = CORNER_NAMES, sim_dir: Path | None = None,
                         workers: int | None = None, report=print) -> list[Path]:
    """Characterise the cells at each corner and write one library a corner. Returns the paths written."""
    for name in names:
        cells.module(name)
    unknown = sorted(set(areas) - set(names))
    if unknown:
        raise CharacterisationError(f"areas given for cells not characterised: {', '.join(unknown)}")
    missing = [name for name in names if name not in areas]
    if missing:
        raise CharacterisationError(f"no area given for {', '.join(missing)}")
    corners = [spice.corner(name) for name in corner_names]
    sim_dir = Path(sim_dir) if sim_dir else ROOT / "build" / "sim" / "characterise"

    began = time.monotonic()
    flops = characterise_flops([name for name in names if cells.circuit(name).clocked_on], netlist_dir, corners,
                               sim_dir, workers, areas)
    jobs = jobs_for(names, netlist_dir, corners, sim_dir)
    outcome = simulate(jobs, workers, report)
    report(f"characterise: {len(jobs)} decks and {len(flops)} flip-flop corners at {len(corners)} corners on "
           f"{workers or spice.jobs()} workers in {time.monotonic() - began:.1f} s")

    began = time.monotonic()
    written = []
    for corner in corners:
        library = assemble(names, corner, jobs, outcome, areas,
                           {name: flop for (name, corner_name), flop in flops.items() if corner_name == corner.name})
        path = library_path(out_dir, corner.name)
        liberty.write_library(library, path)
        written.append(path)
    report(f"characterise: wrote {', '.join(str(path) for path in written)} in {time.monotonic() - began:.1f} s")
    return written


def _area(text: str) -> tuple[str, float]:
    name, _, value = text.partition("=")
    try:
        area = float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"--area takes CELL=UM2, not {text!r}") from None
    if not name or not math.isfinite(area) or area <= 0:
        raise argparse.ArgumentTypeError(f"--area takes CELL=UM2 with a positive area, not {text!r}")
    return name, area


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m naplait.characterise", description=__doc__)
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--netlist-dir", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "lib")
    parser.add_argument("--area", type=_area, action="append", default=[], metavar="CELL=UM2")
    parser.add_argument("--corner", action="append", choices=CORNER_NAMES, help="default: both")
    parser.add_argument("--sim-dir", type=Path)
    parser.add_argument("--jobs", type=int)
    options = parser.parse_args(argv)
    began = time.monotonic()
    try:
        characterise_library(options.cells, options.netlist_dir, options.out, dict(options.area),
                             tuple(options.corner or CORNER_NAMES), options.sim_dir, options.jobs)
    except (CharacterisationError, spice.SimulationError, liberty.LibertyError, cells.UnknownCell) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: done in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
