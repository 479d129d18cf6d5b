import re
import subprocess
from pathlib import Path

import pytest

from naplait import bench, cells, characterise, liberty, spice

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = spice.corner("typ_1p20V_25C")
SLEW_NS, LOAD_PF = 0.05, 0.01
TOLERANCE = 0.015

# the configuration's bench of each cell
BENCHES = {"npl_xor2_1": "xor2", "npl_mux2_1": "mux2"}

# Each figure of a bench: (related pin, side state as Liberty's when, table of the output edge)
FIGURES = {
    "npl_xor2_1": {
        "a_blo_rise": ("A", "!B", "cell_rise"), "a_blo_fall": ("A", "!B", "cell_fall"),
        "a_bhi_rise": ("A", "B", "cell_rise"), "a_bhi_fall": ("A", "B", "cell_fall"),
        "b_alo_rise": ("B", "!A", "cell_rise"), "b_alo_fall": ("B", "!A", "cell_fall"),
        "b_ahi_rise": ("B", "A", "cell_rise"), "b_ahi_fall": ("B", "A", "cell_fall"),
    },
    "npl_mux2_1": {
        "a0_a1lo_rise": ("A0", "!A1&!S", "cell_rise"), "a0_a1lo_fall": ("A0", "!A1&!S", "cell_fall"),
        "a0_a1hi_rise": ("A0", "A1&!S", "cell_rise"), "a0_a1hi_fall": ("A0", "A1&!S", "cell_fall"),
        "a1_a0lo_rise": ("A1", "!A0&S", "cell_rise"), "a1_a0lo_fall": ("A1", "!A0&S", "cell_fall"),
        "a1_a0hi_rise": ("A1", "A0&S", "cell_rise"), "a1_a0hi_fall": ("A1", "A0&S", "cell_fall"),
    },
}


def run_bench(cell: str, corner: spice.Corner, netlist_dir: Path, folder: Path) -> spice.Result:
    """The bench as signoff gets it, with the models, corner and netlist that signoff would supply."""
    text = bench.compose(bench.load()[BENCHES[cell]], corner, [netlist_dir / f"{cell}.spice"])
    return spice.run(folder, text)


def mismatches(library: liberty.Group, cell: str, figures: dict[str, float | None]) -> list[str]:
    """Each bench figure against its table at the bench's point, and delay_ps against the slowest of them."""
    found, tables = [], {}
    for name, (related, when, kind) in FIGURES[cell].items():
        arcs = dict(liberty.arc_tables(library, cell, "X", related, kind))
        if when not in arcs:
            found.append(f"{name}: no {kind} from {related} when {when}")
            continue
        tables[name] = arcs[when].at(SLEW_NS, LOAD_PF)
        measured = figures.get(name)
        if measured is None:
            found.append(f"{name}: the bench measured nothing")
        elif abs(measured * 1e9 - tables[name]) > TOLERANCE * tables[name]:
            found.append(f"{name}: bench {measured * 1e12:.1f} ps, table {tables[name] * 1e3:.1f} ps")
    if tables and figures.get("delay_ps") is not None:
        slowest, value = characterise.worst(tables)
        if abs(figures["delay_ps"] - value * 1e3) > TOLERANCE * value * 1e3:
            found.append(f"delay_ps: bench {figures['delay_ps']:.1f} ps, slowest table {slowest} {value * 1e3:.1f} ps")
    elif figures.get("delay_ps") is None:
        found.append("delay_ps: the bench printed none")
    return found


@pytest.fixture(scope="module")
def netlists(built):
    """The extracted netlists that the library was characterised on."""
    folder = built(ROOT / "build" / "extracted")
    for cell in BENCHES:
        built(folder / f"{cell}.spice")
    return folder


@pytest.fixture(scope="module")
def typical(built):
    """The typical library that the build stages wrote from those netlists."""
    return built(ROOT / "build" / "lib" / "naplait_typ_1p20V_25C.lib")


@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory, netlists):
    folder = tmp_path_factory.mktemp("benches")
    results = {cell: run_bench(cell, TYPICAL, netlists, folder / cell) for cell in BENCHES}
    return {cell: result.values for cell, result in results.items()}


@pytest.mark.parametrize("cell", list(BENCHES))
def test_bench_agrees_with_the_typical_liberty(typical, bench_figures, cell):
    assert set(FIGURES[cell]) | {"delay_ps"} <= set(bench_figures[cell])
    assert mismatches(liberty.read_library(typical), cell, bench_figures[cell]) == []


def swap_edges(text: str, cell: str, related: str, when: str) -> str:
    """The Liberty with cell_rise and cell_fall of one timing group swapped."""
    start = text.index(f"cell ({cell})")
    head = re.compile(rf'timing \(\) \{{\n\s*related_pin : "{related}";\n\s*timing_sense : \w+;\n\s*timing_type : \w+;\n\s*when : "{re.escape(when)}";')
    match = head.search(text, start)
    end = min(text.index(key, match.end()) for key in ("timing () {", "internal_power () {") if key in text[match.end():])
    group = text[match.start():end].replace("cell_rise (", "cell_swap (").replace("cell_fall (", "cell_rise (").replace("cell_swap (", "cell_fall (")
    return text[:match.start()] + group + text[end:]


# arcs whose rise and fall lie within twice the tolerance of each other at the bench's point, where
# a swapped edge moves each figure by less than the tolerance (listed misses of the design review, row 21)
UNSEEN_SWAPS = {("npl_xor2_1", "A", "!B"), ("npl_mux2_1", "A1", "!A0&S"), ("npl_mux2_1", "A1", "A0&S")}


def arcs():
    for cell, figures in FIGURES.items():
        for related, when in sorted({(pin, side) for pin, side, _ in figures.values()}):
            miss = (cell, related, when) in UNSEEN_SWAPS
            marks = [pytest.mark.xfail(strict=True, reason="rise and fall too close to tell apart")] if miss else []
            yield pytest.param(cell, related, when, marks=marks, id=f"{cell}-{related}-{when}")


@pytest.mark.parametrize("cell, related, when", list(arcs()))
def test_a_swapped_edge_fails_the_comparison(typical, bench_figures, tmp_path, cell, related, when):
    planted = tmp_path / typical.name
    planted.write_text(swap_edges(typical.read_text(), cell, related, when))
    found = mismatches(liberty.read_library(planted), cell, bench_figures[cell])
    swapped = {name for name, (pin, side, _) in FIGURES[cell].items() if (pin, side) == (related, when)}
    assert len(swapped) == 2 and swapped <= {line.split(":")[0] for line in found}, found


@pytest.mark.parametrize("cell", list(BENCHES))
def test_a_doubled_figure_fails_the_comparison(typical, bench_figures, cell):
    library = liberty.read_library(typical)
    for name in FIGURES[cell]:
        figures = dict(bench_figures[cell])
        figures[name] *= 2
        assert any(line.startswith(f"{name}:") for line in mismatches(library, cell, figures))
    figures = dict(bench_figures[cell])
    figures["delay_ps"] /= 2
    assert any(line.startswith("delay_ps:") for line in mismatches(library, cell, figures))
    figures.pop("delay_ps")
    assert "delay_ps: the bench printed none" in mismatches(library, cell, figures)


def test_the_characterised_library_reads_in_opensta_and_yosys(typical, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {typical}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    said = done.stdout + done.stderr
    assert done.returncode == 0 and f"CELLS {len(cells.CELLS)}" in said, said
    assert not [line for line in said.split("\n") if "warning" in line.lower() or "error" in line.lower()], said
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {typical}"], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and "warning" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
