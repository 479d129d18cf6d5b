"""npl_xor2_1: static XOR2, a NOR2 feeding an AOI21 (X = !(A&B | !(A|B)))."""

from naplait.circuit import NMOS, PMOS, Circuit, Device, finger_count, suffixes
from naplait.geometry import up

NAME = "npl_xor2_1"

# the AOI21's A and B devices, in one finger or two
FINGER_SETS = [("aoi_p_in", "aoi_n_out", "aoi_n_in")]


def _fingers(sizes) -> int:
    if sizes is None:
        from naplait import cells
        sizes = cells.sizing(NAME)
    return finger_count(FINGER_SETS[0], sizes)


def circuit(sizes=None) -> Circuit:
    """The devices for sizes (the committed sizing by default); a group that sizes leaves out has one finger."""
    fingers = _fingers(sizes)
    names = suffixes(fingers)
    devices = [
        # NOR2 of the inputs
        Device("MP1", PMOS, "p1", "A", "VDD", "nor_p"),
        Device("MP2", PMOS, "n1", "B", "p1", "nor_p"),
        Device("MN1", NMOS, "n1", "A", "VSS", "nor_n"),
        Device("MN2", NMOS, "n1", "B", "VSS", "nor_n"),
    ]

    # AOI21 pull-up
    devices += [Device(f"MP3{name}", PMOS, "p2", "A", "VDD", "aoi_p_in") for name in names]
    devices += [Device(f"MP4{name}", PMOS, "p2", "B", "VDD", "aoi_p_in") for name in names]
    devices.append(Device("MP5", PMOS, "X", "n1", "p2", "aoi_p_n1"))

    # AOI21 pull-down, a B-over-A stack per finger and the n1 device
    for number, name in enumerate(names, 1):
        devices += [Device(f"MN4{name}", NMOS, "X", "B", f"s{number}", "aoi_n_out"),
                    Device(f"MN3{name}", NMOS, f"s{number}", "A", "VSS", "aoi_n_in")]
    devices.append(Device("MN5", NMOS, "X", "n1", "VSS", "aoi_n_n1"))

    return Circuit(name=NAME, inputs=["A", "B"], outputs=["X"], function={"X": "(A^B)"}, devices=devices,
                   fingers=dict.fromkeys(FINGER_SETS[0], fingers))


