"""The sizing loop: each candidate is drawn, extracted and simulated, and the smallest one that holds every
target at both corners becomes the cell's sizing."""

from __future__ import annotations

import hashlib
import json
import os
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from naplait import bench, cells, energy, spice, template
from naplait.circuit import ROOT, Size, SizingError, check_size, limits
from naplait.layout import PlanError

LIMITS = spice.LIMITS
SCRATCH = ROOT / "build" / "shrink"

EVALUATIONS = 600
GUARD = 0.03
# rows whose aim the plan gives outright, in place of the guard
AIMS = {"sr_margin": 1.25}
SHRINK = 0.9
GROW = 1.1
TYPICAL = "typ_1p20V_25C"
# the corner where the rows bind
BINDING = "slow_1p08V_125C"

# each cell's rows; npl_xor2_1 and npl_dff_tg_1 also hold the PRBS7 feedback under the slices' loads
TARGETS = {
    "npl_xor2_1": ("xor2_delay", "prbs7_loop_period"),
    "npl_mux2_1": ("mux2_delay",),
    "npl_dff_tg_1": ("dff_tg_overhead", "prbs7_loop_period"),
    "npl_dff_c2mos_1": ("dff_c2mos_overhead",),
    "npl_dff_tspc_1": ("dff_tspc_overhead", "dff_tspc_glitch"),
}


# figures that only a broken run gives at zero or below: delays, periods, energies
POSITIVE = ("_ps", "_fj")


class ShrinkError(RuntimeError):
    """The run cannot go on: a tool failed, an input is wrong, or a check could not run."""


# Targets

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    key: str
    max: float | None = None
    min: float | None = None

    @property
    def aim(self) -> float:
        if self.name in AIMS:
            return AIMS[self.name]
        return self.max * (1 - GUARD) if self.max is not None else self.min * (1 + GUARD)

    def share(self, value: float | None) -> float:
        """How far the value has used up the aim: 1 at the aim, above 1 past it."""
        if value is None:
            return float("inf")
        if self.max is not None:
            return value / self.aim
        return self.aim / value if value > 0 else float("inf")

    def meets(self, value: float | None) -> bool:
        return self.share(value) <= 1


