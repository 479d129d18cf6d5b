"""ngspice runs on the kit's models: one folder and one thread per deck, many decks at once."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"

# A transient that takes more points than this has run away (a stiff node, a bad deck).
STEP_LIMIT = 200_000

SEED = 1

# Tight truncation-error control, so that 20 % to 80 % edges of a few ps get enough points.
TRANSIENT_OPTIONS = "method=gear reltol=5e-4 trtol=0.15 chgtol=1e-16"


class SimulationError(RuntimeError):
    """ngspice failed as a tool: the numbers of this deck are worthless."""


class KitError(SimulationError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "naplait.limits.toml"


class SpecificationError(RuntimeError):
    pass


def read_corners(path: Path = LIMITS) -> dict[str, Corner]:
    """The corners of the locked specification."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner", [])
        corners = {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                   for entry in entries}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SpecificationError(f"cannot read the corners of {path}: {error!r}") from error
    if not corners:
        raise SpecificationError(f"{path} names no corner")
    return corners


CORNERS = read_corners()


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise KeyError(f"unknown corner {name}; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def jobs() -> int:
    given = os.environ.get("NAPLAIT_JOBS")
    if given is None:
        # The cores this process may use, so that a run pinned by taskset starts no more workers than it has
        if hasattr(os, "sched_getaffinity"):
            return len(os.sched_getaffinity(0))
        return os.cpu_count() or 1
    if not given.isdigit() or int(given) < 1:
        raise ValueError(f"NAPLAIT_JOBS={given!r} is not a positive whole number")
    return int(given)


def kit_ngspice(kit: str = KIT) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's ngspice models cannot be found")
    folder = Path(root) / kit / "libs.tech" / "ngspice"
    for needed in (folder / ".spiceinit", folder / "models" / "cornerMOSlv.lib"):
        if not needed.is_file():
            raise KitError(f"kit file {needed} is missing")
    return folder


def header(corner: Corner) -> list[str]:
    return [
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".options seed={SEED}",
    ]


def compose(title: str, corner: Corner, netlist: list[str], control: list[str],
            options: str = TRANSIENT_OPTIONS) -> str:
    """A whole deck: title, the corner's models, the netlist, then a batch control block."""
    lines = [f"* {title}", *header(corner), *netlist, f".options {options}", ".control",
             "set num_threads=1", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Results

# "name = number", as print and meas write it; meas adds targ=, trig=, from= and the like
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+\w+=.*)?\s*$")
_FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*\bfailed!\s*$", re.I)
_MEASURE_ERROR = re.compile(r"^\s*Error: measure\s+(\w+)\b", re.I)
_ROWS = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\d+)")
_ERROR = re.compile(
    r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|interrupted due to error|"
    r"no such command|no such vector|not available or has zero length|could not find|unable to open|"
    r"too (few|many) parameters|unknown (subckt|device|model)|singular matrix|iteration limit reached|"
    r"is not a valid .* line",
    re.I)


# A singular matrix at an operating point is a warning where ngspice then finds the point by stepping
# gmin or the sources; the run is void unless the notes right after the warning say a stepping completed.
_SINGULAR = re.compile(r"^\s*warning: singular matrix", re.I)
_NOTE = re.compile(r"^\s*note:", re.I)
_STEPPED = re.compile(r"^\s*note: (dynamic gmin|gmin|source) stepping completed", re.I)


def _recovered(lines: list[str], index: int) -> bool:
    """Whether the notes that follow the warning at lines[index] end in a completed stepping."""
    for line in lines[index + 1:]:
        if not line.strip():
            continue
        if not _NOTE.match(line):
            return False
        if _STEPPED.match(line):
            return True
    return False


