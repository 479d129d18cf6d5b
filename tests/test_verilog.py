import itertools
import subprocess
from pathlib import Path

import pytest

from naplait import cells, characterise, liberty, verilog

CELLS = ("npl_xor2_1", "npl_mux2_1")

# Hand truth tables, so that a wrong function parser cannot agree with itself
TRUTH = {
    "npl_xor2_1": lambda levels: levels["A"] ^ levels["B"],
    "npl_mux2_1": lambda levels: levels["A1"] if levels["S"] else levels["A0"],
}

# Added to every figure of an arc, in arc_plans order, so that the slower side state is sometimes first and sometimes second
OFFSETS = {"npl_xor2_1": (0.02, 0.0, 0.0, 0.03), "npl_mux2_1": (0.0, 0.01, 0.04, 0.0, 0.0, 0.02)}


def library(tmp_path: Path, names=CELLS, drop: tuple | None = None) -> Path:
    library_cells = []
    for name in names:
        circuit = cells.circuit(name)
        arcs = []
        for plan, offset in zip(characterise.arc_plans(circuit), OFFSETS[name]):
            def grid(base, slope):
                return [[base + offset + 0.3 * slew + slope * load for load in characterise.LOADS] for slew in characterise.SLEWS]
            tables = {"cell_rise": grid(0.06, 9), "cell_fall": grid(0.05, 6), "rise_transition": grid(0.02, 10), "fall_transition": grid(0.015, 7)}
            arcs.append(liberty.Arc(plan.pin, plan.related, plan.when, plan.sense, tables, {"rise_power": grid(0.003, 0), "fall_power": grid(0.004, 0)}))
        leakage = [(liberty.condition(dict(zip(circuit.inputs, levels))), 100.0)
                   for levels in itertools.product((0, 1), repeat=len(circuit.inputs))]
        library_cells.append(liberty.Cell(name, 6.8, {pin: 0.004 for pin in circuit.inputs}, dict(circuit.function), leakage, arcs))
    path = tmp_path / "naplait_typ_1p20V_25C.lib"
    liberty.write_library(liberty.Library("naplait_typ_1p20V_25C", "typ_1p20V_25C", 1.2, 25.0, list(characterise.SLEWS),
                                          list(characterise.LOADS), library_cells), path)
    if drop:
        cell, related, kind = drop
        text = path.read_text()
        start = text.index(f"cell ({cell})")
        at = text.index(f'related_pin : "{related}";', start)
        at = text.index(f"{kind} (", at)
        end = text.index("        }\n", at) + len("        }\n")
        path.write_text(text[:at] + text[end:])
    return path


def compile_and_run(tmp_path: Path, sources: list[Path], bench: str, *flags: str) -> str:
    (tmp_path / "bench.v").write_text(bench)
    image = tmp_path / "bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(image), str(tmp_path / "bench.v"), *map(str, sources)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and not done.stderr.strip(), done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.mark.parametrize("name", CELLS)
def test_model_compiles_and_follows_the_function(tmp_path, name):
    written = verilog.write_models([name], library(tmp_path), tmp_path / "verilog")
    circuit = cells.circuit(name)
    inputs = circuit.inputs
    bench = "\n".join([
        "`timescale 1ns/1ps",
        "module bench;",
        f"  reg {', '.join(inputs)};",
        "  wire X;",
        f"  {name} dut ({', '.join(f'.{port}({port})' for port in [*inputs, *circuit.outputs])});",
        "  integer vector;",
        "  initial begin",
        f"    for (vector = 0; vector < {2 ** len(inputs)}; vector = vector + 1) begin",
        f"      {{{', '.join(inputs)}}} = vector;",
        "      #5 $display(\"vector %0d %b\", vector, X);",
        "    end",
        "    $finish;",
        "  end",
        "endmodule",
        ""])
    rows = [line.split()[1:] for line in compile_and_run(tmp_path, written, bench).split("\n") if line.startswith("vector ")]
    seen = {int(vector): output for vector, output in rows}
    tree = liberty.parse_function(circuit.function["X"])
    assert len(seen) == 2 ** len(inputs)
    for vector, output in seen.items():
        levels = {pin: (vector >> (len(inputs) - 1 - at)) & 1 for at, pin in enumerate(inputs)}
        assert output == str(TRUTH[name](levels)), levels
        assert output == str(liberty.evaluate(tree, levels)), levels


