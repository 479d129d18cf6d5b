"""Figures of the searches inside the flip-flop benches, read from what ngspice printed."""

from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# The least delay must lie between two measured neighbours at most this far apart, ps
REFINED_PS = 0.5

# Delays this close to the least are one least delay: a point's time steps alone move it by up to about
# 0.03 ps (a coarse point 0.023 ps under a flat bottom that the golden-section search had bracketed)
NOISE_PS = 0.05

EDGES = ("rise", "fall")

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_POINT = re.compile(rf"point (rise|fall) ({_NUMBER}) ({_NUMBER}|missed)")
_BISECT = re.compile(rf"bisect ({_NUMBER}) ({_NUMBER}) ({_NUMBER})")
_TRIAL = re.compile(rf"trial ({_NUMBER}) (\d+|unsettled)")


class SearchError(RuntimeError):
    """The output gives no figure that can be trusted."""


class CircuitFailure(SearchError):
    """The output is whole, but the circuit never did what the search looks for, or did it in a way that
    the search could not pin down."""


class BoundError(CircuitFailure):
    """The circuit failed even at the search's upper bound."""

    def __init__(self, message: str, bound: float):
        super().__init__(message)
        self.bound = bound


def _number(text: str, line: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise SearchError(f"{line!r} holds {text}")
    return value


def _lines(text: str, word: str):
    """The lines that start with word, stripped; any other line is ngspice's own."""
    for line in text.split("\n"):
        line = line.strip()
        if line.split(" ", 1)[0] == word:
            yield line


# Overhead of the flip-flop

@dataclass(frozen=True)
class Point:
    setup: float            # ps, clock 50 % less D 50 %
    delay: float | None     # ps, D 50 % to Q 50 %; None where Q did not end on the new value


def read_points(text: str) -> dict[str, list[Point]]:
    found: dict[str, list[Point]] = {edge: [] for edge in EDGES}
    for line in _lines(text, "point"):
        match = _POINT.fullmatch(line)
        if not match:
            raise SearchError(f"unreadable point {line!r}")
        delay = None if match[3] == "missed" else _number(match[3], line)
        found[match[1]].append(Point(_number(match[2], line), delay))
    for edge, points in found.items():
        if not points:
            raise SearchError(f"the output holds no point of the {edge} edge")
    return found


def least(points: list[Point], refined: float = REFINED_PS, noise: float = NOISE_PS) -> Point:
    """The point of least delay, once its nearest neighbours on both sides were measured and are at most
    refined apart. Points within noise of the least delay are one least delay, and the lowest of them
    that is so bracketed serves, with its own delay; the least one itself must still have measured
    neighbours on both sides, or the curve may go on down past it."""
    measured = [point for point in points if point.delay is not None]
    if not measured:
        raise CircuitFailure("Q never took the new value")
    band = sorted((point for point in measured if point.delay <= min(p.delay for p in measured) + noise),
                  key=lambda point: (point.delay, point.setup))
    failures = []
    for best in band:
        try:
            return _bracketed(best, points, refined)
        except _Unbracketed as error:
            failures.append(error)
    raise failures[0]


class _Unbracketed(CircuitFailure):
    pass


def _bracketed(best: Point, points: list[Point], refined: float) -> Point:
    below = [point for point in points if point.setup < best.setup]
    above = [point for point in points if point.setup > best.setup]
    if not below or not above:
        raise CircuitFailure(f"the least delay ({best.delay:g} ps at {best.setup:g} ps set-up) is at an end of the search")
    left = max(below, key=lambda point: point.setup)
    right = min(above, key=lambda point: point.setup)
    if left.delay is None or right.delay is None:
        raise CircuitFailure(f"the least delay ({best.delay:g} ps at {best.setup:g} ps set-up) lies next to a missed capture")
    if right.setup - left.setup > refined:
        raise _Unbracketed(f"the least delay ({best.delay:g} ps at {best.setup:g} ps set-up) lies between points "
                           f"{right.setup - left.setup:g} ps apart, over {refined:g} ps")
    return best


def overhead(points: dict[str, list[Point]], refined: float = REFINED_PS) -> dict[str, float]:
    """Least D-to-Q delay, set-up and clock to Q of each D edge, and the worse edge's delay as overhead_ps."""
    figures = {}
    for edge in EDGES:
        # Q of an edge-triggered cell never crosses before the clock's 50 % point; one that does is transparent
        early = [point for point in points[edge] if point.delay is not None and point.delay <= point.setup]
        if early:
            raise CircuitFailure(f"Q crossed {early[0].setup - early[0].delay:g} ps before the clock edge on the {edge} "
                                 f"edge (set-up {early[0].setup:g} ps), so the cell is transparent")
        best = least(points[edge], refined)
        figures[f"dq_{edge}_ps"] = best.delay
        figures[f"setup_{edge}_ps"] = best.setup
        figures[f"cq_{edge}_ps"] = best.delay - best.setup
    worse = max(EDGES, key=lambda edge: figures[f"dq_{edge}_ps"])
    figures["overhead_ps"] = figures[f"dq_{worse}_ps"]
    return figures


# Period of the PRBS7 feedback

@dataclass(frozen=True)
class Bounds:
    lower: float       # ps
    upper: float
    resolution: float


@dataclass(frozen=True)
class Trial:
    period: float               # ps
    mismatches: int | None      # None where the rings did not start on the rails


def read_trials(text: str) -> tuple[Bounds, list[Trial]]:
    bounds = []
    for line in _lines(text, "bisect"):
        match = _BISECT.fullmatch(line)
        if not match:
            raise SearchError(f"unreadable bounds {line!r}")
        bounds.append(Bounds(*(_number(match[at], line) for at in (1, 2, 3))))
    if len(bounds) != 1:
        raise SearchError(f"the output gives the bounds {len(bounds)} times, not once")
    if not 0 < bounds[0].lower < bounds[0].upper or not bounds[0].resolution > 0:
        raise SearchError(f"bounds {bounds[0]} make no search")
    trials = []
    for line in _lines(text, "trial"):
        match = _TRIAL.fullmatch(line)
        if not match:
            raise SearchError(f"unreadable trial {line!r}")
        trials.append(Trial(_number(match[1], line), None if match[2] == "unsettled" else int(match[2])))
    return bounds[0], trials


def least_period(bounds: Bounds, trials: list[Trial]) -> float:
    """The least passing period, once a failing one lies within the resolution below it (or it is the lower
    bound). A run that never passed raises BoundError if it tried the upper bound, SearchError if not."""
    if not trials:
        raise SearchError("the output holds no trial")
    if unsettled := [trial.period for trial in trials if trial.mismatches is None]:
        raise CircuitFailure(f"a flip-flop was off the rails at the first edge (trial at {unsettled[0]:g} ps)")
    if outside := [trial.period for trial in trials if not bounds.lower <= trial.period <= bounds.upper]:
        raise SearchError(f"a trial at {outside[0]:g} ps lies outside the bounds {bounds.lower:g} to {bounds.upper:g} ps")
    passed = [trial.period for trial in trials if trial.mismatches == 0]
    failed = [trial.period for trial in trials if trial.mismatches]
    if not passed:
        if bounds.upper in failed:
            raise BoundError(f"the feedback fails even at the upper bound, {bounds.upper:g} ps", bounds.upper)
        raise SearchError(f"no trial passed, and the upper bound ({bounds.upper:g} ps) was never tried")
    shortest = min(passed)
    if failed and max(failed) >= shortest:
        raise SearchError(f"{shortest:g} ps passed but {max(failed):g} ps failed")
    if shortest == bounds.lower:
        return shortest
    if not failed or shortest - max(failed) > bounds.resolution:
        below = f"{max(failed):g} ps" if failed else "nothing"
        raise SearchError(f"the bisection stopped with {shortest:g} ps passing and {below} failing, "
                          f"not within {bounds.resolution:g} ps")
    return shortest


# Post step

def _log(argv: list[str]) -> Path:
    if argv:
        return Path(argv[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SearchError("give the run's log, or run under signoff with SIGNOFF_DIR set")
    return Path(folder) / "run.log"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("overhead", "period") or len(argv) > 2:
        print("usage: python -m naplait.searches overhead|period [LOG]", file=sys.stderr)
        return 2
    try:
        path = _log(argv[1:])
        if not path.is_file():
            raise SearchError(f"no log {path}")
        text = path.read_text(errors="replace")
        if argv[0] == "overhead":
            figures = overhead(read_points(text))
        else:
            figures = {"period_ps": least_period(*read_trials(text))}
    except BoundError as error:
        print(f"period_ps = {error.bound:.3f}")
        print(f"prbs7 period: {error}", file=sys.stderr)
        return 1
    except (SearchError, OSError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
