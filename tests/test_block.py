"""The block: its netlist's logic in Icarus, and the routed result under build/block as make block leaves it."""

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


def _connections(verilog: str) -> dict[str, tuple[str, dict[str, str]]]:
    """Master and pin-to-net map of every instance."""
    found = {}
    for master, name, body in re.findall(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", verilog, re.M | re.S):
        if master != "module":
            pins = re.findall(r"\.(\w+)\(\s*(\\\S+|[^()\s]+)\s*\)", body)
            found[name.lstrip("\\")] = (master, {pin: net.lstrip("\\") for pin, net in pins})
    return found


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


def test_prbs7_feedback_holds_no_buffer():
    routed = _connections(_result("6_final.v").read_text())
    drivers = {net: f"{name} ({master})" for name, (master, pins) in routed.items()
               for pin, net in pins.items() if pin in ("X", "Q")}

    # Q6 and Q7 into the XOR2, the XOR2 into slice 1, each on one net
    xor = routed["prbs_xor_1"][1]
    for source, sink, sink_net in [("prbs_flop_6/Q", "prbs_xor_1/A", xor["A"]),
                                   ("prbs_flop_7/Q", "prbs_xor_1/B", xor["B"]),
                                   ("prbs_xor_1/X", "prbs_flop_1/D", routed["prbs_flop_1"][1]["D"])]:
        instance, pin = source.split("/")
        assert routed[instance][1][pin] == sink_net, \
            f"{sink} is driven by {drivers.get(sink_net, sink_net)}, not by {source}"


# PRBS7 as x^7 + x^6 + 1, exponents without the constant
POLYNOMIAL = (7, 6)
PRBS_SEED = "0111111"  # Q1 to Q7 after LOAD held two clocks
PRBS_BITS = 300
SER_WORDS = (0x01, 0x80, 0xB2, 0x4D)

# kit ties as constants
TIES = """
module sg13g2_tiehi (output L_HI);
  assign L_HI = 1'b1;
endmodule

module sg13g2_tielo (output L_LO);
  assign L_LO = 1'b0;
endmodule
"""


def _prbs7(seed: str, length: int) -> list[int]:
    """PRBS_OUT from the state Q1 to Q7, bit n the XOR of bits n - 6 and n - 7."""
    bits = [int(bit) for bit in reversed(seed)]
    while len(bits) < length:
        bits.append(sum(bits[-exponent] for exponent in POLYNOMIAL) % 2)
    return bits[:length]


def _stimulus() -> list[tuple[int, int]]:
    """LOAD and D before each rising edge. D changes while LOAD is low, which must not matter."""
    cycles = [(1, SER_WORDS[0]), (1, SER_WORDS[0])]
    cycles += [(0, (37 * k + 11) % 256) for k in range(PRBS_BITS)]
    for word in SER_WORDS[1:]:
        cycles += [(1, word)] + [(0, word ^ 0xFF)] * 9
    return cycles


def _chain(netlist: str) -> list[str]:
    """Outputs of the flip-flops that no slice uses, in the order of their chain from D[0]."""
    return re.findall(r"^\s*output (npl_dff_\w+_Q)\b", netlist, re.M)


def _simulate(netlist: str, tmp_path: Path) -> list[tuple[str, str, str, str]]:
    """Q1 to Q7, PRBS_OUT, SER_OUT and the chain's outputs after each rising edge."""
    cycles = _stimulus()
    chain = ", ".join(f"dut.{name}" for name in _chain(netlist)) or "1'b0"
    (tmp_path / "stimulus.txt").write_text("".join(f"{load}{word:08b}\n" for load, word in cycles))
    (tmp_path / "naplait_block.v").write_text(netlist)
    (tmp_path / "ties.v").write_text(TIES)
    (tmp_path / "bench.v").write_text(f"""`timescale 1ns/1ps
module bench;
  reg CLK = 0, LOAD = 0;
  reg [7:0] D = 0;
  reg [8:0] stimulus [0:{len(cycles) - 1}];
  wire PRBS_OUT, SER_OUT;
  integer edge_count = 0;

  naplait_block dut (.CLK(CLK), .LOAD(LOAD), .D(D), .PRBS_OUT(PRBS_OUT), .SER_OUT(SER_OUT));

  initial $readmemb("{tmp_path / 'stimulus.txt'}", stimulus);
  always #5 CLK = ~CLK;

  // inputs change at the falling edge, half a period from either rising edge
  always @(negedge CLK) begin
    if (edge_count > 0)
      $display("edge %0d %b %b %b %b", edge_count, dut.prbs_q, PRBS_OUT, SER_OUT, {{{chain}}});
    if (edge_count == {len(cycles)})
      $finish;
    {{LOAD, D}} = stimulus[edge_count];
    edge_count = edge_count + 1;
  end
endmodule
""")
    sources = [tmp_path / "bench.v", tmp_path / "naplait_block.v", tmp_path / "ties.v",
               *sorted((ROOT / "verilog").glob("npl_*.v"))]
    image = tmp_path / "bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and not done.stderr.strip(), done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("edge ")]
    assert [int(row[0]) for row in rows] == list(range(1, len(cycles) + 1)), "the bench missed rising edges"
    # prbs_q prints Q7 first, the chain its first flip-flop first
    return [(row[1][::-1], row[2], row[3], row[4]) for row in rows]


def _logic_faults(netlist: str, tmp_path: Path) -> list[str]:
    after = _simulate(netlist, tmp_path)
    faults = []

    # two clocks of LOAD, then PRBS7
    if after[1][0] != PRBS_SEED:
        faults.append(f"state after two clocks of LOAD is {after[1][0]}, not {PRBS_SEED}")
    expected = "".join(map(str, _prbs7(PRBS_SEED, PRBS_BITS)))
    seen = "".join(state[1] for state in after[1:1 + PRBS_BITS])
    if seen != expected:
        first = next(at for at, (a, b) in enumerate(zip(seen, expected)) if a != b)
        faults.append(f"PRBS_OUT leaves x^7 + x^6 + 1 at bit {first}: {seen[:first + 8]} against {expected[:first + 8]}")

    # the chain: its first flip-flop takes D[0], each other one the one before it
    stages = len(_chain(netlist))
    cycles = _stimulus()
    for edge in range(stages, len(after)):
        expected = "".join(str(cycles[edge - stage][1] & 1) for stage in range(stages))
        if after[edge][3] != expected:
            faults.append(f"the flip-flop chain holds {after[edge][3]} after edge {edge + 1}, not {expected}")
            break

    # SER8 sends D[0] first, then the shifted-in zeros
    starts = [1] + [2 + PRBS_BITS + 10 * k for k in range(len(SER_WORDS) - 1)]
    for word, start in zip(SER_WORDS, starts):
        expected = "".join(str(word >> bit & 1) for bit in range(8)) + "0"
        seen = "".join(state[2] for state in after[start:start + 9])
        if seen != expected:
            faults.append(f"SER_OUT after loading {word:#04x} is {seen}, not {expected}")
    return faults


def test_prbs7_reference_is_maximal():
    bits = _prbs7(PRBS_SEED, 127 + 7)
    windows = {tuple(bits[at:at + 7]) for at in range(127)}
    assert bits[127:] == bits[:7] and len(windows) == 127, "the reference sequence does not have period 127"


def test_block_logic_in_icarus(tmp_path):
    faults = _logic_faults((ROOT / "flow" / "naplait_block.v").read_text(), tmp_path)
    assert not faults, "\n".join(faults)


def test_block_logic_check_catches_a_wrong_tap(tmp_path):
    netlist = (ROOT / "flow" / "naplait_block.v").read_text()
    wrong = re.sub(r"(prbs_xor_1 \(\s*\.A\()prbs_q\[6\]", r"\1prbs_q[5]", netlist)
    assert wrong != netlist, "prbs_xor_1/A is not on prbs_q[6] in the netlist"
    faults = _logic_faults(wrong, tmp_path)
    assert any(fault.startswith("PRBS_OUT") for fault in faults), "a tap on Q5 went unnoticed"


def test_block_logic_check_catches_a_broken_chain(tmp_path):
    netlist = (ROOT / "flow" / "naplait_block.v").read_text()
    chain = _chain(netlist)
    assert len(chain) >= 2, "the block has no chain of the flip-flops that no slice uses"
    wrong = re.sub(rf"(\.D\(){chain[0]}\)", r"\1D[1])", netlist, count=1)
    assert wrong != netlist, f"no flip-flop takes its D from {chain[0]}"
    faults = _logic_faults(wrong, tmp_path)
    assert any(fault.startswith("the flip-flop chain") for fault in faults), "a broken chain went unnoticed"