@dataclass
class Result:
    deck: Path
    values: dict[str, float | None] = field(default_factory=dict)
    series: dict[str, list[float | None]] = field(default_factory=dict)
    rows: list[int] = field(default_factory=list)

    @property
    def folder(self) -> Path:
        return self.deck.parent

    def figure(self, name: str) -> float | None:
        """A printed figure, or None where its measure failed (the circuit did not do it)."""
        key = name.lower()
        if key not in self.values:
            raise SimulationError(f"{self.deck}: ngspice printed no {name}")
        return self.values[key]

    def table(self, file: str, columns: int) -> np.ndarray:
        """A wrdata file with its header line, as rows of floats."""
        path = self.folder / file
        if not path.is_file():
            raise SimulationError(f"{self.deck}: ngspice wrote no {file}")
        lines = path.read_text().split("\n")
        if len(lines[0].split()) != columns:
            raise SimulationError(f"{self.deck}: {file} has columns {lines[0].split()}, not {columns}")
        try:
            data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
        except ValueError as error:
            raise SimulationError(f"{self.deck}: {file} is unreadable ({error})") from None
        if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != columns or not np.isfinite(data).all():
            raise SimulationError(f"{self.deck}: {file} is unreadable")
        if (np.diff(data[:, 0]) < 0).any():
            raise SimulationError(f"{self.deck}: time runs backwards in {file}")
        return data


def parse(deck: Path, stdout: str, stderr: str, returncode: int, step_limit: int = STEP_LIMIT) -> Result:
    """Tool failures raise; failed measures become None."""
    failed = {match[1].lower() for line in stdout.split("\n") if (match := _FAILED.match(line))}
    problems = []
    lines = (stdout + "\n" + stderr).split("\n")
    for index, line in enumerate(lines):
        measure = _MEASURE_ERROR.match(line)
        if measure and measure[1].lower() in failed:
            continue
        if _SINGULAR.match(line) and _recovered(lines, index):
            continue
        if _ERROR.search(line) and not _FAILED.match(line):
            problems.append(line.strip())
    if problems:
        raise SimulationError(f"{deck}: ngspice: {'; '.join(problems[:3])}")
    if returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with code {returncode}")

    result = Result(deck)
    for line in stdout.split("\n"):
        if rows := _ROWS.match(line):
            result.rows.append(int(rows[1]))
            if int(rows[1]) > step_limit:
                raise SimulationError(f"{deck}: a run took {rows[1]} time points, over the limit of {step_limit}")
        elif value := _VALUE.match(line):
            number = float(value[2])
            if not math.isfinite(number):
                raise SimulationError(f"{deck}: {value[1]} is {value[2]}")
            result.series.setdefault(value[1].lower(), []).append(number)
        elif failure := _FAILED.match(line):
            result.series.setdefault(failure[1].lower(), []).append(None)
    result.values = {name: values[-1] for name, values in result.series.items()}
    return result


# Running

def prepare(folder: Path, text: str, kit: str = KIT) -> Path:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file() or old.is_symlink():
            old.unlink()
    shutil.copyfile(kit_ngspice(kit) / ".spiceinit", folder / ".spiceinit")
    deck = folder / "deck.sp"
    deck.write_text(text)
    return deck


def run(folder: Path, text: str, step_limit: int = STEP_LIMIT, kit: str = KIT) -> Result:
    """Run one deck in batch mode in its own folder, which is emptied first."""
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice is not on PATH")
    deck = prepare(folder, text, kit)
    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    with open(deck.parent / "stdout.log", "w") as out, open(deck.parent / "stderr.log", "w") as err:
        done = subprocess.run([program, "-b", deck.name], cwd=deck.parent, env=environment,
                              stdout=out, stderr=err, stdin=subprocess.DEVNULL)
    stdout = (deck.parent / "stdout.log").read_text(errors="replace")
    stderr = (deck.parent / "stderr.log").read_text(errors="replace")
    return parse(deck, stdout, stderr, done.returncode, step_limit)


def run_calls(calls: list, workers: int | None = None) -> list:
    """Each call on a pool, results in the given order. The first exception stops the lot."""
    with ThreadPoolExecutor(max_workers=workers or jobs()) as pool:
        futures = [pool.submit(call) for call in calls]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            if future.done() and future.exception():
                for other in futures:
                    other.cancel()
                raise future.exception()
        return [future.result() for future in futures]


def run_all(decks: list[tuple[Path, str]], workers: int | None = None, step_limit: int = STEP_LIMIT) -> list[Result]:
    """Run (folder, text) pairs on a pool; results in the given order. The first tool failure stops the lot."""
    folders = [Path(folder).resolve() for folder, _ in decks]
    if len(set(folders)) != len(folders):
        raise ValueError("two decks share a run folder")
    return run_calls([lambda folder=folder, text=text: run(folder, text, step_limit) for folder, text in decks], workers)