def rows(cell: str, limits_file: Path = LIMITS) -> list[Row]:
    if cell not in TARGETS:
        raise ShrinkError(f"{cell} has no targets; the loop knows {', '.join(TARGETS)}")
    try:
        entries = {entry["name"]: entry for entry in tomllib.loads(Path(limits_file).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise ShrinkError(f"cannot read the rows of {limits_file}: {error!r}") from error
    found = []
    for name in TARGETS[cell]:
        if name not in entries:
            raise ShrinkError(f"{limits_file} has no row {name}")
        entry = entries[name]
        bench_name, _, key = entry.get("figure", "").partition(".")
        if not key or ("max" in entry) == ("min" in entry):
            raise ShrinkError(f"row {name} needs a figure BENCH.NAME and one bound")
        found.append(Row(name, bench_name, key, entry.get("max"), entry.get("min")))
    return found


# Sizes and moves

def sizes_to_json(sizes: dict[str, Size]) -> dict:
    return {group: {"w": size.w, "l": size.l, "fingers": size.fingers} for group, size in sizes.items()}


def sizes_from_json(data: dict) -> dict[str, Size]:
    """The sizes as the history holds them, whose keys JSON has put in alphabetical order."""
    return {group: Size(w=entry["w"], l=entry["l"], fingers=entry["fingers"]) for group, entry in data.items()}


def caps(cell: str) -> dict[str, float]:
    """Widest finger each group may take, the device region of its row."""
    region = template.load()
    found = {}
    for device in cells.circuit(cell).devices:
        found[device.group] = region.p_max_w if device.is_pmos else region.n_max_w
    return found


def resized(size: Size, factor: float, cap: float) -> Size | None:
    """The size moved by factor, on the grid, held between the floor and the cap; None if that is no move."""
    grid, floor, _ = limits()
    width = round(round(size.w * factor / grid) * grid, 3)
    width = min(max(width, floor), round(int(cap / grid + 1e-9) * grid, 3))
    if abs(width - size.w) < grid / 2:
        return None
    return Size(w=width, l=size.l, fingers=size.fingers)


@dataclass(frozen=True)
class Candidate:
    move: str
    kind: str                   # seed, width, column
    sizes: dict[str, Size]
    group: str | None = None    # the group a width move changes


def width_candidates(cell: str, sizes: dict[str, Size], factor: float) -> list[Candidate]:
    found = []
    limit = caps(cell)
    for group in cells.groups(cell):
        size = sizes[group]
        moved = resized(size, factor, limit[group])
        if moved:
            found.append(Candidate(f"{group} {size.w:.3f} to {moved.w:.3f}", "width", dict(sizes, **{group: moved}), group))
    return found


def drawable(cell: str, sizes: dict[str, Size]) -> bool:
    from naplait import layout
    try:
        layout.draw(cells.circuit(cell, sizes), sizes, cells.plan(cell, sizes))
    except (PlanError, SizingError):
        return False
    return True


def column_candidates(cell: str, sizes: dict[str, Size], step: int) -> list[Candidate]:
    """A finger taken from (step -1) or added to (step +1) each finger set. A finger added keeps the
    finger's width. A finger taken keeps the set's total width, or as much of it as the row and the plan
    hold: the widened fingers step back by a tenth of the widening at a time until the cell draws."""
    grid, _, _ = limits()
    limit = caps(cell)
    found = []
    for members in cells.finger_sets(cell):
        counts = {sizes[group].fingers for group in members}
        if len(counts) != 1:
            raise ShrinkError(f"{cell}: the finger set {', '.join(members)} has counts {sorted(counts)}")
        count = counts.pop()
        if count + step < 1:
            continue
        label = f"{'+'.join(members)} fingers {count} to {count + step}"
        if step > 0:
            moved = {group: Size(w=sizes[group].w, l=sizes[group].l, fingers=count + step) for group in members}
            found.append(Candidate(label, "column", dict(sizes, **moved)))
            continue
        for share in range(10, -1, -1):
            moved = {}
            for group in members:
                size = sizes[group]
                wide = min(size.w * count / (count + step), int(limit[group] / grid + 1e-9) * grid)
                width = round(round((size.w + (wide - size.w) * share / 10) / grid) * grid, 3)
                moved[group] = Size(w=width, l=size.l, fingers=count + step)
            candidate = dict(sizes, **moved)
            if share == 0 or drawable(cell, candidate):
                kept = "" if share == 10 else f", {share * 10} % of the widening"
                found.append(Candidate(label + kept, "column", candidate))
                break
    return found


# Outcomes

@dataclass
class Outcome:
    number: int
    move: str
    kind: str
    sizes: dict[str, Size]
    sites: int | None = None
    figures: dict[str, float | None] = field(default_factory=dict)     # "ROW@CORNER"
    extras: dict[str, float] = field(default_factory=dict)             # "FIGURE@CORNER", reported only
    energy: float | None = None                                        # fJ per bit, typical corner
    failure: str | None = None                                         # why the candidate cannot stand
    status: str = "evaluated"                                          # seed, accepted, rejected, evaluated
    folder: str | None = None

    def value(self, row: Row, corner: str) -> float | None:
        return self.figures.get(f"{row.name}@{corner}")

    def worst_share(self, checks: list[tuple[Row, str]]) -> float:
        if self.failure:
            return float("inf")
        return max(row.share(self.value(row, corner)) for row, corner in checks)

    def missed(self, checks: list[tuple[Row, str]]) -> list[str]:
        found = []
        for row, corner in checks:
            value = self.value(row, corner)
            if not row.meets(value):
                shown = "nothing" if value is None else f"{value:.1f}"
                found.append(f"{row.name} at {corner}: {shown} against an aim of {row.aim:.1f}")
        return found

    def to_json(self) -> dict:
        return {"number": self.number, "move": self.move, "kind": self.kind, "sizes": sizes_to_json(self.sizes),
                "sites": self.sites, "figures": self.figures, "extras": self.extras, "energy": self.energy,
                "failure": self.failure, "status": self.status, "folder": self.folder}

    @classmethod
    def from_json(cls, data: dict) -> "Outcome":
        return cls(data["number"], data["move"], data["kind"], sizes_from_json(data["sizes"]), data["sites"],
                   data["figures"], data["extras"], data["energy"], data["failure"], data["status"], data["folder"])


def every(targets: list[Row], corners: list[str]) -> list[tuple[Row, str]]:
    return [(row, corner) for row in targets for corner in corners]


def gain(current: Outcome, outcome: Outcome, checks: list[tuple[Row, str]]) -> float:
    """How much of the aim the move wins back on the worst row."""
    return current.worst_share(checks) - outcome.worst_share(checks)


def upsizing_choice(current: Outcome, outcomes: list[Outcome], checks: list[tuple[Row, str]]) -> list[Outcome]:
    """Moves with a positive gain: width moves by delay gained per energy added (those that add none
    first, by gain), column moves by gain per site added."""
    def rank(outcome):
        won = gain(current, outcome, checks)
        added = outcome.energy - current.energy if outcome.kind == "width" else outcome.sites - current.sites
        return (0, -won) if added <= 0 else (1, -won / added)

    kept = [o for o in outcomes if not o.failure and o.energy is not None and o.sites is not None
            and gain(current, o, checks) > 0]
    return sorted(kept, key=rank)


def shrinking_choice(current: Outcome, outcomes: list[Outcome], checks: list[tuple[Row, str]]) -> list[Outcome]:
    """Candidates that meet the given rows and save sites or energy: most sites saved, then most energy."""
    better = [o for o in outcomes
              if not o.failure and o.energy is not None and o.sites is not None
              and not o.missed(checks)
              and (o.sites < current.sites or (o.sites == current.sites and o.energy < current.energy))]
    return sorted(better, key=lambda o: (o.sites, o.energy))


def why_not(current: Outcome, outcome: Outcome, checks: list[tuple[Row, str]], upsizing: bool) -> str:
    """The reason a candidate that failed nothing was not taken."""
    if upsizing:
        return "no gain" if gain(current, outcome, checks) <= 0 else "passed over for a better move"
    if outcome.missed(checks):
        return "; ".join(outcome.missed(checks))
    if outcome.sites > current.sites or (outcome.sites == current.sites and outcome.energy >= current.energy):
        return "saves neither sites nor energy"
    return "passed over for a better move"


# History

class History:
    """Outcomes as JSON lines, a round at a time, each round closed by a line of its own. A run that was
    cut off resumes from its last accepted sizing, and a round that was not closed is run again."""

    def __init__(self, path: Path):
        self.path = Path(path)

    def records(self) -> list[dict]:
        if not self.path.is_file():
            return []
        found = []
        for number, line in enumerate(self.path.read_text().split("\n"), 1):
            if not line.strip():
                continue
            try:
                found.append(json.loads(line))
            except json.JSONDecodeError as error:
                raise ShrinkError(f"{self.path}, line {number}: {error}") from None
        return found

    def closed(self) -> list[dict]:
        """The records up to the last closed round."""
        records = self.records()
        ends = [index for index, record in enumerate(records) if "round" in record or "ended" in record]
        return records[:ends[-1] + 1] if ends else []

    def append(self, *records: dict) -> None:
        self.path.parent.mkdir(parents=True, exist_ok=True)
        with open(self.path, "a") as out:
            out.write("".join(json.dumps(record, sort_keys=True) + "\n" for record in records))
            out.flush()
            os.fsync(out.fileno())

    def outcomes(self) -> list[Outcome]:
        try:
            return [Outcome.from_json(record) for record in self.closed() if "move" in record]
        except (KeyError, TypeError, ValueError) as error:
            raise ShrinkError(f"{self.path} holds a record the loop cannot read ({error!r})") from None

    def rounds(self) -> list[dict]:
        return [record for record in self.closed() if "round" in record]

    def ended(self) -> bool:
        return any("ended" in record or record.get("finished") for record in self.records())

    def start_over(self) -> None:
        """Keeps an earlier history beside the new one."""
        if self.path.is_file():
            count = len(list(self.path.parent.glob(f"{self.path.stem}.*{self.path.suffix}")))
            self.path.rename(self.path.with_name(f"{self.path.stem}.{count + 1}{self.path.suffix}"))


# The loop

@dataclass
class Result:
    cell: str
    best: Outcome
    evaluations: int
    accepted: list[Outcome]
    missed: list[str]
    seconds: float              # over every session of the run


def run(cell: str, seed: dict[str, Size], evaluator, history: History, corners: list[str],
        limit: int = EVALUATIONS, log=print) -> Result:
    """The loop. evaluator.evaluate(cell, [(number, Candidate)], checks) gives outcomes with those
    (row, corner) figures and the energy (a candidate that cannot be drawn or whose circuit fails comes
    back with its failure); evaluator.complete(cell, outcome, checks) adds figures;
    evaluator.accepts(cell, outcome) returns the reason the kit's DRC or the logic check refuses it, or
    None; evaluator.inputs(cell) names what the figures rest on, which a resumed run must find unchanged."""
    targets = rows(cell)
    checks = every(targets, corners)
    # a shrinking round screens every candidate on the cell's own bench at the binding corner, and runs
    # the other rows and corners only for the one about to be accepted
    binding = BINDING if BINDING in corners else corners[0]
    screen = [(row, binding) for row in targets if row.bench == targets[0].bench]
    rest = [check for check in checks if check not in screen]
    inputs = dict(evaluator.inputs(cell), seed=sizes_to_json(seed), corners=corners)

    done = history.outcomes()
    accepted = [o for o in done if o.status in ("seed", "accepted")]
    count = len(done)
    earlier = sum(record.get("seconds", 0) for record in history.rounds())
    start = time.monotonic()
    if accepted:
        before = history.rounds()[0].get("inputs")
        if before != inputs:
            changed = sorted(key for key in set(before or {}) | set(inputs) if (before or {}).get(key) != inputs.get(key))
            raise ShrinkError(f"{history.path} was begun on other inputs ({', '.join(changed)} changed); "
                              "start again with --fresh")
        current = accepted[-1]
        log(f"{cell}: resumed after {count} evaluations from {current.move}")
    else:
        count = 1
        current = evaluator.evaluate(cell, [(count, Candidate("seed", "seed", seed))], checks)[0]
        if current.failure:
            raise ShrinkError(f"{cell}: the seed fails: {current.failure}")
        refused = evaluator.accepts(cell, current)
        if refused:
            raise ShrinkError(f"{cell}: the seed is refused: {refused}")
        current.status = "seed"
        history.append(current.to_json(), {"round": 0, "evaluations": count, "inputs": inputs,
                                           "seconds": round(time.monotonic() - start, 1)})
        accepted = [current]
        log(f"{cell}: seed {current.sites} sites, {describe(current, checks)}")

    stop = "no move accepted"
    while count < limit:
        began = time.monotonic()
        upsizing = bool(current.missed(checks))
        # upsizing tries width moves first and moves that add a column only when none of them is taken
        if upsizing:
            stages = [width_candidates(cell, current.sizes, GROW), column_candidates(cell, current.sizes, +1)]
        else:
            stages = [column_candidates(cell, current.sizes, -1) + width_candidates(cell, current.sizes, SHRINK)]
        outcomes, chosen = [], None
        for candidates in stages:
            candidates = candidates[:limit - count]
            if not candidates or chosen:
                continue
            numbered = [(count + index + 1, candidate) for index, candidate in enumerate(candidates)]
            count += len(numbered)
            found = evaluator.evaluate(cell, numbered, checks if upsizing else screen)
            outcomes += found
            ranked = upsizing_choice(current, found, checks) if upsizing else shrinking_choice(current, found, screen)
            for outcome in ranked:
                if not upsizing and rest:
                    evaluator.complete(cell, outcome, rest)
                    if outcome.failure or outcome.missed(checks):
                        outcome.failure = outcome.failure or "; ".join(outcome.missed(checks))
                        continue
                refused = evaluator.accepts(cell, outcome)
                if refused:
                    outcome.failure = refused
                    continue
                chosen = outcome
                break
        if not outcomes:
            stop = "no move left"
            break
        for outcome in outcomes:
            outcome.status = "accepted" if outcome is chosen else "rejected"
            if outcome is not chosen and not outcome.failure:
                outcome.failure = why_not(current, outcome, checks if upsizing else screen, upsizing)
        history.append(*(outcome.to_json() for outcome in outcomes),
                       {"round": len(history.rounds()), "evaluations": count,
                        "seconds": round(time.monotonic() - began, 1)})
        if chosen is None:
            break
        current = chosen
        accepted.append(chosen)
        log(f"{cell}: {count} evaluations, took {chosen.move}: {chosen.sites} sites, {describe(chosen, checks)}")
    else:
        stop = f"the cap of {limit} evaluations"

    seconds = earlier + time.monotonic() - start
    history.append({"ended": stop, "evaluations": count, "seconds": round(seconds, 1)})
    return Result(cell, current, count, accepted, current.missed(checks), seconds)


def describe(outcome: Outcome, checks: list[tuple[Row, str]]) -> str:
    parts = [f"{row.name} {outcome.value(row, corner):.1f} at {corner}"
             for row, corner in checks if outcome.value(row, corner) is not None]
    if outcome.energy is not None:
        parts.append(f"{outcome.energy:.2f} fJ per bit")
    return ", ".join(parts)


# Candidates on disk

def _copy(source: Path, target: Path) -> None:
    if not source.is_file():
        raise ShrinkError(f"{source} is missing; it is copied into every candidate's scratch root")
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, target)


def drawn_widths(text: str) -> list[tuple[str, str, float, float]]:
    """(model, gate net, finger width, length) of every finger in a netlist, ng fingers counted apart."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0][0].upper() not in "XM" or len(words) < 6:
            continue
        model = next((word for word in words if word in ("sg13_lv_nmos", "sg13_lv_pmos")), None)
        if model is None:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            width = float(values["w"].rstrip("u"))
            length = float(values["l"].rstrip("u"))
            fingers = int(values.get("ng", "1"))
        except (KeyError, ValueError) as error:
            raise ShrinkError(f"unreadable device line {line!r} ({error!r})") from None
        found += [(model, words[2], round(width / fingers, 3), round(length, 3))] * fingers
    return sorted(found)


def check_widths(extracted: Path, schematic: Path) -> None:
    """The extracted fingers must be the candidate's, one for one, each on its gate net. Extraction renames
    the nets that the schematic leaves unlabelled, so a gate net that only one side names is left out."""
    got, wanted = drawn_widths(extracted.read_text()), drawn_widths(schematic.read_text())
    if not wanted:
        raise ShrinkError(f"{schematic} holds no device")
    shared = {entry[1] for entry in got} & {entry[1] for entry in wanted}
    got, wanted = ([(model, gate if gate in shared else "*", width, length) for model, gate, width, length in side]
                   for side in (got, wanted))
    got, wanted = sorted(got), sorted(wanted)
    if got != wanted:
        extra = sorted(set(got) - set(wanted))[:3]
        lost = sorted(set(wanted) - set(got))[:3]
        raise ShrinkError(f"{extracted} does not hold the candidate's devices ({len(got)} fingers against "
                          f"{len(wanted)}; not in the sizing {extra}, not drawn {lost})")


class Evaluator:
    """Candidates in their own scratch roots under build/shrink/CELL/, with copies of the sign-off
    configuration, the limits, the benches and the other cells' files at the configured paths."""

    def __init__(self, root: Path = SCRATCH, workers: int | None = None, project: Path = ROOT):
        self.root = Path(root).resolve()
        self.workers = workers or spice.jobs()
        self.project = Path(project)
        self.benches = bench.load(self.project / "signoff" / "naplait.toml", self.project)

    def folder(self, cell: str, number: int) -> Path:
        return self.root / cell / f"{number:04d}"

    # drawing and extraction
    def prepare(self, cell: str, number: int, candidate: Candidate) -> Outcome:
        from naplait import generate
        outcome = Outcome(number, candidate.move, candidate.kind, candidate.sizes)
        folder = self.folder(cell, number)
        outcome.folder = str(folder.relative_to(self.project)) if folder.is_relative_to(self.project) else str(folder)
        if folder.exists():
            shutil.rmtree(folder)
        try:
            for group, size in candidate.sizes.items():
                check_size(group, size)
        except SizingError as error:
            outcome.failure = f"sizing: {error}"
            return outcome
        project = self.project
        for name in ("naplait.toml", "naplait.limits.toml"):
            _copy(project / "signoff" / name, folder / "signoff" / name)
        for entry in self.benches.values():
            _copy(entry.deck, folder / entry.deck.relative_to(project))
        for view in ("lef", "lib", "verilog", "spice"):
            for path in sorted((project / view).glob("*")):
                _copy(path, folder / view / path.name)
        for other in cells.CELLS:
            if other != cell:
                _copy(project / "build" / "gds" / f"{other}.gds", folder / "build" / "gds" / f"{other}.gds")
                _copy(project / "build" / "extracted" / f"{other}.spice",
                      folder / "build" / "extracted" / f"{other}.spice")
        (folder / "build" / "venv").symlink_to(project / "build" / "venv")
        write_sizing(folder / "sizing" / f"{cell}.toml", cell, candidate.sizes, [f"# candidate {number}: {candidate.move}"])

        try:
            canvas = generate.generate(cell, build=folder / "build", sizes=candidate.sizes)
        except (PlanError, SizingError) as error:
            outcome.failure = f"drawing: {error}"
            return outcome
        outcome.sites = canvas.width // round(template.SITE_W * 1000)
        shutil.copyfile(folder / "build" / "spice" / f"{cell}.spice", folder / "spice" / f"{cell}.spice")

        done = subprocess.run(["signoff", "extract", "signoff/naplait.toml", cell], cwd=folder,
                              capture_output=True, text=True)
        extracted = folder / "build" / "extracted" / f"{cell}.spice"
        (folder / "extract.log").write_text(done.stdout + done.stderr)
        if done.returncode or not extracted.is_file():
            raise ShrinkError(f"signoff extract of candidate {number} ({candidate.move}) failed; see {folder / 'extract.log'}")
        check_widths(extracted, folder / "spice" / f"{cell}.spice")
        return outcome

    # simulation
    def _runs(self, cell: str, outcome: Outcome, checks: list[tuple[Row, str]], with_energy: bool) -> list:
        """(outcome, [(key, figure)], run folder, call) of each simulation the checks need: one run of a
        bench at a corner serves every row it prints."""
        folder = self.project / outcome.folder
        shared: dict[tuple[str, str], list[Row]] = {}
        for row, corner in checks:
            shared.setdefault((row.bench, corner), []).append(row)
        calls = []
        for (name, corner), members in shared.items():
            entry = self.benches.get(name)
            if entry is None:
                raise ShrinkError(f"row {members[0].name} needs bench {name}, which the configuration lacks")
            netlists = [folder / "build" / "extracted" / f"{other}.spice" for other in entry.cells(cells.CELLS)]
            where = folder / "sim" / f"{name}_{corner}"
            calls.append((outcome, [(f"{row.name}@{corner}", row.key) for row in members], where,
                          lambda entry=entry, corner=corner, netlists=netlists, where=where:
                          bench.run(entry, spice.corner(corner), netlists, where)))
        if with_energy:
            netlist = folder / "build" / "extracted" / f"{cell}.spice"
            where = folder / "sim" / "energy"
            calls.append((outcome, [("energy", "energy_per_bit_fj")], where,
                          lambda: {"energy_per_bit_fj": energy.energy_per_bit(cell, spice.corner(TYPICAL), netlist, where)}))
        return calls

    def evaluate(self, cell: str, numbered: list[tuple[int, Candidate]], checks: list[tuple[Row, str]]) -> list[Outcome]:
        outcomes = spice.run_calls([lambda n=n, c=c: self.prepare(cell, n, c) for n, c in numbered], self.workers)
        self._simulate([job for outcome in outcomes if not outcome.failure
                        for job in self._runs(cell, outcome, checks, with_energy=True)])
        return outcomes

    def complete(self, cell: str, outcome: Outcome, checks: list[tuple[Row, str]]) -> None:
        self._simulate(self._runs(cell, outcome, checks, with_energy=False))

    def _simulate(self, jobs: list) -> None:
        def guarded(call):
            try:
                return call(), None
            except (bench.CircuitFailure, energy.WrongOutput) as error:
                return None, str(error)
        results = spice.run_calls([lambda call=job[-1]: guarded(call) for job in jobs], self.workers)
        for (outcome, wanted, where, _), (value, failure) in zip(jobs, results):
            if failure:
                outcome.failure = outcome.failure or failure
                for key, _ in wanted:
                    outcome.figures.setdefault(key, None)
                continue
            for key, figure in wanted:
                if figure not in value:
                    raise spice.SimulationError(f"{where / 'deck.sp'}: the run gave no {figure} ({', '.join(value)})")
                # delays, periods and energies: nothing that ran whole gives zero or less
                if figure.endswith(POSITIVE) and not value[figure] > 0:
                    raise spice.SimulationError(f"{where / 'deck.sp'}: {figure} is {value[figure]}")
                if key == "energy":
                    outcome.energy = value[figure]
                    continue
                outcome.figures[key] = value[figure]
                corner = key.split("@")[1]
                for name in ("clock_to_q_ps",):
                    if name in value:
                        outcome.extras[f"{name}@{corner}"] = value[name]

    def inputs(self, cell: str) -> dict[str, str]:
        """Digests of what a candidate's figures rest on besides its own sizes: the code, the configuration,
        the limits, the benches and the other cells' layouts and netlists."""
        project = self.project
        paths = sorted((project / "naplait").rglob("*.py"))
        paths += [project / "signoff" / "naplait.toml", project / "signoff" / "naplait.limits.toml"]
        paths += [entry.deck for entry in self.benches.values()]
        for other in cells.CELLS:
            if other != cell:
                paths += [project / "build" / "gds" / f"{other}.gds", project / "build" / "extracted" / f"{other}.spice"]
        found = {}
        for path in paths:
            if not path.is_file():
                raise ShrinkError(f"{path} is missing; every candidate's figures rest on it")
            found[str(path.relative_to(project))] = hashlib.sha256(path.read_bytes()).hexdigest()[:16]
        return found

    # the kit's DRC and the cell's function
    def accepts(self, cell: str, outcome: Outcome) -> str | None:
        folder = self.project / outcome.folder
        done = subprocess.run(["signoff", "run", "signoff/naplait.toml", "--only", "drc,logic"], cwd=folder,
                              capture_output=True, text=True)
        report = folder / "build" / "signoff" / "naplait" / "report.json"
        (folder / "checks.log").write_text(done.stdout + done.stderr)
        try:
            checks = json.loads(report.read_text())["checks"]
            items = {check: [item for item in checks[check]["items"] if item["name"].split("/")[0] == cell]
                     for check in ("drc", "logic")}
        except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
            raise ShrinkError(f"signoff's DRC and logic checks of {folder} left no readable report: {error!r}") from None
        for check, found in items.items():
            if not found:
                raise ShrinkError(f"signoff's {check} check judged nothing of {cell} in {folder}")
            failed = [item for item in found if item["status"] != "pass"]
            if failed:
                return f"{check}: {failed[0]['name']} {failed[0].get('text', '')}".strip()
        return None


# Confirmation and output

def confirm(cell: str, outcome: Outcome, project: Path = ROOT) -> list[str]:
    """signoff sim on the final candidate, every bench that holds one of its rows; returns the rows it
    did not find met."""
    folder = project / outcome.folder
    targets = rows(cell)
    failed = []
    for name in dict.fromkeys(row.bench for row in targets):
        done = subprocess.run(["signoff", "sim", "signoff/naplait.toml", name], cwd=folder,
                              capture_output=True, text=True)
        (folder / f"confirm_{name}.log").write_text(done.stdout + done.stderr)
        for row in (row for row in targets if row.bench == name):
            lines = [line for line in done.stdout.split("\n") if line.startswith(f"row {row.name},")]
            if len(lines) != 1 or not lines[0].startswith(f"row {row.name}, met:"):
                failed.append(f"{row.name}: {lines[0] if lines else 'signoff sim printed no verdict'}")
    return failed


def write_sizing(path: Path, cell: str, sizes: dict[str, Size], header: list[str],
                 figures: dict[str, dict[str, float]] | None = None) -> None:
    lines = [*header, f'cell = "{cell}"', ""]
    for group in cells.groups(cell):
        size = sizes[group]
        lines.append(f"[group.{group}]")
        lines.append(f"w = {size.w:.3f}")
        if size.fingers != 1:
            lines.append(f"fingers = {size.fingers}")
        lines.append("")
    for section, values in (figures or {}).items():
        lines.append(f"[figures.{section}]")
        lines += [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}"
                  for name, value in values.items()]
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    temporary.write_text("\n".join(lines).rstrip("\n") + "\n")
    temporary.replace(path)


def figures_table(outcome: Outcome, targets: list[Row], corners: list[str]) -> dict[str, dict[str, float]]:
    table = {}
    for corner in corners:
        values = {row.name: outcome.value(row, corner) for row in targets}
        values.update({name.split("@")[0]: value for name, value in outcome.extras.items()
                       if name.endswith(f"@{corner}")})
        table[corner] = {name: value for name, value in values.items() if value is not None}
    table["typical"] = {"energy_per_bit_fj": outcome.energy, "sites": outcome.sites,
                        "area_um2": round(outcome.sites * template.SITE_W * template.SITE_H, 4)}
    return table
