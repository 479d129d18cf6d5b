"""The TSPC bench's Q glitch figure: read a second time from the waveforms, at the Liberty's extremes,
and failing where the third stage outruns the second."""

import re
from pathlib import Path

import numpy as np
import pytest

from naplait import bench, cells, characterise, spice, views
from naplait.circuit import Size

ROOT = Path(__file__).resolve().parent.parent
CELL = "npl_dff_tspc_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
SLOW = spice.corner("slow_1p08V_125C")
WINDOW = (3.5e-9, 16e-9)
_CASE = re.compile(r"glitch slew (\S+) load (\S+) peak_pct (\S+)")


def glitch_deck(corner: spice.Corner, netlist: Path) -> str:
    """The glitch runs of the dff_tspc bench alone, each also writing Q's waveform."""
    part, _, control = bench.GLITCH_TEMPLATE.read_text().partition(".control\n")
    marker = "    meas tran glitch_peak"
    assert marker in control, f"{bench.GLITCH_TEMPLATE} no longer measures glitch_peak"
    control = control.replace(marker, "    let g_case = gs * 2 + gl\n    wrdata glitch$&g_case v(qglitch)\n" + marker)
    lines = ["npl_dff_tspc_1 Q glitch, waveforms", *spice.header(corner), f'.include "{netlist}"',
             ".csparam supply={vdd}", part.replace("<<CELL>>", CELL), "vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f".options {spice.TRANSIENT_OPTIONS}", ".control", "set num_threads=1", control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(netlist: Path, folder: Path) -> tuple[spice.Result, list[tuple[float, float, float]]]:
    result = spice.run(folder, glitch_deck(SLOW, netlist))
    cases = [tuple(float(value) for value in match.groups())
             for match in map(_CASE.fullmatch, (folder / "stdout.log").read_text().split("\n")) if match]
    return result, cases


def test_the_glitch_runs_take_the_liberty_tables_extremes():
    text = bench.GLITCH_TEMPLATE.read_text()
    slews = [float(value) for value in re.findall(r"let glitch_slews\[\d\] = (\S+)", text)]
    loads = [float(value) for value in re.findall(r"let glitch_loads\[\d\] = (\S+)", text)]
    assert slews == pytest.approx([characterise.SLEWS[0] * 1e-9, characterise.SLEWS[-1] * 1e-9])
    assert loads == pytest.approx([characterise.LOADS[0] * 1e-12, characterise.LOADS[-1] * 1e-12])


def test_the_figure_is_the_highest_q_of_its_waveforms(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing: run the extraction of make test first")
    result, cases = run(EXTRACTED, tmp_path)
    assert len(cases) == 4
    for index, (slew, load, share) in enumerate(cases):
        table = result.table(f"glitch{index}", 2)
        inside = (table[:, 0] >= WINDOW[0]) & (table[:, 0] <= WINDOW[1])
        assert share == pytest.approx(table[inside, 1].max() / SLOW.vdd * 100, rel=1e-3, abs=1e-3), (slew, load)
    assert result.figure("q_glitch_pct") == pytest.approx(max(share for _, _, share in cases), abs=1e-4)


def test_a_third_stage_that_outruns_the_second_fails_the_row(tmp_path):
    # the second stage at the floor against a third stage at full width: qb falls well before y does
    sizes = dict(cells.sizing(CELL), eval_n=Size(0.3), eval_clk_n=Size(0.3), out_clk_n=Size(0.96),
                 out_n=Size(0.96), out_p=Size(0.3))
    netlist = tmp_path / "weak.spice"
    netlist.write_text(views.schematic(cells.circuit(CELL), sizes, origin="a test's sizes"))
    result, _ = run(netlist, tmp_path / "run")
    assert result.figure("q_glitch_pct") > 20


def test_a_missing_glitch_figure_is_a_tool_failure(tmp_path):
    (tmp_path / "deck.sp").write_text("")
    result = spice.parse(tmp_path / "deck.sp", "glitch slew 1e-11 load 1e-15 peak_pct 1.2\n", "", 0)
    with pytest.raises(spice.SimulationError, match="printed no q_glitch_pct"):
        result.figure("q_glitch_pct")
