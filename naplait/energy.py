"""Checks of the Liberty's internal energies: their change with load, and each edge against its own run."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from naplait import liberty, spice
from naplait.circuit import Circuit

# An entry that grows with load by this share of VDD^2 per unit of load holds part of the load's own CV^2
SLOPE_SHARE = 0.25

# Second simulation of one edge, s
LEAD = 0.3e-9
WINDOW = 3e-9
MAX_STEP = 2e-12


class EnergyError(RuntimeError):
    pass


# Change with load

@dataclass(frozen=True)
class Slope:
    cell: str
    related: str
    when: str
    table: str
    slew: float      # ns
    loads: tuple[float, float]   # pF
    volts2: float    # pJ per pF, i.e. V^2

    def __str__(self) -> str:
        return (f"{self.cell} {self.related} when {self.when} {self.table} at {self.slew:g} ns: "
                f"{self.volts2:+.3f} V2 from {self.loads[0]:g} to {self.loads[1]:g} pF")


def load_slopes(library: liberty.Group, share: float = SLOPE_SHARE) -> list[Slope]:
    """Every step between neighbouring loads whose energy changes by more than share of VDD^2 per unit of load,
    steepest first. A library with no voltage or no internal energy raises, since nothing could be judged."""
    voltage = library.get("nom_voltage")
    try:
        vdd = float(voltage)
    except (TypeError, ValueError):
        raise EnergyError(f"library {library.name} gives no nom_voltage") from None
    if not vdd > 0:
        raise EnergyError(f"library {library.name} gives nom_voltage {voltage}")
    limit = share * vdd ** 2
    found, tables = [], 0
    for cell in library.all("cell"):
        for pin in cell.all("pin"):
            for group in pin.all("internal_power"):
                for kind in liberty.ENERGY_TABLES:
                    for entry in group.all(kind):
                        grid = liberty.table(entry, library)
                        tables += 1
                        steps = np.diff(grid.values, axis=1) / np.diff(grid.loads)
                        for row, column in zip(*np.nonzero(np.abs(steps) > limit)):
                            found.append(Slope(cell.name, group.get("related_pin", ""), group.get("when", "1"), kind,
                                               float(grid.slews[row]),
                                               (float(grid.loads[column]), float(grid.loads[column + 1])),
                                               float(steps[row, column])))
    if not tables:
        raise EnergyError(f"library {library.name} has no internal energy table")
    return sorted(found, key=lambda slope: -abs(slope.volts2))


# Second simulation of one arc's two edges

def edge_deck(circuit: Circuit, corner: spice.Corner, netlist: Path, related: str, side: dict[str, int],
              slew: float, load: float, output: str, rising_input: bool) -> str:
    """One input edge with the other inputs held; ngspice integrates the supply charge itself, and a DC run
    at the final input levels gives the leakage current. slew in ns, load in pF."""
    ramp = slew * 1e-9 / 0.6
    low, high = (0.0, corner.vdd) if rising_input else (corner.vdd, 0.0)
    lines = [f'.include "{Path(netlist).resolve()}"',
             f"xdut {' '.join(port.lower() for port in circuit.ports)} {circuit.name}",
             f"vvdd vdd 0 {corner.vdd:g}",
             "vvss vss 0 0",
             f"vin {related.lower()} 0 pwl(0 {low:g} {LEAD:.6g} {low:g} {LEAD + ramp:.6g} {high:g})",
             *(f"v{name.lower()} {name.lower()} 0 {level * corner.vdd:g}" for name, level in side.items()),
             f"cout {output.lower()} 0 {load:g}p"]
    stop = LEAD + WINDOW
    control = [f"tran {MAX_STEP / 10:.6g} {stop:.6g} 0 {MAX_STEP:.6g}",
               f"meas tran supply integ i(vvdd) from={LEAD:.6g} to={stop:.6g}",
               f"meas tran before find v({output.lower()}) at={LEAD:.6g}",
               f"meas tran after find v({output.lower()}) at={stop:.6g}",
               f"alter @vin[pwl] = [ 0 {high:g} 1e-9 {high:g} ]",
               "op",
               "let standing = i(vvdd)",
               "print standing"]
    title = f"{circuit.name} {related} {'rising' if rising_input else 'falling'}, {output} loaded with {load:g} pF, {corner.name}"
    return spice.compose(title, corner, lines, control)


def edge_energy(result: spice.Result, corner: spice.Corner, load: float) -> tuple[str, float]:
    """(output edge, internal energy in pJ) from one run of edge_deck."""
    values = {name: result.figure(name) for name in ("supply", "before", "after", "standing")}
    missing = [name for name, value in values.items() if value is None]
    if missing:
        raise EnergyError(f"{result.deck}: ngspice measured no {', '.join(missing)}")
    before, after = values["before"] / corner.vdd, values["after"] / corner.vdd
    if before < 0.1 and after > 0.9:
        edge = "rise"
    elif before > 0.9 and after < 0.1:
        edge = "fall"
    else:
        raise EnergyError(f"{result.deck}: the output goes from {values['before']:.3f} V to {values['after']:.3f} V, "
                          "not from rail to rail")

    # i(vvdd) is negative while the supply delivers
    delivered = -(values["supply"] - values["standing"] * WINDOW)
    joules = corner.vdd * delivered
    if edge == "rise":
        joules -= load * 1e-12 * corner.vdd ** 2
    return edge, joules * 1e12


def arc_energies(circuit: Circuit, corner: spice.Corner, netlist: Path, related: str, side: dict[str, int],
                 slew: float, load: float, folder: Path) -> dict[str, float]:
    """{"rise": pJ, "fall": pJ} of the one output whose level the related pin moves."""
    outputs = [pin for pin in circuit.outputs
               if len({liberty.evaluate(liberty.parse_function(circuit.function[pin]), side | {related: level})
                       for level in (0, 1)}) == 2]
    if len(outputs) != 1:
        raise EnergyError(f"{circuit.name}: {related} with {liberty.condition(side)} moves {len(outputs)} outputs")
    decks = [(Path(folder) / edge, edge_deck(circuit, corner, netlist, related, side, slew, load, outputs[0], edge == "up"))
             for edge in ("up", "down")]
    found = dict(edge_energy(result, corner, load) for result in spice.run_all(decks))
    if set(found) != {"rise", "fall"}:
        raise EnergyError(f"{circuit.name}: both input edges moved the output the same way")
    return found
