"""Pin Q of the dynamic flip-flops is driven, never a storage node: a stored 1 comes back after two routed
neighbours fall while CLK is low (issue 4, case 2), where a latch's bare storage node does not."""

import re
from pathlib import Path

import pytest

from naplait import cells, spice, views

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
SLOW = spice.corner("slow_1p08V_125C")
DYNAMIC = ("npl_dff_c2mos_1", "npl_dff_tspc_1")
COUPLING_FF = 4          # to each of two neighbours
LOAD_FF = 10


def coupling_deck(cell: str, netlist: Path, output: str = "q", data: str = "{vdd}") -> str:
    """Store a 1 on the output, then with CLK low let both neighbours fall at 3 ns; the output is read at
    4 ns, before the next edge."""
    ramp = "60p"
    return "\n".join([
        f"{cell} Q against two falling neighbours", *spice.header(SLOW), f'.include "{netlist}"',
        "vvdd vdd 0 {vdd}", "vvss vss 0 0",
        f"vd d 0 {data}",
        f"vclk clk 0 pwl(0 0 0.5n 0 {{0.5n+{ramp}}} {{vdd}} 1.5n {{vdd}} {{1.5n+{ramp}}} 0)",
        f"x1 d clk {output} vdd vss {cell}",
        f"cload {output} 0 {LOAD_FF}f",
        f"va a 0 pwl(0 {{vdd}} 3n {{vdd}} {{3n+{ramp}}} 0)", f"vb b 0 pwl(0 {{vdd}} 3n {{vdd}} {{3n+{ramp}}} 0)",
        f"ca a {output} {COUPLING_FF}f", f"cb b {output} {COUPLING_FF}f",
        f".options {spice.TRANSIENT_OPTIONS}",
        ".control", "set num_threads=1", "tran 1p 4n 0 10p",
        f"meas tran before find v({output}) at=2.9n", f"meas tran lowest min v({output}) from=3n to=4n",
        f"meas tran after find v({output}) at=4n", "quit", ".endc", ".end", ""])


def bare_latch(cell: str, folder: Path) -> Path:
    """The cell's schematic without its output inverter, the slave's storage node s on pin Q."""
    text = views.schematic(cells.circuit(cell), cells.sizing(cell), origin="a test's cut of the schematic")
    kept = [line for line in text.split("\n") if not line.startswith(("XMPq ", "XMNq "))]
    text = re.sub(r"\bs\b", "Q", "\n".join(kept))
    path = folder / f"{cell}_bare.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cell", DYNAMIC)
def test_a_stored_one_comes_back_after_the_neighbours_fall(cell, tmp_path):
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist.relative_to(ROOT)} is missing: run the extraction of make test first")
    result = spice.run(tmp_path, coupling_deck(cell, netlist))
    vdd = SLOW.vdd
    assert result.figure("before") > 0.9 * vdd
    assert result.figure("after") > 0.9 * vdd, f"Q stays at {result.figure('after'):.2f} V after the kick"


def test_the_bare_storage_node_does_not_come_back(tmp_path):
    # the failing case as issue 4 gives it: about 8/18 of the swing lost, and nothing restores it; s is
    # !D, so D low stores the 1
    cell = "npl_dff_c2mos_1"
    (tmp_path / "netlist").mkdir()
    result = spice.run(tmp_path / "run", coupling_deck(cell, bare_latch(cell, tmp_path / "netlist"), data="0"))
    vdd = SLOW.vdd
    assert result.figure("before") > 0.9 * vdd
    assert result.figure("after") < 0.8 * vdd


def hold_deck(netlist: Path, corner: spice.Corner, hold_ps: float) -> str:
    """D falls hold_ps after the 50 % point of a 100 ps clock edge (10 ps D edge) with Q low before it, and
    CLK stays high for 50 ns; Q's fall is timed from the edge."""
    return "\n".join([
        "npl_dff_tspc_1 hold of a falling D", *spice.header(corner), f'.include "{netlist}"',
        "xdut d clk q vdd vss npl_dff_tspc_1", "vvdd vdd 0 {vdd}", "vvss vss 0 0", "cload q 0 10f",
        ".param cr={0.1n/0.6}", ".param dr={0.01n/0.6}", ".param edge=3n", f".param hold={hold_ps:.3f}p",
        "vclk clk 0 pwl(0 0 0.5n 0 {0.5n+cr} {vdd} 1.5n {vdd} {1.5n+cr} 0 {edge-cr/2} 0 {edge+cr/2} {vdd})",
        "vd d 0 pwl(0 0 1.6n 0 {1.6n+dr} {vdd} {edge+hold-dr/2} {vdd} {edge+hold+dr/2} 0)",
        f".options {spice.TRANSIENT_OPTIONS}",
        ".control", "set num_threads=1", "tran 1p 53n 0 100p", "meas tran rises when v(q)={vdd/2} rise=1 td=3n",
        "meas tran falls when v(q)={vdd/2} fall=1 td=3.2n", "quit", ".endc", ".end", ""])


def kept_ns(result: spice.Result) -> float:
    """How long Q kept the captured 1 after the edge with CLK high, ns; 50 where it never fell."""
    assert result.figure("rises") is not None, "Q never took the captured 1"
    falls = result.figure("falls")
    return 50.0 if falls is None else falls * 1e9 - 3


def test_the_tspc_keeps_its_bit_past_the_retention_row_at_its_table_hold(tmp_path):
    from naplait import liberty
    cell = "npl_dff_tspc_1"
    corner = spice.corner("typ_1p20V_25C")
    row = 5.0    # ns, the least clock phase of the retention rows
    table = liberty.constraint_tables(liberty.read_library(ROOT / "lib" / "naplait_typ_1p20V_25C.lib"), cell, "D",
                                      "hold_rising")["fall"]
    hold_ps = table.at(0.01, 0.1) * 1e3
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist.relative_to(ROOT)} is missing: run the extraction of make test first")
    assert kept_ns(spice.run(tmp_path / "table", hold_deck(netlist, corner, hold_ps))) > row
    # A falling D a few ps earlier leaves y part-way, and Q, right at first, falls within the row's time as y
    # leaks (3.2 ns after the edge at -60 ps on the loop's sizing, and 1.1 ns at -65 ps).
    assert kept_ns(spice.run(tmp_path / "early", hold_deck(netlist, corner, hold_ps - 8))) < row
