"""Layout engine: a cell's circuit, stick plan and sizes become polygons on the kit's layers.

A stick plan gives each diffusion row as a string of nets and device names, for example
"VDD MP1 p1 MP2 n1 | X MP5 p2" (| breaks the diffusion). The i-th device of the PMOS row and the
i-th of the NMOS row share gate column i. A column that the plan lists as split has its poly cut
between the rows, so that its two devices may take different gate nets. The cell's own wiring
function then places gate contacts, poly straps and links, and Metal1 paths against the coordinates
that the engine computed.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from naplait import template as tp
from naplait.circuit import Circuit, Device, Size
from naplait.geometry import Canvas, Label, nm, snap


class PlanError(RuntimeError):
    pass


@dataclass
class Gap:
    """Diffusion between gate columns (or at a row's end) in one row."""
    row: str                 # "p" or "n"
    index: int               # gap i lies left of column i; index == columns is the right end
    kind: str                # shared, break, end
    nets: tuple[str, ...]    # one net, or (left, right) across a break
    contacted: tuple[bool, ...]
    x: tuple[int, ...] = ()  # contact centre per net
    limit: tuple[int, int] | None = None
    side_limits: dict[int, tuple[int, int]] = field(default_factory=dict)   # one side of a break


def parse_row(text: str, devices: dict[str, Device], row: str):
    segments = [segment.split() for segment in text.split("|")]
    order: list[Device] = []
    ends: list[tuple[str, str]] = []     # (left net, right net) of each device as drawn
    breaks: set[int] = set()
    for number, tokens in enumerate(segments):
        if len(tokens) < 3 or len(tokens) % 2 == 0:
            raise PlanError(f"{row} row segment '{' '.join(tokens)}' is not net device net ...")
        if number:
            breaks.add(len(order))
        for position in range(1, len(tokens), 2):
            name = tokens[position]
            if name not in devices:
                raise PlanError(f"{row} row names {name}, which is not a device of the circuit")
            device = devices[name]
            left, right = tokens[position - 1], tokens[position + 1]
            if {left, right} != {device.drain, device.source}:
                raise PlanError(f"{row} row places {name} between {left} and {right}, "
                                f"but it connects {device.drain} and {device.source}")
            order.append(device)
            ends.append((left, right))
    return order, ends, breaks


class Geometry:
    """Coordinates of a cell's columns, gaps and device rows, in nm."""

    def __init__(self, circuit: Circuit, sizes: dict[str, Size], plan, template: tp.Template):
        self.circuit = circuit
        self.sizes = sizes
        self.plan = plan
        self.t = template
        self.r = template.rules
        r = self.r
        devices = {d.name: d for d in circuit.devices}

        self.rows = {}
        for row, text in (("p", plan.p_row), ("n", plan.n_row)):
            self.rows[row] = parse_row(text, devices, row)
        p_order, n_order = self.rows["p"][0], self.rows["n"][0]
        if len(p_order) != len(n_order):
            raise PlanError(f"{len(p_order)} PMOS columns against {len(n_order)} NMOS columns")
        self.split = frozenset(plan.split)
        outside = sorted(c for c in self.split if not 0 <= c < len(p_order))
        if outside:
            raise PlanError(f"split columns {outside} are not columns of the plan")
        for column, (p, n) in enumerate(zip(p_order, n_order)):
            if p.gate != n.gate and column not in self.split:
                raise PlanError(f"column {column}: {p.name} has gate {p.gate} but {n.name} has gate {n.gate}")
            if p.model == n.model or not p.is_pmos:
                raise PlanError(f"column {column}: {p.name} must be PMOS and {n.name} NMOS")
        placed = [d.name for d in p_order + n_order]
        missing = sorted(set(devices) - set(placed))
        twice = sorted({name for name in placed if placed.count(name) > 1})
        if missing or twice:
            raise PlanError(f"devices not placed: {missing}; placed twice: {twice}")
        for device in circuit.devices:
            if device.group not in sizes:
                raise PlanError(f"{device.name}: group {device.group} has no size")
            size = sizes[device.group]
            expanded = circuit.fingers.get(device.group)
            if expanded is None and size.fingers != 1:
                raise PlanError(f"{device.name}: fingers are drawn as columns of the plan, not as a size")
            if expanded is not None and size.fingers != expanded:
                raise PlanError(f"{device.name}: group {device.group} has {size.fingers} fingers in the sizes, "
                                f"but the circuit holds {expanded}")
            limit = template.p_max_w if device.is_pmos else template.n_max_w
            if size.w > limit + 1e-9:
                raise PlanError(f"{device.name}: width {size.w} um is over the {limit} um device region")
        self.columns = len(p_order)
        self.gate_net = [d.gate for d in p_order]
        self.row_gate = {"p": [d.gate for d in p_order], "n": [d.gate for d in n_order]}

        # nets that need a contact: anything but a series node private to two devices
        uses: dict[str, int] = {}
        for device in circuit.devices:
            for net in (device.drain, device.source):
                uses[net] = uses.get(net, 0) + 1
        gate_nets = {d.gate for d in circuit.devices}
        self.private = {net for net, count in uses.items()
                        if count == 2 and net not in gate_nets and net not in circuit.ports}

        self.gaps: dict[tuple[str, int], Gap] = {}
        for row in ("p", "n"):
            order, ends, breaks = self.rows[row]
            for index in range(self.columns + 1):
                if index == 0:
                    gap = Gap(row, 0, "end", (ends[0][0],), (True,))
                elif index == self.columns:
                    gap = Gap(row, index, "end", (ends[-1][1],), (True,))
                elif index in breaks:
                    gap = Gap(row, index, "break", (ends[index - 1][1], ends[index][0]), (True, True))
                else:
                    left, right = ends[index - 1][1], ends[index][0]
                    if left != right:
                        raise PlanError(f"{row} row: {order[index - 1].name} and {order[index].name} "
                                        f"share diffusion but meet on {left} and {right}")
                    gap = Gap(row, index, "shared", (left,), (left not in self.private,))
                self.gaps[(row, index)] = gap

        # column placement, left to right
        cont = nm(r["Cnt.a"])
        end_span = nm(r["Cnt.f"] + r["Cnt.a"] + r["Cnt.c"])
        contacted = nm(2 * r["Cnt.f"] + r["Cnt.a"])
        bare = nm(r["Gat.b"])
        broken = 2 * end_span + nm(r["Act.b"])
        # Activ keeps half of Act.b from the cell edge, and a PMOS keeps pSD.c inside the kit's pSD band,
        # which overhangs the edge by less than pSD.c
        edges = template.edges
        self.margin = max(snap(math.ceil(r["Act.b"] / 2 / 0.005) * 0.005),
                          nm(round(r["pSD.c"] - edges.psd_high.overhang, 4)))
        x = self.margin + nm(plan.shift) + end_span
        self.length = [nm(sizes[d.group].l) for d in p_order]
        self.left: list[int] = []
        for column in range(self.columns):
            if column:
                need = []
                for row in ("p", "n"):
                    gap = self.gaps[(row, column)]
                    if gap.kind == "break":
                        need.append(broken)
                    elif gap.contacted[0]:
                        need.append(contacted)
                    else:
                        need.append(bare)
                x += max(need + [nm(plan.gap_min.get(column, 0))])
            self.left.append(x)
            x += self.length[column]
        self.active_right = x + end_span
        sites = math.ceil((self.active_right + self.margin) / nm(tp.SITE_W))
        if plan.sites is not None:
            if plan.sites < sites:
                raise PlanError(f"plan fixes {plan.sites} sites but the devices need {sites}")
            sites = plan.sites
        self.sites = sites
        self.width = sites * nm(tp.SITE_W)

        # contact positions
        for (row, index), side in plan.beside.items():
            gap = self.gaps.get((row, index))
            if gap is None or gap.kind != "shared" or side not in ("left", "right"):
                kind = gap.kind if gap else "no"
                raise PlanError(f"{row} gap {index} is a {kind} gap, and only a shared gap's contacts can go beside "
                                f"its left or right column ({side!r} given)")
        half = cont // 2
        reach = nm(r["Cnt.f"]) + half
        for (row, index), gap in self.gaps.items():
            if gap.kind == "end" and index == 0:
                gap.x = (self.left[0] - reach,)
            elif gap.kind == "end":
                gap.x = (self.right(self.columns - 1) + reach,)
            elif gap.kind == "break":
                gap.x = (self.right(index - 1) + reach, self.left[index] - reach)
            elif (row, index) in plan.beside:
                side = plan.beside[(row, index)]
                gap.x = (self.right(index - 1) + reach,) if side == "left" else (self.left[index] - reach,)
            else:
                gap.x = (snap((self.right(index - 1) + self.left[index]) / 2000),)

        for key, (low, high) in plan.contact_limits.items():
            if len(key) == 3:
                self.gaps[key[:2]].side_limits[key[2]] = (nm(low), nm(high))
            else:
                self.gaps[key].limit = (nm(low), nm(high))

    # coordinates for wiring functions
    def right(self, column: int) -> int:
        return self.left[column] + self.length[column]

    def col(self, column: int) -> int:
        return self.left[column] + self.length[column] // 2

    def gap(self, row: str, index: int, side: int = 0) -> int:
        return self.gaps[(row, index)].x[side]

    @staticmethod
    def track(k: int) -> int:
        return nm(k * tp.TRACK_X)

    @staticmethod
    def ytrack(j: int) -> int:
        return nm(j * tp.TRACK_Y)

    def net(self, column: int, row: str | None) -> str:
        """Gate net of a column, or of one half of a split column."""
        if column not in self.split:
            return self.gate_net[column]
        if row not in ("p", "n"):
            raise PlanError(f"column {column} is split, so its poly needs a row, not {row!r}")
        return self.row_gate[row][column]

    def contacts(self, row: str, index: int, side: int = 0) -> list[int]:
        """Bottom edges of the diffusion contacts in a gap, one side of it across a break."""
        r = self.r
        cont, enclosure, space = nm(r["Cnt.a"]), nm(r["Cnt.c"]), nm(r["Cnt.b"])
        gap = self.gaps[(row, index)]
        net = gap.nets[side]
        order = self.rows[row][0]
        neighbours = [order[c] for c in (index - 1, index) if 0 <= c < self.columns]
        if gap.kind == "break":
            spans = [self.device_span(neighbours[side])]
        else:
            spans = [self.device_span(d) for d in neighbours]
        low = max(s[0] for s in spans) + enclosure
        high = min(s[1] for s in spans) - enclosure
        limit = gap.side_limits.get(side, gap.limit)
        if limit:
            low, high = max(low, limit[0]), min(high, limit[1])
        if high - low < cont:
            raise PlanError(f"{row} gap {index} ({net}): no room for a contact between {low} and {high} nm")
        count = (high - low - cont) // (cont + space) + 1
        pitch = 0 if count == 1 else ((high - low - cont) // (count - 1)) // 5 * 5
        start = low if count > 1 else snap((low + high - cont) / 2000)
        return [start + k * pitch for k in range(count)]

    def device_span(self, device: Device) -> tuple[int, int]:
        w = nm(self.sizes[device.group].w)
        if device.name in self.plan.outer:
            # against the row's outer edge, away from the middle
            if device.is_pmos:
                return nm(self.t.p_top) - w, nm(self.t.p_top)
            return nm(self.t.n_bottom), nm(self.t.n_bottom) + w
        if device.is_pmos:
            bottom = nm(self.t.p_bottom) + nm(self.plan.device_offsets.get(device.name, self.plan.p_offset))
            if bottom + w > nm(self.t.p_top):
                raise PlanError(f"{device.name}: width {w / 1000} um does not fit above {bottom / 1000} um")
            return bottom, bottom + w
        top = nm(self.t.n_top) - nm(self.plan.device_offsets.get(device.name, self.plan.n_offset))
        if top - w < nm(self.t.n_bottom):
            raise PlanError(f"{device.name}: width {w / 1000} um does not fit below {top / 1000} um")
        return top - w, top


@dataclass
class Pad:
    """Gate contact on a column's poly, with its poly pad and Metal1 landing."""
    column: int
    x: int
    y: int
    vertical: bool = False      # Metal1 endcaps above and below
    row: str | None = None      # the half it contacts, on a split column


@dataclass
class PolyStrap:
    first: int
    last: int
    y0: int                      # bottom edge of the strap
    row: str | None = None       # the half it joins, where an end column is split


@dataclass
class PolyLink:
    """Gat.a bar from one column's poly to another's, each end on the half its row names."""
    first: tuple[int, str]
    last: tuple[int, str]
    y0: int                      # bottom edge of the bar


@dataclass
class Wire:
    net: str
    points: list[tuple[int, int]]
    width: int = 160


@dataclass
class Via:
    net: str
    x: int
    y: int


@dataclass
class Wiring:
    pads: list[Pad] = field(default_factory=list)
    straps: list[PolyStrap] = field(default_factory=list)
    links: list[PolyLink] = field(default_factory=list)
    wires: list[Wire] = field(default_factory=list)
    vias: list[Via] = field(default_factory=list)
    metal2: list[Wire] = field(default_factory=list)
    shapes: list[tuple] = field(default_factory=list)    # (layer, x0, y0, x1, y1, net) in nm


@dataclass
class Plan:
    p_row: str
    n_row: str
    wiring: object                     # function(Geometry) -> Wiring
    shift: float = 0.0
    sites: int | None = None
    gap_min: dict[int, float] = field(default_factory=dict)
    contact_limits: dict[tuple[str, int], tuple[float, float]] = field(default_factory=dict)
    p_offset: float = 0.0              # PMOS rows start this far above the device region's bottom
    n_offset: float = 0.0              # NMOS rows end this far below the device region's top
    device_offsets: dict[str, float] = field(default_factory=dict)   # per device, in place of the above
    outer: frozenset[str] = frozenset()     # devices against the outer edge of their row
    split: frozenset[int] = frozenset()     # columns whose poly is cut between the rows
    beside: dict[tuple[str, int], str] = field(default_factory=dict)    # shared gaps contacted next to one column


def draw(circuit: Circuit, sizes: dict[str, Size], plan: Plan, template: tp.Template | None = None) -> Canvas:
    template = template or tp.load()
    g = Geometry(circuit, sizes, plan, template)
    r = g.r
    e = template.edges
    canvas = Canvas(circuit.name, g.width)
    w = g.width
    wiring: Wiring = plan.wiring(g)

    # template: wells, implants, ties, rails
    canvas.add(tp.NWELL, -nm(e.nwell.overhang), nm(e.nwell.y0), w + nm(e.nwell.overhang), nm(e.nwell.y1))
    for band in (e.psd_low, e.psd_high):
        canvas.add(tp.PSD, -nm(band.overhang), nm(band.y0), w + nm(band.overhang), nm(band.y1))
    for band, net in ((e.tie_low, "VSS"), (e.tie_high, "VDD")):
        canvas.add(tp.ACTIV, 0, nm(band.y0), w, nm(band.y1), net)
    for band, net in ((e.rail_low, "VSS"), (e.rail_high, "VDD")):
        canvas.add(tp.METAL1, 0, nm(band.y0), w, nm(band.y1), net)
    cont = nm(r["Cnt.a"])
    for site in range(g.sites):
        x0 = site * nm(tp.SITE_W) + nm(e.tie_contact_x)
        for y, net in ((0, "VSS"), (nm(tp.SITE_H), "VDD")):
            canvas.add(tp.CONT, x0, y - cont // 2, x0 + cont, y + cont // 2, net)
    canvas.add(tp.BOUNDARY, 0, 0, w, nm(tp.SITE_H))

    # diffusion
    end_span = nm(r["Cnt.f"] + r["Cnt.a"] + r["Cnt.c"])
    extension_sd = nm(r["Act.c"])
    for row in ("p", "n"):
        order = g.rows[row][0]
        for column, device in enumerate(order):
            y0, y1 = g.device_span(device)
            left_gap, right_gap = g.gaps[(row, column)], g.gaps[(row, column + 1)]
            # Devices of unequal width need Act.c of diffusion past the wider gate, and the narrower gate's
            # endcap then keeps Gat.d from that diffusion.
            if right_gap.kind == "shared" and g.left[column + 1] - g.right(column) < extension_sd + nm(r["Gat.d"]) \
                    and g.device_span(order[column + 1]) != (y0, y1):
                raise PlanError(f"{row} row: {device.name} and {order[column + 1].name} differ in width "
                                f"across a gap narrower than Act.c plus Gat.d")
            # shared diffusion reaches Act.c past the gate, so a wider neighbour keeps its extension
            x0 = g.left[column] - end_span if left_gap.kind != "shared" else \
                min((g.right(column - 1) + g.left[column]) // 2, g.left[column] - extension_sd)
            x1 = g.right(column) + end_span if right_gap.kind != "shared" else \
                max((g.right(column) + g.left[column + 1]) // 2, g.right(column) + extension_sd)
            canvas.add(tp.ACTIV, snap(x0 / 1000), y0, snap(x1 / 1000), y1, None)

    # gates
    extension = nm(r["Gat.c"])
    p_order, n_order = g.rows["p"][0], g.rows["n"][0]
    bar = nm(r["Gat.a"])
    pad_half = nm(r["Cnt.a"]) // 2 + nm(r["Cnt.d"])
    for column in range(g.columns):
        if column in g.split:
            _draw_split(canvas, g, wiring, column, extension, pad_half)
            continue
        bottom = g.device_span(n_order[column])[0] - extension
        top = g.device_span(p_order[column])[1] + extension
        for strap in wiring.straps:
            if column in (strap.first, strap.last):
                bottom = min(bottom, strap.y0)
                top = max(top, strap.y0 + g.length[column])
        for link in wiring.links:
            if column in (link.first[0], link.last[0]):
                bottom, top = min(bottom, link.y0), max(top, link.y0 + bar)
        canvas.add(tp.GATPOLY, g.left[column], bottom, g.right(column), top, g.gate_net[column])
    for strap in wiring.straps:
        net = g.net(strap.first, strap.row)
        if g.net(strap.last, strap.row) != net:
            raise PlanError(f"poly strap from column {strap.first} to {strap.last} joins two gate nets")
        canvas.add(tp.GATPOLY, g.left[strap.first], strap.y0, g.right(strap.last), strap.y0 + bar, net)
    for link in wiring.links:
        net = g.net(*link.first)
        if g.net(*link.last) != net:
            raise PlanError(f"poly link from {link.first} to {link.last} joins {net} and {g.net(*link.last)}")
        first, last = sorted((link.first[0], link.last[0]))
        canvas.add(tp.GATPOLY, g.left[first], link.y0, g.right(last), link.y0 + bar, net)

    # diffusion contacts and their Metal1
    endcap = nm(r["M1.c1"])
    for (row, index), gap in g.gaps.items():
        for side, (net, wanted) in enumerate(zip(gap.nets, gap.contacted)):
            if not wanted:
                continue
            x = gap.x[side]
            ys = g.contacts(row, index, side)
            for y in ys:
                canvas.add(tp.CONT, x - cont // 2, y, x + cont // 2, y + cont, net)
            y0, y1 = ys[0] - endcap, ys[-1] + cont + endcap
            if net == "VSS" and row == "n":
                y0 = 0
            if net == "VDD" and row == "p":
                y1 = nm(tp.SITE_H)
            canvas.add(tp.METAL1, x - cont // 2, y0, x + cont // 2, y1, net)

    # gate contacts
    for pad in wiring.pads:
        net = g.net(pad.column, pad.row)
        canvas.add(tp.CONT, pad.x - cont // 2, pad.y - cont // 2, pad.x + cont // 2, pad.y + cont // 2, net)
        canvas.add(tp.GATPOLY, min(pad.x - pad_half, g.left[pad.column]), pad.y - pad_half,
                   max(pad.x + pad_half, g.right(pad.column)), pad.y + pad_half, net)
        if pad.vertical:
            canvas.add(tp.METAL1, pad.x - cont // 2, pad.y - cont // 2 - endcap,
                       pad.x + cont // 2, pad.y + cont // 2 + endcap, net)
        else:
            canvas.add(tp.METAL1, pad.x - cont // 2 - endcap, pad.y - cont // 2,
                       pad.x + cont // 2 + endcap, pad.y + cont // 2, net)

    # Metal1 and Metal2 paths, Via1
    for layer, wires in ((tp.METAL1, wiring.wires), (tp.METAL2, wiring.metal2)):
        for wire in wires:
            half = wire.width // 2
            for (xa, ya), (xb, yb) in zip(wire.points, wire.points[1:]):
                if xa != xb and ya != yb:
                    raise PlanError(f"wire of {wire.net} bends between {(xa, ya)} and {(xb, yb)}")
                canvas.add(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half,
                           wire.net)
    for layer, x0, y0, x1, y1, net in wiring.shapes:
        canvas.add(layer, x0, y0, x1, y1, net)
    via = nm(r["V1.a"])
    for v in wiring.vias:
        canvas.add(tp.VIA1, v.x - via // 2, v.y - via // 2, v.x + via // 2, v.y + via // 2, v.net)

    check_spacing(canvas, r)
    label_pins(canvas, circuit, g.width, r)
    return canvas


def _draw_split(canvas: Canvas, g: Geometry, wiring: Wiring, column: int, extension: int, pad_half: int) -> None:
    """Both halves of a split column, each reaching its devices' endcaps and whatever joins it."""
    spans = {"n": g.device_span(g.rows["n"][0][column]), "p": g.device_span(g.rows["p"][0][column])}
    reach = {row: [low - extension, high + extension] for row, (low, high) in spans.items()}

    def cover(row, low, high):
        if row not in reach:
            raise PlanError(f"column {column} is split, so its poly needs a row, not {row!r}")
        reach[row] = [min(reach[row][0], low), max(reach[row][1], high)]

    for strap in wiring.straps:
        if column in (strap.first, strap.last):
            cover(strap.row, strap.y0, strap.y0 + g.length[column])
    for link in wiring.links:
        for end, row in (link.first, link.last):
            if end == column:
                cover(row, link.y0, link.y0 + nm(g.r["Gat.a"]))
    for pad in wiring.pads:
        if pad.column == column:
            cover(pad.row, pad.y - pad_half, pad.y + pad_half)
    for row in ("n", "p"):
        canvas.add(tp.GATPOLY, g.left[column], reach[row][0], g.right(column), reach[row][1], g.net(column, row))


def check_spacing(canvas: Canvas, rules) -> None:
    """Metal1 and GatPoly of different nets must keep their spacing rules.

    The kit's DRC judges the finished cell; this catches, while drawing, the plans that a change of
    size pushes into a neighbour, so that a size move gets a PlanError and not a broken GDS."""
    for layer, rule in ((tp.METAL1, "M1.b"), (tp.GATPOLY, "Gat.b")):
        space = nm(rules[rule])
        shapes = [shape for shape in canvas.on(layer) if shape.net is not None]
        for index, first in enumerate(shapes):
            for second in shapes[index + 1:]:
                if first.net == second.net:
                    continue
                if not _clear((first.x0, first.y0, first.x1, first.y1), [second], space):
                    raise PlanError(f"{canvas.name}: {rule} between {first.net} {first} and {second.net} {second}")


def landings(rules) -> tuple[tuple[int, int], tuple[int, int], int, int]:
    """Router's Via1 landing on Metal1 (endcaps one way), its Metal2 pad, and the two spacings, in nm.

    The deck has no Mn.c1, so the Metal2 pad takes V1.c1's endcap on every side."""
    cut = nm(rules["V1.a"])
    metal1 = (cut + 2 * nm(rules["V1.c1"]), cut + 2 * nm(rules["V1.c"]))
    metal2 = (cut + 2 * nm(rules["V1.c1"]),) * 2
    return metal1, metal2, nm(rules["M1.b"]), nm(rules["Mn.b"])


def _notch(box, shapes, space) -> bool:
    """True when the landing, merged with the pin's own Metal1, makes a notch under the spacing."""
    pin = kdb.Region()
    for shape in shapes:
        pin.insert(kdb.Box(shape.x0, shape.y0, shape.x1, shape.y1))
    pin.merge()
    landing = kdb.Region(kdb.Box(*box))
    if (landing - pin).is_empty():
        return False
    before = pin.notch_check(space).count()
    return (pin + landing).merged().notch_check(space).count() > before


def _clear(box, shapes, space) -> bool:
    for shape in shapes:
        dx = max(shape.x0 - box[2], box[0] - shape.x1, 0)
        dy = max(shape.y0 - box[3], box[1] - shape.y1, 0)
        if dx * dx + dy * dy < space * space:
            return False
    return True


def access(canvas: Canvas, net: str, rules=None) -> list[tuple[int, int]]:
    """Track crossings where a router can drop a Via1 onto the pin.

    The crossing must lie on the pin's Metal1, and the landing that the router draws around the via
    (either way round) must keep M1.b from every other net's Metal1 and leave no notch under M1.b
    against the pin's own. The router's Metal2 over the via must keep clear of the cell's own Metal2,
    which the LEF declares as an obstruction.
    """
    via_pad, m2_pad, m1_space, m2_space = landings(rules or tp.load().rules)
    shapes = canvas.net_shapes(net)
    others = [s for s in canvas.on(tp.METAL1) if s.net != net]
    metal2 = canvas.on(tp.METAL2)
    found = []
    for x_um, y_um in tp.access_points(canvas.width / 1000):
        x, y = nm(x_um), nm(y_um)
        if not any(s.contains(x, y, x, y) for s in shapes):
            continue
        upper = (x - m2_pad[0] // 2, y - m2_pad[1] // 2, x + m2_pad[0] // 2, y + m2_pad[1] // 2)
        if not _clear(upper, metal2, m2_space):
            continue
        for long, short in (via_pad, via_pad[::-1]):
            box = (x - long // 2, y - short // 2, x + long // 2, y + short // 2)
            if _clear(box, others, m1_space) and not _notch(box, shapes, m1_space):
                found.append((x, y))
                break
    return found


def label_pins(canvas: Canvas, circuit: Circuit, width: int, rules=None) -> None:
    for net in [*circuit.inputs, *circuit.outputs]:
        points = access(canvas, net, rules)
        if len(points) < 2:
            raise PlanError(f"{circuit.name}: pin {net} has {len(points)} access points, needs two")
        for shape in canvas.net_shapes(net):
            canvas.add(tp.METAL1_PIN, shape.x0, shape.y0, shape.x1, shape.y1, net)
        x, y = points[0]
        canvas.labels.append(Label(net, x, y))
    for net, y in (("VSS", 0), ("VDD", nm(tp.SITE_H))):
        for shape in canvas.net_shapes(net):
            if shape.y0 <= y <= shape.y1 and shape.x0 == 0 and shape.x1 == width:
                canvas.add(tp.METAL1_PIN, shape.x0, shape.y0, shape.x1, shape.y1, net)
        canvas.labels.append(Label(net, width // 2, y))
