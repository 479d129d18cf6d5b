"""The routed block under build/block, as make block leaves it."""

import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "naplait_block" / "base"
SLICE_FLOP = re.compile(r"(prbs|ser)_flop_\d+")


def _generator():
    spec = importlib.util.spec_from_file_location("block_netlist", ROOT / "flow" / "netlist.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator


def _result(name: str) -> Path:
    path = RESULTS / name
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run `make block` first")
    return path


def _instances(verilog: str) -> dict[str, str]:
    found = re.findall(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\(", verilog, re.M)
    return {name.lstrip("\\"): master for master, name in found if master != "module"}


def test_routed_netlist_holds_every_row_cell_and_the_flip_flop():
    generator = _generator()
    routed = _instances(_result("6_final.v").read_text())
    masters = set(routed.values())

    missing = [cell for cell in generator.row_cells() if cell not in masters]
    assert not missing, f"the routed netlist has no instance of {', '.join(missing)}"

    flops = {name: master for name, master in routed.items() if SLICE_FLOP.fullmatch(name)}
    assert len(flops) == 15, f"the routed netlist has {len(flops)} slice flip-flops, not 15"
    others = sorted(f"{name} ({master})" for name, master in flops.items() if master != generator.FLIP_FLOP)
    assert not others, f"slice flip-flops other than {generator.FLIP_FLOP}: {', '.join(others)}"

    # our instances as the netlist has them, by name and cell
    drawn = _instances((ROOT / "flow" / "naplait_block.v").read_text())
    changed = sorted(name for name, master in drawn.items() if master.startswith("npl_") and routed.get(name) != master)
    assert not changed, f"the flow removed or changed {', '.join(changed)}"


def _lef_pitches() -> dict[str, tuple[str, int]]:
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set, so the platform's technology LEF cannot be found")
    lef = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
    pitches = {}
    for layer, body in re.findall(r"^LAYER (\w+)\s*$(.*?)^END \1", lef.read_text(), re.M | re.S):
        direction, pitch = re.search(r"DIRECTION\s+(\w+)", body), re.search(r"PITCH\s+([\d.]+)", body)
        if direction and pitch:
            pitches[layer] = (direction[1], round(float(pitch[1]) * 1000))
    return pitches


def test_final_tracks_are_the_lef_pitches(tmp_path):
    odb = _result("6_final.odb")
    script = tmp_path / "tracks.tcl"
    script.write_text(f"""read_db {{{odb}}}
foreach grid [[ord::get_db_block] getTrackGrids] {{
  puts "track [[$grid getTechLayer] getName] [$grid getNumGridPatternsX] [$grid getGridPatternX 0] [$grid getNumGridPatternsY] [$grid getGridPatternY 0]"
}}
""")
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    grids = {fields[1]: [int(value) for value in fields[2:]]
             for fields in (line.split() for line in done.stdout.splitlines()) if fields[:1] == ["track"]}

    pitches = _lef_pitches()
    vertical, horizontal = pitches["Metal2"][1], pitches["Metal1"][1]
    for layer in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]:
        assert layer in grids, f"the final database has no tracks on {layer}"
        x_patterns, x_origin, _, x_step, y_patterns, y_origin, _, y_step = grids[layer]
        direction, pitch = pitches[layer]
        preferred = y_step if direction == "HORIZONTAL" else x_step
        assert preferred == pitch, f"{layer} tracks at {preferred} nm, the technology LEF's pitch is {pitch} nm"

        # pin access points sit where x = 0.48 k meets y = 0.42 j
        assert (x_patterns, y_patterns) == (1, 1), f"{layer} has {x_patterns} and {y_patterns} track patterns"
        assert x_step == vertical and x_origin % vertical == 0, f"{layer} vertical tracks from {x_origin} nm every {x_step} nm"
        assert y_step == horizontal and y_origin % horizontal == 0, f"{layer} horizontal tracks from {y_origin} nm every {y_step} nm"
