"""The sign-off configuration's benches, run by our own ngspice runner on given netlists."""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from naplait import searches, spice
from naplait.circuit import ROOT

CONFIG = ROOT / "signoff" / "naplait.toml"

# what each post step of the configuration computes from the run's log
POSTS = {
    "overhead": lambda text: dict(searches.overhead(searches.read_points(text)),
                                  clock_to_q_ps=settled_clock_to_q(text)),
    "period": lambda text: {"period_ps": searches.least_period(*searches.read_trials(text))},
}


class BenchError(RuntimeError):
    pass


class CircuitFailure(RuntimeError):
    """The bench ran, but the circuit gave no figure (a measure that never crossed, a capture that never came)."""


@dataclass(frozen=True)
class Bench:
    name: str
    deck: Path
    post: str | None = None      # key of POSTS

    def text(self) -> str:
        if not self.deck.is_file():
            raise BenchError(f"bench {self.name}: no deck {self.deck}")
        return self.deck.read_text()

    def cells(self, library: list[str]) -> list[str]:
        """The library's cells that the deck instantiates."""
        text = self.text()
        return [cell for cell in library if re.search(rf"\b{re.escape(cell)}\b", text)]


def load(config: Path = CONFIG, root: Path = ROOT) -> dict[str, Bench]:
    try:
        entries = tomllib.loads(Path(config).read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the benches of {config}: {error}") from error
    found = {}
    for entry in entries:
        # command benches run themselves
        if "command" in entry:
            continue
        if "deck" not in entry:
            raise BenchError(f"bench {entry.get('name')} of {config} has no deck")
        post = None
        if "post" in entry:
            post = entry["post"].split()[-1]
            if post not in POSTS:
                raise BenchError(f"bench {entry['name']}: unknown post step {entry['post']!r}")
        found[entry["name"]] = Bench(entry["name"], root / entry["deck"], post)
    return found


def compose(bench: Bench, corner: spice.Corner, netlists: list[Path]) -> str:
    """The deck as signoff supplies it: title, the corner's models, the cells, the body, and a batch run
    where the deck has no control block of its own."""
    title, *body = bench.text().split("\n")
    body = [line for line in body if line.strip().lower() != ".end"]
    lines = [title, *spice.header(corner), *(f'.include "{Path(netlist).resolve()}"' for netlist in netlists), *body]
    if not any(line.strip().lower().startswith(".control") for line in body):
        lines += [".control", "set num_threads=1", "run", "quit", ".endc"]
    return "\n".join([*lines, ".end", ""])


def run(bench: Bench, corner: spice.Corner, netlists: list[Path], folder: Path) -> dict[str, float]:
    """The bench's figures. A tool failure raises spice.SimulationError (the deck's path in its message),
    a circuit that gives no figure raises CircuitFailure."""
    result = spice.run(folder, compose(bench, corner, netlists))
    if bench.post is None:
        missing = sorted(name for name, value in result.values.items() if value is None)
        if missing:
            raise CircuitFailure(f"{bench.name} at {corner.name}: {', '.join(missing)} never crossed ({result.deck})")
        return dict(result.values)
    log = (folder / "stdout.log").read_text(errors="replace") + (folder / "stderr.log").read_text(errors="replace")
    (folder / "run.log").write_text(log)
    # the deck's own figures, where it prints any beside the search's points
    printed = {name: value for name, value in result.values.items() if value is not None}
    try:
        return {**printed, **POSTS[bench.post](log)}
    except searches.CircuitFailure as error:
        raise CircuitFailure(f"{bench.name} at {corner.name}: {error} ({result.deck})") from None
    except searches.SearchError as error:
        raise spice.SimulationError(f"{result.deck}: {bench.name}'s output cannot be read: {error}") from None


# The flip-flops' overhead benches, written from one template; the TSPC bench adds the Q glitch runs
FLOP_BENCHES = {"dff_tg": "npl_dff_tg_1", "dff_c2mos": "npl_dff_c2mos_1", "dff_tspc": "npl_dff_tspc_1"}
GLITCH_BENCHES = ("dff_tspc",)
OVERHEAD_TEMPLATE = ROOT / "benches" / "flop_overhead.spt"
GLITCH_TEMPLATE = ROOT / "benches" / "flop_glitch.spt"
TITLE = ("{cell} overhead{glitch}, least D-to-Q delay over the data arrival, 50 ps input slews "
         "(20 % to 80 %), 10 fF load")


def flop_deck(name: str) -> str:
    cell = FLOP_BENCHES[name]
    netlist, control = "", ""
    if name in GLITCH_BENCHES:
        netlist, _, control = GLITCH_TEMPLATE.read_text().partition(".control\n")
        if not control:
            raise BenchError(f"{GLITCH_TEMPLATE} has no .control part")
    text = OVERHEAD_TEMPLATE.read_text()
    for mark in ("<<TITLE>>", "<<CELL>>", "<<NETLIST>>\n", "<<CONTROL>>"):
        if mark not in text:
            raise BenchError(f"{OVERHEAD_TEMPLATE} has no {mark.strip()}")
    title = TITLE.format(cell=cell, glitch=" and Q glitch" if name in GLITCH_BENCHES else "")
    sources = ", ".join(path.relative_to(ROOT).as_posix() for path in
                        (OVERHEAD_TEMPLATE, *((GLITCH_TEMPLATE,) if name in GLITCH_BENCHES else ())))
    text = text.replace("<<TITLE>>", f"{title}\n* Written by python -m naplait.bench from {sources}; edit the template and rerun")
    text = text.replace("<<NETLIST>>\n", netlist).replace("<<CONTROL>>", control)
    return text.replace("<<CELL>>", cell)


def write_flop_decks(folder: Path = ROOT / "benches") -> list[Path]:
    from naplait.views import write_atomic
    written = []
    for name in FLOP_BENCHES:
        path = Path(folder) / f"{name}.sp"
        write_atomic(path, flop_deck(name))
        written.append(path)
    return written


def settled_clock_to_q(text: str) -> float:
    """Clock to Q of the worse D edge at the largest set-up of the overhead bench's sweep, where D has
    settled long before the edge, ps."""
    points = searches.read_points(text)
    worst = []
    for edge, found in points.items():
        measured = [point for point in found if point.delay is not None]
        if not measured:
            raise searches.CircuitFailure(f"Q never took the new value on the {edge} edge")
        latest = max(measured, key=lambda point: point.setup)
        worst.append(latest.delay - latest.setup)
    return max(worst)


if __name__ == "__main__":
    for path in write_flop_decks():
        print(f"wrote {path.relative_to(ROOT)}")
