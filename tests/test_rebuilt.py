"""A rebuild whose Liberty drifts a little must still reproduce the committed views."""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from naplait import cells, spice, verilog

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "naplait_typ_1p20V_25C.lib"
COPIED = ["signoff", "lef", "spice", "lib", "verilog", "build/lef", "build/spice", "build/lib"]


def _scale_tables(text: str, factor: float) -> str:
    def scale_values(match):
        body = re.sub(r"-?\d+\.\d+(?:[eE][-+]?\d+)?", lambda m: repr(float(m.group(0)) * factor), match.group(0))
        return body
    return re.sub(r"values \((?:[^()]*)\);", scale_values, text)


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    for part in COPIED:
        if not (ROOT / part).exists():
            pytest.fail(f"{part} is missing: run `make test` (or the build stages) first")
    copy = tmp_path_factory.mktemp("project")
    for part in COPIED:
        shutil.copytree(ROOT / part, copy / part)
    return copy


def _rebuilt(copy: Path) -> dict:
    result = subprocess.run(["signoff", "run", "signoff/naplait.toml", "--only", "rebuilt"], cwd=copy,
                            capture_output=True, text=True)
    report = copy / "build" / "signoff" / "naplait" / "report.json"
    assert report.is_file(), result.stdout + result.stderr
    return json.loads(report.read_text())["checks"]["rebuilt"]


def test_scaling_touches_only_table_values():
    text = 'values ("1.0, 2.0", \\\n "3.0, 4.0");\n capacitance : 0.002;'
    scaled = _scale_tables(text, 1.5)
    assert "1.5, 3.0" in scaled and "4.5, 6.0" in scaled and "capacitance : 0.002" in scaled


def test_drift_of_a_third_of_a_percent_keeps_the_views(project):
    libraries = sorted((project / "build" / "lib").glob("*.lib"))
    assert len(libraries) == len(spice.CORNERS), libraries
    for lib in libraries:
        text = lib.read_text()
        scaled = _scale_tables(text, 1.003)
        assert scaled != text
        lib.write_text(scaled)

    # the Verilog is rebuilt from the committed typical Liberty, never from the drifted one
    verilog.write_models(cells.CELLS, project / "lib" / TYPICAL, project / "build" / "verilog")
    models = sorted((project / "build" / "verilog").glob("*.v"))
    assert [model.stem for model in models] == sorted(cells.CELLS)
    for built in models:
        assert built.read_text() == (project / "verilog" / built.name).read_text()

    check = _rebuilt(project)
    assert check["status"] == "pass", check
