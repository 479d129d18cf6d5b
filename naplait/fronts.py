"""Front of a sizing run: sites and energy per bit against the binding figure, from the loop's history."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from naplait import shrink
from naplait.circuit import ROOT


def points(outcomes: list[shrink.Outcome], row: shrink.Row, corner: str):
    """(figure, sites, energy, status) of every outcome that has all three."""
    found = []
    for outcome in outcomes:
        value = outcome.value(row, corner)
        if value is None or outcome.energy is None or outcome.sites is None:
            continue
        kind = "accepted" if outcome.status in ("seed", "accepted") else "rejected"
        found.append((value, outcome.sites, outcome.energy, kind))
    return found


def draw(cell: str, outcomes: list[shrink.Outcome], target: Path, note: str) -> int:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    row = shrink.rows(cell)[0]
    found = points(outcomes, row, shrink.BINDING)
    if not found:
        raise shrink.ShrinkError(f"the history of {cell} holds no outcome with {row.name}, sites and energy")
    figure, (sites, energy) = plt.subplots(1, 2, figsize=(7.0, 2.8), dpi=100, sharex=True)
    for kind, style in (("rejected", dict(marker="x", color="0.6", linestyle="none", label="rejected")),
                        ("accepted", dict(marker="o", color="tab:blue", linestyle="-", label="accepted"))):
        chosen = [point for point in found if point[3] == kind]
        if not chosen:
            continue
        delay = [point[0] for point in chosen]
        sites.plot(delay, [point[1] for point in chosen], **style)
        energy.plot(delay, [point[2] for point in chosen], **style)
    unit = row.key.rsplit("_", 1)[-1]
    for axis, label in ((sites, "sites"), (energy, "energy per bit (fJ)")):
        axis.axvline(row.aim, color="tab:red", linewidth=0.8)
        axis.set_xlabel(f"{row.name} at {shrink.BINDING} ({unit})", fontsize=7)
        axis.set_ylabel(label, fontsize=7)
        axis.tick_params(labelsize=7)
    sites.yaxis.set_major_locator(MaxNLocator(integer=True))
    energy.legend(fontsize=7)
    figure.suptitle(f"{cell}: {note}", fontsize=8)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)
    return len(found)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m naplait.fronts", description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--history", type=Path, help="default build/shrink/CELL/history.jsonl")
    parser.add_argument("--output", type=Path, help="default doc/fronts/CELL.png")
    parser.add_argument("--note", default="", help="the run that made the history, for the title")
    given = parser.parse_args(argv)
    history = shrink.History(given.history or shrink.SCRATCH / given.cell / "history.jsonl")
    target = given.output or ROOT / "doc" / "fronts" / f"{given.cell}.png"
    try:
        count = draw(given.cell, history.outcomes(), target, given.note)
    except shrink.ShrinkError as error:
        print(f"fronts: {error}", file=sys.stderr)
        return 1
    print(f"{target}: {count} outcomes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
