"""Retention of the dynamic flip-flops at 125 C and 1.32 V over mos_tt, mos_ss and mos_ff.

Q is sampled from 250 ps after the edge that stores the bit v to the start of the ramp of the edge that
captures !v, and it must stay within 10 % of v's rail all that time. 400 ps after the capturing edge it must
be within 10 % of the other rail. The window so covers a whole held low phase, and a held high phase but for
its first 250 ps, in which clock to Q and the clock's feedthrough settle and the storage nodes have barely
begun to leak.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from naplait import spice
from naplait.circuit import ROOT

CELLS = {"c2mos": "npl_dff_c2mos_1", "tspc": "npl_dff_tspc_1"}
PROCESSES = ("tt", "ss", "ff")
PHASES = ("high", "low")
VALUES = (0, 1)
TEMP = 125
VDD = 1.32

# Search over the held phase, ns
SHORTEST_NS = 1.0
LONGEST_NS = 1000.0
STEPS = 9
RESOLUTION = 1.02

# Stimulus, ps
HALF_PS = 500.0
SLEW_PS = 50.0
RAMP_PS = SLEW_PS / 0.6
FIRST_EDGE_PS = 500.0
STORE_EDGE_PS = 1500.0
DATA_CHANGE_PS = 125.0      # after the storing edge
WINDOW_START_PS = 250.0     # after the storing edge
SAMPLE_AFTER_PS = 400.0     # after the capturing edge
LOAD_FF = 10.0
BAND = 0.1

# The hold stretches the time step out to this
LARGEST_STEP = "1n"

EXTRACTED = ROOT / "build" / "extracted"
SCRATCH = ROOT / "build" / "sim" / "retention"

# Phases printed with six digits
_PRINTED = 1e-5


class RetentionError(RuntimeError):
    """The output gives no figure that can be trusted."""


@dataclass(frozen=True)
class Case:
    cell: str
    process: str
    phase: str
    value: int
    # D goes to !v for the held phase, which turns on the data device toward the wrong rail and leaves one
    # off device to hold each storage node. With D kept at v instead, the first extracted layouts held to
    # the 1 us bound at the three mos_ff cases that lose the bit soonest with D at !v (C2MOS low 1 at
    # 242.5 ns, C2MOS high 0 at 281.3 ns, TSPC high 1 at 74.0 ns).
    keep_data: bool = False

    @property
    def label(self) -> str:
        return f"{self.cell} mos_{self.process} {self.phase} stored {self.value}"

    @property
    def folder_name(self) -> str:
        return f"{self.cell}_{self.process}_{self.phase}_{self.value}{'_kept' if self.keep_data else ''}"


def cases(names=tuple(CELLS.values())) -> list[Case]:
    return [Case(cell, process, phase, value)
            for cell in names for process in PROCESSES for phase in PHASES for value in VALUES]


# Header

_MOS = re.compile(r"(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+)mos_(?:tt|ss|ff|sf|fs)", re.I)
_DIODE = re.compile(r"(\.lib\s+\S*cornerDIO\.lib\s+)dio_(?:tt|ss|ff)", re.I)
_TEMP = re.compile(r"\.temp\s+\S+", re.I)
_VDD = re.compile(r"\.param\s+vdd\s*=\s*\S+", re.I)
_CORNER_LINE = re.compile(r"\.lib\s+\S*corner(?:MOS|DIO)|\.temp\b|\.param\s+vdd\b", re.I)


def header(process: str, given: str | None = None) -> list[str]:
    """Models, temperature and supply of one case. signoff's header keeps its other libraries and options,
    and gets the case's MOS and diode corners, temperature and supply."""
    if given is None:
        return spice.header(spice.Corner(f"retention_{process}", process, VDD, TEMP))
    lines, found = [], {"low-voltage MOS models": 0, ".temp": 0, "vdd": 0}
    for line in given.split("\n"):
        stripped = line.strip()
        if stripped.startswith("*"):
            continue
        if match := _MOS.fullmatch(stripped):
            found["low-voltage MOS models"] += "cornermoslv" in stripped.lower()
            lines.append(f"{match[1]}mos_{process}")
        elif match := _DIODE.fullmatch(stripped):
            lines.append(f"{match[1]}dio_{process}")
        elif _TEMP.fullmatch(stripped):
            found[".temp"] += 1
            lines.append(f".temp {TEMP:g}")
        elif _VDD.fullmatch(stripped):
            found["vdd"] += 1
            lines.append(f".param vdd={VDD:g}")
        elif _CORNER_LINE.match(stripped):
            raise RetentionError(f"cannot set the corner in the header line {stripped!r}")
        else:
            lines.append(line)
    wrong = [f"{name} {count} times" for name, count in found.items() if count != 1]
    if wrong:
        raise RetentionError(f"the header must give each corner line once, but gives {', '.join(wrong)}")
    return lines


