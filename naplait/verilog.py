"""Behavioural Verilog of the cells, with path delays read from the committed typical Liberty."""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from naplait import cells, liberty
from naplait.characterise import worst
from naplait.circuit import ROOT, Circuit
from naplait.views import write_atomic

# The table point that the specify block quotes, ns and pF
SLEW_NS = 0.05
LOAD_PF = 0.01


class VerilogError(ValueError):
    pass


def path_delays(library: liberty.Group, circuit: Circuit) -> dict[tuple[str, str], tuple[float, float]]:
    """{(input, output): (rise, fall)} in ns, the slowest side state at the grid point nearest SLEW_NS and LOAD_PF."""
    delays = {}
    for output in circuit.outputs:
        for related in circuit.inputs:
            edges = []
            for kind in ("cell_rise", "cell_fall"):
                tables = liberty.arc_tables(library, circuit.name, output, related, kind)
                if not tables:
                    raise VerilogError(f"{circuit.name}: the library has no {kind} from {related} to {output}")
                edges.append(worst({when: table.nearest(SLEW_NS, LOAD_PF) for when, table in tables})[1])
            delays[related, output] = (edges[0], edges[1])
    return delays


def module(circuit: Circuit, library: liberty.Group) -> str:
    try:
        library.one("cell", circuit.name)
    except liberty.LibertyError:
        raise VerilogError(f"library {library.name} has no cell {circuit.name}") from None
    delays = path_delays(library, circuit)
    ports = [*circuit.inputs, *circuit.outputs]
    lines = [
        f"// {circuit.name}: behavioural model, path delays from {library.name}",
        "`timescale 1ns/1ps",
        "",
        f"module {circuit.name} (",
        *(f"  {'input' if port in circuit.inputs else 'output'} {port}{',' if at < len(ports) - 1 else ''}"
          for at, port in enumerate(ports)),
        ");",
        "",
    ]
    for output in circuit.outputs:
        tree = liberty.parse_function(circuit.function[output])
        lines.append(f"  assign {output} = {liberty.to_verilog(tree)};")
    lines += ["", "  specify"]
    for (related, output), (rise, fall) in delays.items():
        lines.append(f"    ({related} => {output}) = ({rise:.3f}, {fall:.3f});")
    lines += ["  endspecify", "", "endmodule", ""]
    return "\n".join(lines)


def write_models(names: list[str], lib: Path, out_dir: Path) -> list[Path]:
    library = liberty.read_library(lib)
    written = []
    for name in names:
        path = Path(out_dir) / f"{name}.v"
        write_atomic(path, module(cells.circuit(name), library))
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m naplait.verilog", description=__doc__)
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--lib", type=Path, default=ROOT / "lib" / "naplait_typ_1p20V_25C.lib")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "verilog")
    options = parser.parse_args(argv)
    began = time.monotonic()
    try:
        written = write_models(options.cells, options.lib, options.out)
    except (VerilogError, liberty.LibertyError, cells.UnknownCell) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    print(f"verilog: wrote {len(written)} models in {options.out} in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
