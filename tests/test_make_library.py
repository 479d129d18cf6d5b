"""make library publishes only what passed every stage, and keeps the cells it did not rebuild."""

import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from naplait import cells, cli, liberty

ROOT = Path(__file__).resolve().parent.parent
VENV = ROOT / "build" / "venv"
FAULTS = ROOT / "tests" / "faults"
CASES = ROOT / "tests" / "cases" / "spice"
VIEWS = ["lef", "spice", "lib", "verilog"]
COPIED = ["Makefile", "pyproject.toml", "naplait", "sizing", "signoff", "benches", "tools", "tests/faults", *VIEWS]
LIBRARIES = ["naplait_typ_1p20V_25C.lib", "naplait_slow_1p08V_125C.lib"]
TYPICAL = LIBRARIES[0]

CELL, KEPT = "npl_xor2_1", "npl_mux2_1"
GROUP = "nor_p"


def _environment() -> dict:
    # Drop the flags of a make that runs pytest, so that its CELLS or -n cannot reach the make under test
    dropped = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "NAPLAIT_ROOT")
    return {key: value for key, value in os.environ.items() if key not in dropped}


def _project(tmp_path: Path) -> Path:
    if not (VENV / "bin" / "python").is_file():
        pytest.fail(f"no {VENV.relative_to(ROOT)}: run `make install` first")
    copy = tmp_path / "project"
    for part in COPIED:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            (copy / part).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / part)

    # the venv's editable install must give way to the copy's package
    found = subprocess.run([VENV / "bin" / "python", "-c", "import naplait; print(naplait.__file__)"],
                           cwd=copy, capture_output=True, text=True, env=_environment())
    assert found.returncode == 0, found.stderr
    assert Path(found.stdout.strip()).resolve() == (copy / "naplait" / "__init__.py").resolve(), found.stdout

    # An install that is not up to date would run pip in the copy and point the shared venv at it
    current = subprocess.run(["make", "-q", f"VENV={VENV}", "install"], cwd=copy, env=_environment())
    if current.returncode:
        pytest.fail(f"{VENV.relative_to(ROOT)} is older than pyproject.toml: run `make install` first")
    return copy


def _views(copy: Path) -> dict[str, bytes]:
    return {str(path.relative_to(copy)): path.read_bytes()
            for folder in VIEWS for path in sorted((copy / folder).iterdir()) if path.is_file()}


def _cells(text: str) -> tuple[str, dict[str, str]]:
    """The library's head and the text of each cell."""
    head, *parts = re.split(r"(?m)^(?=  cell \()", text.removesuffix("}\n"))
    return head, {re.match(r"  cell \((\w+)\)", part)[1]: part for part in parts}


def _patch(copy: Path, name: str) -> None:
    result = subprocess.run(["patch", "-p1", "-i", FAULTS / name], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def _resize(copy: Path) -> float:
    path = copy / "sizing" / f"{CELL}.toml"
    text = path.read_text()
    old = cells.sizing(CELL)[GROUP].w
    width = round(round(old * 0.9 / 0.005) * 0.005, 3)
    resized, count = re.subn(rf"(\[group\.{GROUP}\]\s*\nw = )[\d.]+", rf"\g<1>{width:.3f}", text)
    assert count == 1 and width != old
    path.write_text(resized)
    return width


def _make_library(copy: Path) -> subprocess.CompletedProcess:
    return subprocess.run(["make", "library", f"VENV={VENV}", f"CELLS={CELL}"], cwd=copy,
                          capture_output=True, text=True, env=_environment())


def _stopped_at(copy: Path) -> str:
    """The stage that ended the run, which must have failed."""
    last = (copy / "build" / "stages.txt").read_text().splitlines()[-1]
    assert not last.endswith("exit 0"), last
    return last.split()[1]


# A resize on the whole job

def test_a_resize_reaches_the_committed_views(tmp_path):
    copy = _project(tmp_path)
    before = _views(copy)
    width = _resize(copy)

    result = _make_library(copy)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]

    # the committed schematic carries the new width
    schematic = (copy / "spice" / f"{CELL}.spice").read_text()
    resized = [device.name for device in cells.circuit(CELL).devices if device.group == GROUP]
    for name in resized:
        assert re.search(rf"(?m)^X{name} .* w={width:.3f}u ", schematic), schematic

    # every cell still in both libraries, the one left out unchanged
    for name in LIBRARIES:
        head, kept = _cells(before[f"lib/{name}"].decode())
        text = (copy / "lib" / name).read_text()
        assert text == (copy / "build" / "lib" / name).read_text()
        new_head, found = _cells(text)
        assert new_head == head
        assert list(found) == cells.CELLS
        assert found[KEPT] == kept[KEPT]
        assert found[CELL] != kept[CELL]

    # views of the other cell untouched
    after = _views(copy)
    for folder, suffix in (("lef", ".lef"), ("spice", ".spice"), ("verilog", ".v")):
        assert after[f"{folder}/{KEPT}{suffix}"] == before[f"{folder}/{KEPT}{suffix}"]
    assert after[f"verilog/{CELL}.v"] != before[f"verilog/{CELL}.v"]

    # the committed Liberty gives back the committed Verilog, as make test demands
    rebuilt = subprocess.run([VENV / "bin" / "python", "-m", "naplait.cli", "verilog", CELL], cwd=copy,
                             capture_output=True, text=True, env=_environment())
    assert rebuilt.returncode == 0, rebuilt.stdout + rebuilt.stderr
    assert (copy / "build" / "verilog" / f"{CELL}.v").read_bytes() == after[f"verilog/{CELL}.v"]