# Deck

def _ps(value: float) -> str:
    return f"{value:.4f}p"


def deck(case: Case, header_lines: list[str], netlist: Path) -> str:
    ramp = RAMP_PS
    stored, other = ("{vdd}", "0") if case.value else ("0", "{vdd}")
    edges = [(FIRST_EDGE_PS, True), (FIRST_EDGE_PS + HALF_PS, False), (STORE_EDGE_PS, True)]
    if case.phase == "low":
        edges.append((STORE_EDGE_PS + HALF_PS, False))
    clock = ["0 0"]
    for moment, rising in edges:
        before, after = ("0", "{vdd}") if rising else ("{vdd}", "0")
        clock += [f"{_ps(moment - ramp / 2)} {before}", f"{_ps(moment + ramp / 2)} {after}"]
    change = STORE_EDGE_PS + DATA_CHANGE_PS
    data = f"0 {stored}"
    if not case.keep_data:
        data += f" {_ps(change - ramp / 2)} {stored} {_ps(change + ramp / 2)} {other}"

    # The held phase ends with one pulse in series with the clock. Its start is then the only number
    # that moves with T, and alter's six digits leave the ramps and the widths exact.
    held_from = STORE_EDGE_PS if case.phase == "high" else STORE_EDGE_PS + HALF_PS
    sign = "-" if case.phase == "high" else ""
    width = HALF_PS - ramp
    held = f"qlow gt {1 - BAND:g} * supply" if case.value else f"qhigh lt {BAND:g} * supply"
    after = case.value if case.keep_data else 1 - case.value
    taken = f"qafter gt {1 - BAND:g} * supply" if after else f"qafter lt {BAND:g} * supply"

    lines = [
        f"* {case.cell} retention, {case.phase} phase, stored {case.value}, mos_{case.process} {TEMP} C {VDD:g} V",
        *header_lines,
        f'.include "{Path(netlist).resolve()}"',
        ".csparam supply={vdd}",
        f"vclk clk base pwl({' '.join(clock)})",
        f"vtail base 0 pulse(0 {{{sign}vdd}} {_ps(held_from + LONGEST_NS * 1e3 - ramp / 2)} {_ps(ramp)} "
        f"{_ps(ramp)} {_ps(width)} 1)",
        f"vd d 0 pwl({data})",
        f"xdut d clk q vdd vss {case.cell}",
        f"cq q 0 {LOAD_FF:g}f",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f".options {spice.TRANSIENT_OPTIONS}",
        ".control",
        "set num_threads=1",
        f"let shortest = {SHORTEST_NS:g}e-9",
        f"let longest = {LONGEST_NS:g}e-9",
        f"let ramp = {ramp:.6f}e-12",
        f"let width = {width:.6f}e-12",
        f"let level = {sign}supply",
        f"echo search {SHORTEST_NS:g} {LONGEST_NS:g} {RESOLUTION:g}",
        "",
        "* phase of the trial, longest held, shortest lost, verdict (0 held, 1 lost, 2 missed)",
        "let state = vector(4)",
        "let n = 0",
        f"let trials = {STEPS + 2}",
        "while n lt trials",
        "  if n eq 0",
        "    let state[0] = longest",
        "  end",
        "  if n eq 1",
        "    let state[0] = shortest",
        "  end",
        "  if n gt 1",
        "    let state[0] = sqrt(state[1] * state[2])",
        "  end",
        f"  let pulse_at = {held_from:g}e-12 + state[0] - ramp / 2",
        f"  let capture = {STORE_EDGE_PS + HALF_PS:g}e-12 + state[0]",
        f"  let window_from = {STORE_EDGE_PS + WINDOW_START_PS:g}e-12",
        "  let window_to = capture - ramp / 2",
        f"  let sample_at = capture + {SAMPLE_AFTER_PS:g}e-12",
        "  let end_at = sample_at + 50e-12",
        "  alter @vtail[pulse] = [ 0 $&level $&pulse_at $&ramp $&ramp $&width 1 ]",
        f"  tran 10p $&end_at 0 {LARGEST_STEP}",
        "  meas tran qlow min v(q) from=$&window_from to=$&window_to",
        "  meas tran qhigh max v(q) from=$&window_from to=$&window_to",
        "  meas tran qafter find v(q) at=$&sample_at",
        "  let state[3] = 1",
        f"  if {held}",
        "    let state[3] = 2",
        f"    if {taken}",
        "      let state[3] = 0",
        "    end",
        "  end",
        "  destroy all",
        "",
        "  * a hold at the upper bound ends the search, and so does a loss at the shortest phase",
        "  let phase_ns = state[0] * 1e9",
        "  if state[3] eq 0",
        "    echo trial $&phase_ns held",
        "    let state[1] = state[0]",
        "    if n eq 0",
        "      let n = trials",
        "    end",
        "  else",
        "    if state[3] eq 1",
        "      echo trial $&phase_ns lost",
        "    else",
        "      echo trial $&phase_ns missed",
        "    end",
        "    let state[2] = state[0]",
        "    if n eq 1",
        "      let n = trials",
        "    end",
        "  end",
        "  let n = n + 1",
        "end",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Reading the search

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SEARCH = re.compile(rf"search ({_NUMBER}) ({_NUMBER}) ({_NUMBER})")
_TRIAL = re.compile(rf"trial ({_NUMBER}) (held|lost|missed)")

VERDICTS = {"lost": "Q lost the bit", "missed": "Q missed the new value"}


@dataclass(frozen=True)
class Search:
    shortest: float     # ns
    longest: float
    resolution: float   # ratio of the last lost phase to the last held one


@dataclass(frozen=True)
class Trial:
    phase: float        # ns
    verdict: str        # held, lost (Q left v's band) or missed (Q did not take !v)


@dataclass(frozen=True)
class Outcome:
    case: Case
    ns: float                       # longest phase held, or the bound, or the shortest phase where failed
    at_bound: bool = False
    failed: bool = False
    lost_ns: float | None = None
    verdict: str = ""

    def line(self) -> str:
        if self.failed:
            return f"{self.case.label}: {VERDICTS[self.verdict]} even at {self.ns:g} ns, the shortest phase tried (circuit failure)"
        if self.at_bound:
            return f"{self.case.label}: {self.ns:g} ns, held at the search's upper bound (a lower bound, not a measured retention)"
        return f"{self.case.label}: {self.ns:.3f} ns ({VERDICTS[self.verdict]} at {self.lost_ns:.3f} ns)"


def _number(text: str, line: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise RetentionError(f"{line!r} holds {text}")
    return value


def read_search(text: str) -> tuple[Search, list[Trial]]:
    searches, trials = [], []
    for line in text.split("\n"):
        line = line.strip()
        word = line.split(" ", 1)[0]
        if word == "search":
            if not (match := _SEARCH.fullmatch(line)):
                raise RetentionError(f"unreadable search line {line!r}")
            searches.append(Search(*(_number(match[index], line) for index in (1, 2, 3))))
        elif word == "trial":
            if not (match := _TRIAL.fullmatch(line)):
                raise RetentionError(f"unreadable trial {line!r}")
            trials.append(Trial(_number(match[1], line), match[2]))
    if len(searches) != 1:
        raise RetentionError(f"the output gives the search {len(searches)} times, not once")
    search = searches[0]
    if not 0 < search.shortest < search.longest or not search.resolution > 1:
        raise RetentionError(f"{search} makes no search")
    if not trials:
        raise RetentionError("the output holds no trial")
    return search, trials


def _same(one: float, other: float) -> bool:
    return abs(one - other) <= _PRINTED * max(abs(one), abs(other))


def longest(case: Case, search: Search, trials: list[Trial]) -> Outcome:
    """The longest phase held, once a lost one lies within the resolution above it. A case held at the upper
    bound gives the bound, and one lost at the shortest phase gives a failed outcome at that phase."""
    def within(phase: float) -> bool:
        return search.shortest <= phase <= search.longest or _same(phase, search.shortest) or _same(phase, search.longest)

    if outside := [trial.phase for trial in trials if not within(trial.phase)]:
        raise RetentionError(f"a trial at {outside[0]:g} ns lies outside {search.shortest:g} to {search.longest:g} ns")
    held = [trial for trial in trials if trial.verdict == "held"]
    lost = [trial for trial in trials if trial.verdict != "held"]
    if held and lost and max(trial.phase for trial in held) >= min(trial.phase for trial in lost):
        raise RetentionError(f"{max(trial.phase for trial in held):g} ns held but "
                             f"{min(trial.phase for trial in lost):g} ns did not")
    if not any(_same(trial.phase, search.longest) for trial in trials):
        raise RetentionError(f"the upper bound ({search.longest:g} ns) was never tried")
    if not lost:
        return Outcome(case, search.longest, at_bound=True)
    first = min(lost, key=lambda trial: trial.phase)
    if not held:
        if not _same(first.phase, search.shortest):
            raise RetentionError(f"no trial held the bit, and the shortest phase ({search.shortest:g} ns) was never tried")
        return Outcome(case, search.shortest, failed=True, verdict=first.verdict)
    best = max(trial.phase for trial in held)
    if first.phase / best > search.resolution * (1 + _PRINTED):
        raise RetentionError(f"the search stopped with {best:g} ns held and {first.phase:g} ns lost, "
                             f"not within {100 * (search.resolution - 1):g} %")
    return Outcome(case, best, lost_ns=first.phase, verdict=first.verdict)


def worst(outcomes: list[Outcome]) -> Outcome:
    """The shortest figure, and of equal ones the first."""
    if not outcomes:
        raise RetentionError("no case to pick from")
    return min(outcomes, key=lambda outcome: outcome.ns)


def report(outcomes: list[Outcome]) -> tuple[list[str], bool]:
    """The printed lines, and whether every case gave a figure."""
    lines, whole = [], True
    for short, cell in CELLS.items():
        own = [outcome for outcome in outcomes if outcome.case.cell == cell]
        if not own:
            continue
        lines += [outcome.line() for outcome in own]
        least = worst(own)
        whole &= not any(outcome.failed for outcome in own)
        flag = ", held at the upper bound" if least.at_bound else ", circuit failure" if least.failed else ""
        lines.append(f"{cell} worst case: mos_{least.case.process} {least.case.phase} phase, "
                     f"stored {least.case.value}{flag}")
        lines.append(f"{short}_ns = {least.ns:.3f}")
    return lines, whole


# Running

@dataclass(frozen=True)
class Source:
    """signoff's header and netlist, or else the kit's corner libraries and a folder of CELL.spice."""
    header: str | None = None
    netlist: Path | None = None
    folder: Path = EXTRACTED

    def cell_netlist(self, cell: str) -> Path:
        if self.netlist is None:
            path = Path(self.folder) / f"{cell}.spice"
            if not path.is_file():
                raise RetentionError(f"{path} is missing (signoff extract signoff/naplait.toml {cell} writes it)")
            return path
        path = Path(self.netlist)
        if not path.is_file():
            raise RetentionError(f"no netlist {path}")
        if not re.search(rf"(?mi)^\s*\.subckt\s+{re.escape(cell)}\s", path.read_text(errors="replace")):
            raise RetentionError(f"{path} holds no subcircuit {cell}")
        return path


def run_case(case: Case, source: Source, folder: Path) -> Outcome:
    text = deck(case, header(case.process, source.header), source.cell_netlist(case.cell))
    result = spice.run(folder, text)
    try:
        return longest(case, *read_search((folder / "stdout.log").read_text(errors="replace")))
    except RetentionError as error:
        raise spice.SimulationError(f"{result.deck}: {error}") from None


def run_cases(selected: list[Case], source: Source, scratch: Path, workers: int | None = None) -> list[Outcome]:
    """Every case on the pool, in the given order. The first tool failure stops the lot."""
    return spice.run_calls([lambda case=case: run_case(case, source, Path(scratch) / case.folder_name)
                            for case in selected], workers)


def _source(netlists: Path) -> Source:
    given = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not any(given):
        return Source(folder=netlists)
    if not all(given):
        raise RetentionError("signoff set only one of SIGNOFF_HEADER and SIGNOFF_NETLIST")
    header_path = Path(given[0])
    if not header_path.is_file():
        raise RetentionError(f"no header {header_path}")
    return Source(header=header_path.read_text(), netlist=Path(given[1]))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m naplait.retention", description=__doc__.split("\n")[0])
    parser.add_argument("--netlists", type=Path, default=EXTRACTED,
                        help="folder of CELL.spice when not run by signoff (default build/extracted)")
    parser.add_argument("--cells", nargs="+", choices=list(CELLS), default=list(CELLS))
    parser.add_argument("--scratch", type=Path, help="run folders (default $SIGNOFF_DIR/retention or build/sim/retention)")
    options = parser.parse_args(argv)
    began = time.monotonic()
    try:
        source = _source(options.netlists)
        scratch = options.scratch
        if scratch is None:
            scratch = Path(os.environ["SIGNOFF_DIR"]) / "retention" if os.environ.get("SIGNOFF_DIR") else SCRATCH
        outcomes = run_cases(cases([CELLS[name] for name in options.cells]), source, scratch)
    except (RetentionError, spice.SimulationError, OSError) as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1

    lines, whole = report(outcomes)
    print("\n".join(lines))
    print(f"retention: {len(outcomes)} cases in {time.monotonic() - began:.1f} s", file=sys.stderr)
    if not whole:
        print("retention: a flip-flop lost its bit even at the shortest phase tried", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