def _levels(template) -> dict[str, int]:
    """Heights in nm that both plans share, from the rows, the rails and the rules."""
    from naplait import template as tp
    from naplait.geometry import nm
    from naplait.layout import PlanError, landings

    r, edges = template.rules, template.edges
    cont, endcap, space, wire = nm(r["Cnt.a"]), nm(r["M1.c1"]), nm(r["M1.b"]), nm(r["M1.a"])
    landing_long, landing_short = landings(r)[0]
    level = {}

    # gate contacts on the first routing track that keeps Cnt.e from the NMOS row
    level["pad"] = up(nm(template.n_top) + nm(r["Cnt.e"]) + cont // 2, nm(tp.TRACK_Y))
    if level["pad"] + cont // 2 + nm(r["Cnt.e"]) > nm(template.p_bottom):
        raise PlanError(f"{NAME}: no gate contact track between the rows")

    # Contacts and wires either side of the pad track keep M1.b from a router's landing on it and from the
    # gate contacts' endcaps. The flat ones need only clear gate contacts with their endcaps along the track.
    reach, flat = max(landing_short, cont + 2 * endcap) // 2, max(landing_short, cont) // 2
    level["n_contact"], level["n_contact_flat"] = (level["pad"] - side - space - endcap for side in (reach, flat))
    level["under"], level["under_flat"] = (level["pad"] - side - space - wire // 2 for side in (reach, flat))
    level["over"] = level["pad"] + reach + space + wire // 2

    # a wire along the line of the PMOS row's top contacts
    level["top"] = nm(template.p_top) - nm(r["Cnt.c"]) - cont // 2

    # Via1 for the X jumper, as low as the VSS rail lets its landing go
    level["jump"] = nm(edges.rail_low.y1) + space + landing_long // 2

    level["strap_low"] = nm(edges.tie_low.y1 + r["Gat.d"])
    level["strap_high"] = nm(edges.tie_high.y0 - r["Gat.d"] - r["Gat.a"])
    return level


def _below(r, y: int) -> int:
    """Top of the highest contact that keeps M1.b under a wire centred at y."""
    from naplait.geometry import nm
    return y - nm(r["M1.a"]) // 2 - nm(r["M1.b"]) - nm(r["M1.c1"])


def _above(r, y: int) -> int:
    """Bottom of the lowest contact that keeps M1.b over a wire centred at y."""
    from naplait.geometry import nm
    return y + nm(r["M1.a"]) // 2 + nm(r["M1.b"]) + nm(r["M1.c1"])


class _Tools:
    """Shapes and positions that both wiring functions build from the engine's geometry."""

    def __init__(self, g, level):
        from naplait.geometry import nm
        from naplait.layout import landings

        self.g, self.level, r = g, level, g.r
        self.cont, self.space, self.wire = nm(r["Cnt.a"]), nm(r["M1.b"]), nm(r["M1.a"])
        self.endcap = nm(r["M1.c1"])
        self.pad_half = self.cont // 2 + nm(r["Cnt.d"])
        self.poly_space = nm(r["Gat.b"])
        (self.landing_long, self.landing_short), (self.metal2, _), _, _ = landings(r)

    def middle(self, row, index, side=0) -> int:
        """Centre of a gap's contacts, on the grid."""
        ys = self.g.contacts(row, index, side)
        return (ys[0] + ys[-1] + self.cont) // 10 * 5

    def landing_end(self, x) -> int:
        """Where a pin wire starts so that its end lines up with a router's landing on the track at x."""
        return x - self.landing_long // 2 + self.wire // 2

    def pad_window(self, column) -> tuple[int, int]:
        """Where a gate contact on the column keeps its poly Gat.b from the neighbouring columns."""
        g, clear = self.g, self.poly_space + self.pad_half
        low = g.right(column - 1) + clear if column else -10**9
        high = g.left[column + 1] - clear if column + 1 < g.columns else 10**9
        return low, high

    def strap_under(self, w, first, last, y0):
        """A's poly strap under the NMOS row, from column first to last, clear of the columns between."""
        from naplait.geometry import nm
        from naplait.layout import PlanError, PolyStrap

        g, r = self.g, self.g.r
        for column in range(first + 1, last):
            device = g.rows["n"][0][column]
            if g.device_span(device)[0] - nm(r["Gat.c"]) < y0 + nm(r["Gat.a"]) + self.poly_space:
                raise PlanError(f"{NAME}: {device.name} at {g.sizes[device.group].w} um reaches down to A's poly "
                                "strap under the NMOS row")
        w.straps.append(PolyStrap(first, last, y0))

    def x_jumper(self, w, x_from, x_to, to_contact):
        """X from the NMOS contact at x_from to the strap at x_to, along Metal2 under the NMOS row."""
        from naplait.layout import Via, Wire

        jump, reach = self.level["jump"], (self.landing_long - self.landing_short) // 2
        w.wires.append(Wire("X", [(x_from, jump - reach), (x_from, to_contact)], self.landing_short))
        w.wires.append(Wire("X", [(x_to, jump - reach), (x_to, jump + reach)], self.landing_short))
        w.metal2.append(Wire("X", [(x_from, jump), (x_to, jump)], self.metal2))
        w.vias += [Via("X", x_from, jump), Via("X", x_to, jump)]


def _on_track(plan, sizes, template, row, index):
    """Shifts the devices right, where need be, until the X strap at the given end gap covers a routing track."""
    from naplait import template as tp
    from naplait.geometry import nm
    from naplait.layout import Geometry

    x = Geometry(circuit(sizes), sizes, plan, template).gap(row, index)
    half = nm(template.rules["M1.a"]) // 2
    plan.shift = max(0, up(x - half, nm(tp.TRACK_X)) - x) / 1000
    return plan


def _two_fingers(sizes, template):
    from naplait.layout import Pad, Plan, PlanError, PolyStrap, Wire, Wiring

    r = template.rules
    level = _levels(template)
    um = lambda value: value / 1000
    n_range = (template.n_bottom, um(level["n_contact"]))

    def wiring(g):
        t = _Tools(g, level)
        pitch, pad = t.cont + t.space, level["pad"]
        w = Wiring()

        # n1: MP2's drain down to the NOR2 NMOS drain under the pad track, gate contact right of the break
        n1_p, n1_n = g.gap("p", 6, 0), g.gap("n", 5)
        n1_pad = n1_p + pitch
        w.pads.append(Pad(6, n1_pad, pad, vertical=True))
        w.wires.append(Wire("n1", [(n1_p, pad), (n1_pad, pad)]))
        w.wires.append(Wire("n1", [(n1_p, t.middle("p", 6, 0)), (n1_p, level["under"]), (n1_n, level["under"]),
                                   (n1_n, t.middle("n", 5))]))

        # B: the NOR gate and the two AOI fingers, joined along the pad track
        b_pad = n1_p - pitch
        w.pads.append(Pad(5, b_pad, pad, vertical=True))
        w.pads.append(Pad(2, g.col(2), pad, vertical=True))
        w.wires.append(Wire("B", [(g.col(2), pad), (b_pad, pad)]))
        w.straps.append(PolyStrap(1, 2, level["strap_high"]))

        # A: the NOR gate joins the last finger over the PMOS row, the fingers join under the NMOS row.
        # The pin runs from the first routing track to M1.b short of B's contact.
        w.straps.append(PolyStrap(3, 4, level["strap_high"]))
        t.strap_under(w, 0, 3, level["strap_low"])
        w.pads.append(Pad(0, g.col(0), pad, vertical=True))
        first = g.track(1)
        if first > g.col(0):
            raise PlanError(f"{NAME}: A's gate contact lies left of the first routing track")
        w.wires.append(Wire("A", [(t.landing_end(first), pad), (g.col(2) - t.cont // 2 - t.space - t.wire // 2, pad)]))

        # p2: over the n1 contacts, down through the p1 gap, then under the VDD contacts
        drop = g.gap("p", 5)
        w.wires.append(Wire("p2", [(g.gap("p", 6, 1), t.middle("p", 6, 1)), (g.gap("p", 6, 1), level["top"]),
                                   (drop, level["top"]), (drop, level["over"]), (g.gap("p", 1), level["over"])]))

        # X: strap at the right end, Metal2 jumper to the stacks' drain. Metal1 cannot get there past the
        # n1 wiring and the VSS contacts, and a column order that lets it puts n1 across the whole cell.
        x_right, x_stack = g.gap("p", 7), g.gap("n", 2)
        w.wires.append(Wire("X", [(x_right, level["jump"]), (x_right, t.middle("p", 7))]))
        t.x_jumper(w, x_stack, x_right, t.middle("n", 2))
        return w

    plan = Plan(
        p_row="VDD MP3b p2 MP4b VDD MP4a p2 MP3a VDD MP1 p1 MP2 n1 | p2 MP5 X",
        n_row="VSS MN3b s2 MN4b X MN4a s1 MN3a VSS MN1 n1 MN2 VSS MN5 X",
        wiring=wiring,
        # NOR2's VSS contact beside MN5, away from n1's drop
        beside={("n", 6): "right"},
        contact_limits={
            # VDD contacts over the p2 wire, contacts of the break under it
            ("p", 2): (um(_above(r, level["over"])), template.p_top),
            ("p", 4): (um(_above(r, level["over"])), template.p_top),
            ("p", 6): (template.p_bottom, um(_below(r, level["top"]))),
            **{("n", index): n_range for index in (0, 2, 4, 5, 6)},
        },
    )
    return _on_track(plan, sizes, template, "p", 7)


def _one_finger(sizes, template):
    from naplait.geometry import nm
    from naplait.layout import Pad, Plan, PlanError, PolyStrap, Wire, Wiring

    r = template.rules
    level = _levels(template)
    um = lambda value: value / 1000
    n_range = (template.n_bottom, um(level["n_contact_flat"]))
    # p2 runs over n1's wire, under the VDD contact between the AOI21's inputs
    p2_level = level["over"] + nm(r["M1.a"]) + nm(r["M1.b"])

    def wiring(g):
        t = _Tools(g, level)
        pad, track = level["pad"], g.track(1)
        pad_long = t.cont // 2 + t.endcap
        w = Wiring()

        # A: the NOR2 and AOI21 columns joined by poly under the AOI21's B stack; the pin covers the routing
        # tracks either side of the NOR2 column
        t.strap_under(w, 0, 2, level["strap_low"])
        first = g.col(0) // track * track
        second = first + track
        if first < track:
            raise PlanError(f"{NAME}: A's gate contact lies left of the first routing track")
        a_pad = min(g.col(0), t.pad_window(0)[1])
        w.pads.append(Pad(0, a_pad, pad))
        w.wires.append(Wire("A", [(t.landing_end(first), pad), (second, pad)]))

        # B: both columns on the pad track, the NOR2's contact a landing and M1.b right of A's second track,
        # the AOI21's as far left as its column's poly window lets it go
        b_first = max(second + t.landing_long // 2 + t.space + pad_long, t.pad_window(1)[0])
        b_last = t.pad_window(3)[0]
        for column, x in ((1, b_first), (3, b_last)):
            low, high = t.pad_window(column)
            if not low <= x <= high:
                raise PlanError(f"{NAME}: B's gate contact on column {column} at {x} nm is outside {low}..{high}")
            w.pads.append(Pad(column, x, pad))
        w.wires.append(Wire("B", [(b_first, pad), (b_last, pad)]))

        # n1: MP2's drain along the wire over the pad track, down right of B's contact to the gate contact,
        # on under the pad track to the NOR2 NMOS drain
        n1_p, n1_n, x_right = g.gap("p", 2, 0), g.gap("n", 3), g.gap("p", 5)
        b_poly = max(b_last + t.pad_half, g.right(3))
        cross = max(b_last + pad_long + t.space + t.wire // 2, b_poly + t.poly_space + t.pad_half, t.pad_window(4)[0])
        if x_right - cross < t.wire + t.space:
            raise PlanError(f"{NAME}: n1 has no room between B's contact and the X strap")
        w.pads.append(Pad(4, cross, pad, vertical=True))
        under = level["under_flat"]
        w.wires.append(Wire("n1", [(n1_p, t.middle("p", 2, 0)), (n1_p, level["over"]), (cross, level["over"]),
                                   (cross, under), (n1_n, under), (n1_n, t.middle("n", 3))]))

        # p2: the two drains joined over n1's wire
        p2_first, p2_last = g.gap("p", 2, 1), g.gap("p", 4)
        w.wires.append(Wire("p2", [(p2_first, t.middle("p", 2, 1)), (p2_first, p2_level), (p2_last, p2_level),
                                   (p2_last, t.middle("p", 4))]))

        # X: strap at the right end, Metal2 jumper to the stack's drain past n1 and the VSS contacts
        w.wires.append(Wire("X", [(x_right, level["jump"]), (x_right, t.middle("p", 5))]))
        t.x_jumper(w, g.gap("n", 2, 0), x_right, t.middle("n", 2, 0))
        return w

    over_n1 = um(_above(r, level["over"]))
    plan = Plan(
        p_row="VDD MP1 p1 MP2 n1 | p2 MP3 VDD MP4 p2 MP5 X",
        n_row="VSS MN3 s1 MN4 X | VSS MN1 n1 MN2 VSS MN5 X",
        wiring=wiring,
        contact_limits={
            ("p", 2, 1): (over_n1, template.p_top),
            ("p", 3): (um(_above(r, p2_level)), template.p_top),
            ("p", 4): (over_n1, template.p_top),
            ("n", 0): n_range, ("n", 2, 0): n_range, ("n", 2, 1): n_range, ("n", 3): n_range,
            ("n", 4): (template.n_bottom, um(_below(r, level["under_flat"]))),
        },
        # MN3 and MN4 may differ in width across the stack's private node
        gap_min={1: round(r["Act.c"] + r["Gat.d"], 4)},
    )
    return _on_track(plan, sizes, template, "p", 5)


def plan(sizes=None):
    """The stick plan for sizes (the committed sizing by default), which follows the AOI21's finger count."""
    from naplait import template as tp
    from naplait.layout import PlanError

    if sizes is None:
        from naplait import cells
        sizes = cells.sizing(NAME)
    fingers = _fingers(sizes)
    if fingers == 2:
        return _two_fingers(sizes, tp.load())
    if fingers == 1:
        return _one_finger(sizes, tp.load())
    raise PlanError(f"{NAME}: the plan holds the AOI21's inputs in one or two fingers, "
                    f"not the {fingers} of group {FINGER_SETS[0][0]}")