def test_ports_follow_the_circuit_without_supplies(tmp_path):
    (path,) = verilog.write_models(["npl_mux2_1"], library(tmp_path), tmp_path)
    text = path.read_text()
    assert text.index("input A0") < text.index("input A1") < text.index("input S") < text.index("output X")
    assert "VDD" not in text and "VSS" not in text
    assert "`timescale 1ns/1ps" in text


def test_specify_takes_the_slowest_side_state_at_the_nearest_point(tmp_path):
    (path,) = verilog.write_models(["npl_xor2_1"], library(tmp_path), tmp_path)
    text = path.read_text()
    point = 0.3 * 0.05 + 9 * 0.01, 0.3 * 0.05 + 6 * 0.01
    # A: the !B arc carries the larger offset; B: the A arc does
    assert f"(A => X) = ({0.06 + 0.02 + point[0]:.3f}, {0.05 + 0.02 + point[1]:.3f});" in text
    assert f"(B => X) = ({0.06 + 0.03 + point[0]:.3f}, {0.05 + 0.03 + point[1]:.3f});" in text

    (path,) = verilog.write_models(["npl_mux2_1"], library(tmp_path / "mux"), tmp_path)
    text = path.read_text()
    assert f"(A0 => X) = ({0.06 + 0.01 + point[0]:.3f}, " in text
    assert f"(A1 => X) = ({0.06 + 0.04 + point[0]:.3f}, " in text
    assert f"(S => X) = ({0.06 + 0.02 + point[0]:.3f}, " in text


def test_specify_delays_act_in_icarus(tmp_path):
    written = verilog.write_models(["npl_xor2_1"], library(tmp_path), tmp_path)
    bench = "\n".join([
        "`timescale 1ns/1ps",
        "module bench;",
        "  reg A, B;",
        "  wire X;",
        "  npl_xor2_1 dut (.A(A), .B(B), .X(X));",
        "  initial begin",
        "    A = 0; B = 0;",
        "    #10 A = 1;",
        "    @(X) $display(\"delay %0.3f\", $realtime - 10.0);",
        "    $finish;",
        "  end",
        "endmodule",
        ""])
    rise = 0.06 + 0.02 + 0.3 * 0.05 + 9 * 0.01
    said = [line.split()[1] for line in compile_and_run(tmp_path, written, bench, "-gspecify").split("\n") if line.startswith("delay ")]
    assert len(said) == 1 and float(said[0]) == pytest.approx(rise, abs=1e-3)


def test_rebuild_is_identical_while_the_library_is(tmp_path):
    lib = library(tmp_path)
    first = [path.read_bytes() for path in verilog.write_models(list(CELLS), lib, tmp_path / "one")]
    second = [path.read_bytes() for path in verilog.write_models(list(CELLS), lib, tmp_path / "two")]
    assert first == second


def test_a_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no Liberty file"):
        verilog.write_models(["npl_xor2_1"], tmp_path / "absent.lib", tmp_path)
    assert verilog.main(["npl_xor2_1", "--lib", str(tmp_path / "absent.lib"), "--out", str(tmp_path)]) == 1
    with pytest.raises(liberty.LibertyError, match="line 7"):
        verilog.write_models(["npl_xor2_1"], Path(__file__).parent / "cases" / "spice" / "garbled.lib", tmp_path)
    with pytest.raises(verilog.VerilogError, match="no cell npl_mux2_1"):
        verilog.write_models(["npl_mux2_1"], library(tmp_path / "xor", names=("npl_xor2_1",)), tmp_path)
    with pytest.raises(liberty.LibertyError, match="B->X when !A: 0 cell_fall tables"):
        verilog.write_models(["npl_xor2_1"], library(tmp_path / "drop", drop=("npl_xor2_1", "B", "cell_fall")), tmp_path)
    assert not (tmp_path / "npl_xor2_1.v").exists()


def test_command_line(tmp_path, capsys):
    lib = library(tmp_path)
    assert verilog.main([*CELLS, "--lib", str(lib), "--out", str(tmp_path / "out")]) == 0
    assert "wrote 2 models" in capsys.readouterr().out
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["npl_mux2_1.v", "npl_xor2_1.v"]