def test_extraction_against_the_committed_schematic_is_caught(tmp_path):
    copy = _project(tmp_path)
    _patch(copy, "committed_schematic.patch")
    before = _views(copy)
    _resize(copy)

    result = _make_library(copy)
    assert result.returncode != 0
    assert f"extraction of {CELL} failed" in result.stderr
    assert _stopped_at(copy) == "extract"
    assert _views(copy) == before


# A schematic that does not describe the layout

def test_a_broken_schematic_writer_publishes_nothing(tmp_path):
    copy = _project(tmp_path)
    _patch(copy, "schematic_drops_device.patch")
    before = _views(copy)

    result = _make_library(copy)
    assert result.returncode != 0
    assert f"extraction of {CELL} failed" in result.stderr
    assert "does not match the schematic" in result.stdout
    assert _stopped_at(copy) == "extract"
    assert _views(copy) == before


# Liberty carried over

@pytest.mark.parametrize("name", LIBRARIES)
def test_committed_liberty_reads_back_byte_for_byte(name):
    path = ROOT / "lib" / name
    library = liberty.load_library(path)
    assert [cell.name for cell in library.cells] == cells.CELLS
    assert liberty.format_library(library) == path.read_text()


def _cut_short(path: Path) -> None:
    text = path.read_text()
    path.write_text(text[:text.index("\n", len(text) // 2) + 1])


def _hand_edited(path: Path) -> None:
    path.write_text(path.read_text().replace("    area : ", "    dont_use : true;\n    area : ", 1))


def _other_grid(path: Path) -> None:
    library = liberty.load_library(path)
    library.loads = [*library.loads[:-1], library.loads[-1] * 2]
    liberty.write_library(library, path)


DAMAGES = {
    "missing": (lambda path: path.unlink(), "no Liberty file"),
    "garbled": (lambda path: shutil.copyfile(CASES / "garbled.lib", path), "expected ':' or '('"),
    "cut_short": (_cut_short, "the file ends inside a group"),
    "hand_edited": (_hand_edited, "is not as naplait.liberty writes it"),
    "other_grid": (_other_grid, "cannot share a library"),
}


@pytest.mark.parametrize("folder", ["lib", "build/lib"])
@pytest.mark.parametrize("damage", DAMAGES)
def test_merge_refuses_a_missing_or_garbled_library(tmp_path, monkeypatch, damage, folder):
    for part in ("lib", "build/lib"):
        if not (ROOT / part / TYPICAL).is_file():
            pytest.fail(f"no {part}/{TYPICAL}: run `make test` (or the build stages) first")
        shutil.copytree(ROOT / part, tmp_path / part)
    spoil, message = DAMAGES[damage]
    spoil(tmp_path / folder / TYPICAL)
    built = {name: (tmp_path / "build" / "lib" / name).read_bytes()
             for name in LIBRARIES if (tmp_path / "build" / "lib" / name).is_file()}

    monkeypatch.setattr(cli, "ROOT", tmp_path)
    with pytest.raises(SystemExit) as stop:
        cli.merge(argparse.Namespace(cells=[CELL]))
    assert message in str(stop.value.code)
    assert TYPICAL.removesuffix(".lib") in str(stop.value.code)
    for name, text in built.items():
        assert (tmp_path / "build" / "lib" / name).read_bytes() == text
