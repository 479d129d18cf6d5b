"""npl_dff_c2mos_1: master-slave D flip-flop of two clocked-CMOS latches, rising edge, no reset.

An inverter at D and a static inverter on Q keep both storage nodes (m and s) inside the cell, so that no
routed neighbour couples into a floating pin."""

from naplait.circuit import NMOS, PMOS, Circuit, Device
from naplait.geometry import up

NAME = "npl_dff_c2mos_1"


def circuit() -> Circuit:
    return Circuit(
        name=NAME,
        inputs=["D", "CLK"],
        outputs=["Q"],
        function={"Q": "IQ"},
        clocked_on="CLK",
        next_state="D",
        dynamic=True,
        devices=[
            # local clock inverter, cb = !CLK
            Device("MPc", PMOS, "cb", "CLK", "VDD", "clk_p"),
            Device("MNc", NMOS, "cb", "CLK", "VSS", "clk_n"),

            # D drives gates only
            Device("MPd", PMOS, "dn", "D", "VDD", "d_p"),
            Device("MNd", NMOS, "dn", "D", "VSS", "d_n"),

            # master: drives m while CLK is low, clocked devices next to the output
            Device("MPm1", PMOS, "pm", "dn", "VDD", "m_p"),
            Device("MPm2", PMOS, "m", "CLK", "pm", "mc_p"),
            Device("MNm2", NMOS, "m", "cb", "nm", "mc_n"),
            Device("MNm1", NMOS, "nm", "dn", "VSS", "m_n"),

            # slave: drives s while CLK is high
            Device("MPs1", PMOS, "ps", "m", "VDD", "s_p"),
            Device("MPs2", PMOS, "s", "cb", "ps", "sc_p"),
            Device("MNs2", NMOS, "s", "CLK", "ns", "sc_n"),
            Device("MNs1", NMOS, "ns", "m", "VSS", "s_n"),

            # Q from a static inverter
            Device("MPq", PMOS, "Q", "s", "VDD", "q_p"),
            Device("MNq", NMOS, "Q", "s", "VSS", "q_n"),
        ],
    )


def _levels(template) -> dict[str, int]:
    """Heights in nm that the plan and its wiring share, all from the rows, the edges and the rules."""
    from naplait import template as tp
    from naplait.geometry import nm
    from naplait.layout import landings

    r, edges = template.rules, template.edges
    cont, endcap, space, wire = nm(r["Cnt.a"]), nm(r["M1.c1"]), nm(r["M1.b"]), nm(r["M1.a"])
    pad_reach = cont // 2 + endcap
    level = {}

    # gate contacts, Cnt.e from either row
    level["pad_low"] = nm(template.n_top) + nm(r["Cnt.e"]) + cont // 2
    level["pad_high"] = nm(template.p_bottom) - nm(r["Cnt.e"]) - cont // 2

    # jogs of the split columns
    level["jog_n"] = nm(template.n_top) + nm(r["Gat.d"])
    level["jog_p"] = nm(template.p_bottom) - nm(r["Gat.d"]) - nm(r["Gat.a"])

    # wires and pin track around the low contacts
    level["over"] = level["pad_low"] + pad_reach + space + wire // 2
    level["under"] = level["pad_low"] - pad_reach - space - wire // 2
    level["pin"] = level["under"] // nm(tp.TRACK_Y) * nm(tp.TRACK_Y)

    # m's Metal2 jumper
    level["jump"] = level["over"] + wire // 2 + space + landings(r)[0][1] // 2

    # VDD and VSS contacts
    level["p_contact"] = nm(template.p_top) - nm(r["Cnt.c"]) - cont
    level["n_contact"] = nm(template.n_bottom) + nm(r["Cnt.c"]) + cont

    # CLK straps outside the rows
    level["strap_low"] = nm(edges.tie_low.y1 + r["Gat.d"])
    level["strap_high"] = nm(edges.tie_high.y0 - r["Gat.d"] - r["Gat.a"])
    return level


class _Spots:
    """Horizontal positions of the gate contacts and pins in nm, and how far each gap falls short of them."""

    def __init__(self, g):
        from naplait import template as tp
        from naplait.geometry import nm
        from naplait.layout import landings

        self.g, r = g, g.r
        cont, space, wire = nm(r["Cnt.a"]), nm(r["M1.b"]), nm(r["M1.a"])
        self.track = nm(tp.TRACK_X)
        self.pad_half, self.poly_space = cont // 2 + nm(r["Cnt.d"]), nm(r["Gat.b"])
        self.landing_long, self.landing_short = landings(r)[0]
        self.half = cont // 2                   # a gate contact's Metal1, either side of its centre
        self.clear = wire // 2 + space          # from a wire's centre to the nearest edge of another net
        pad_pitch = 2 * self.pad_half + self.poly_space

        # D and dn gate contacts
        self.d = g.gap("p", 0) + self.clear + self.half
        self.dn = self.d + pad_pitch

        # D's pin tracks
        self.d_pin_low = g.gap("p", 0) + self.clear + self.landing_short // 2
        self.d_pin = up(self.d_pin_low, self.track)

        # master's NMOS half (cb)
        self.master = g.left[3] - self.poly_space - self.pad_half

        # CLK's contact on a track, its landing flat under cb's over wire
        self.clk = up(g.gap("p", 3, 1) + self.clear + self.landing_long // 2, self.track)

        # slave's PMOS half (cb)
        self.slave = max(self.clk + pad_pitch, self.clk + self.landing_long // 2 + space + self.half,
                         g.right(3) + self.poly_space + self.pad_half)

        # m gate contact
        self.m = max(g.right(4) + self.poly_space + self.pad_half,
                     g.gap("p", 4, 1) + self.clear + self.landing_long // 2)

        # s gate contact
        self.s = max(max(self.m + self.pad_half, g.right(5)) + self.poly_space + self.pad_half,
                     self.m + 2 * self.half + space)

    def shortfall(self) -> dict[int, int]:
        """How far, in nm, each gap falls short of what the contacts around it need."""
        g, pad_room = self.g, self.pad_half + self.poly_space
        return {
            1: self.d + pad_room - g.left[1],
            2: max(self.dn + pad_room - g.left[2],
                   self.d_pin + self.track + self.clear + self.landing_short // 2 - g.gap("p", 3, 0)),
            3: g.gap("p", 3, 0) + self.clear + self.half - self.master,
            4: max(self.slave + pad_room - g.left[4], self.slave + self.half + self.clear - g.gap("p", 4, 1)),
            6: self.s + self.half + self.clear - g.gap("p", 7),
        }


def _space(plan, sizes, template):
    """Widens the gaps and shifts the columns until every contact and pin has its room, left to right.

    Columns lie where gate lengths and gaps put them, whatever the widths, so one pass serves every
    width move."""
    from naplait.layout import Geometry

    def spots():
        return _Spots(Geometry(circuit(), sizes, plan, template))

    def widen(gap, by):
        if by > 0:
            g = spots().g
            plan.gap_min[gap] = (g.left[gap] - g.right(gap - 1) + by) / 1000

    widen(1, spots().shortfall()[1])

    # gap 2 takes D's pin tracks as if on the grid, and the shift below puts them there
    at = spots()
    widen(2, max(at.dn + at.pad_half + at.poly_space - at.g.left[2],
                 at.d_pin_low + at.track + at.clear + at.landing_short // 2 - at.g.gap("p", 3, 0)))

    # shift right just far enough for D's pin to meet two tracks
    at = spots()
    room = at.g.gap("p", 3, 0) - at.clear - at.landing_short // 2 - at.track - at.d_pin_low
    plan.shift = max(0, at.d_pin - at.d_pin_low - room) / 1000

    for gap in (3, 4, 6):
        widen(gap, spots().shortfall()[gap])

    # Q's drains on a routing track
    g = spots().g
    widen(6, up(g.gap("p", 7), g.track(1)) - g.gap("p", 7))
    return plan


def plan(sizes=None):
    """The stick plan for sizes (the committed sizing by default); only the gate lengths move its columns."""
    from naplait import template as tp
    from naplait.geometry import nm
    from naplait.layout import Pad, Plan, PlanError, PolyStrap, Via, Wire, Wiring

    if sizes is None:
        from naplait import cells
        sizes = cells.sizing(NAME)
    template = tp.load()
    r = template.rules
    level = _levels(template)
    cont, endcap, gate = nm(r["Cnt.a"]), nm(r["M1.c1"]), nm(r["Gat.a"])
    metal2 = nm(r["Mn.a"])

    def wiring(g):
        at = _Spots(g)
        short = {gap: by for gap, by in at.shortfall().items() if by > 0}
        if short:
            raise PlanError(f"{NAME}: gaps {sorted(short)} fall short of their contacts by {short} nm")
        if g.gap("p", 7) % at.track:
            raise PlanError(f"{NAME}: Q's drains at {g.gap('p', 7)} nm are off the routing tracks")
        pad_low, pad_high, over, pin = level["pad_low"], level["pad_high"], level["over"], level["pin"]
        reach = (at.landing_long - at.landing_short) // 2
        w = Wiring()

        def middle(row, index, side=0):
            ys = g.contacts(row, index, side)
            return (ys[0] + ys[-1] + cont) // 10 * 5

        def drains(net, index, side=0):
            x = g.gap("p", index, side)
            w.wires.append(Wire(net, [(x, middle("n", index, side)), (x, middle("p", index, side))]))
            return x

        def half_contact(column, row, x, y, jog):
            """Gate contact beside one half of a split column, on a poly jog whose bottom edge is at jog.

            The contact cannot sit on the column itself: at full width the other half's endcap comes
            within Gat.b of its poly, so the jog carries the half out to the side first."""
            net = g.net(column, row)
            low, high = g.device_span(g.rows[row][0][column])
            column_piece = (high, jog + gate) if row == "n" else (jog, low)
            w.shapes += [
                (tp.GATPOLY, g.left[column], column_piece[0], g.right(column), column_piece[1], net),
                (tp.GATPOLY, min(x - at.pad_half, g.left[column]), jog, max(x + at.pad_half, g.right(column)),
                 jog + gate, net),
                (tp.GATPOLY, x - at.pad_half, y - at.pad_half, x + at.pad_half, y + at.pad_half, net),
                (tp.CONT, x - cont // 2, y - cont // 2, x + cont // 2, y + cont // 2, net),
                (tp.METAL1, x - cont // 2, y - cont // 2 - endcap, x + cont // 2, y + cont // 2 + endcap, net),
            ]

        # dn: drains at the left end, over D's contact to the master's data column
        x_dn = drains("dn", 0)
        w.pads.append(Pad(1, at.dn, pad_high, vertical=True))
        w.wires.append(Wire("dn", [(x_dn, over), (at.dn, over), (at.dn, pad_high)]))

        # D: pin along the track under the gate contacts, as wide as a router's landing so that none makes
        # a notch against the riser from the contact
        w.pads.append(Pad(0, at.d, pad_low, vertical=True))
        w.wires.append(Wire("D", [(at.d, pad_low), (at.d, pin)]))
        riser_edge = at.d - nm(r["M1.a"]) // 2
        w.wires.append(Wire("D", [(riser_edge + at.landing_short // 2, pin), (at.d_pin + at.track, pin)],
                            at.landing_short))

        # CLK
        # The clock column joins the master's PMOS half over the PMOS row and the slave's NMOS half under
        # the NMOS row, so the pin's contact is the only one CLK needs.
        w.straps.append(PolyStrap(2, 3, level["strap_high"], row="p"))
        w.straps.append(PolyStrap(3, 4, level["strap_low"], row="n"))
        w.pads.append(Pad(3, at.clk, pad_low, vertical=True))
        w.wires.append(Wire("CLK", [(at.clk, pin), (at.clk, pad_low)]))

        # cb: drains right of the first break, the master's half on a jog under m's drains, the slave's
        # half over CLK's contact
        x_cb = drains("cb", 3, 1)
        half_contact(2, "n", at.master, pad_low, level["jog_n"])
        w.wires.append(Wire("cb", [(at.master, pad_low), (x_cb, pad_low)]))
        half_contact(4, "p", at.slave, pad_high, level["jog_p"])
        w.wires.append(Wire("cb", [(x_cb, over), (at.slave, over), (at.slave, pad_high)]))

        # m
        # Metal1 cannot pass cb's and s's drains: over a narrow clock inverter the cb and VDD contacts share
        # one height, so no track runs above the one and under the other. m crosses in Metal2.
        x_m = drains("m", 3, 0)
        jump = level["jump"]
        for x in (x_m, at.m):
            w.vias.append(Via("m", x, jump))
            w.wires.append(Wire("m", [(x - reach, jump), (x + reach, jump)], at.landing_short))
        w.shapes.append((tp.METAL2, x_m - at.landing_long // 2, jump - metal2 // 2, at.m + at.landing_long // 2,
                         jump + metal2 // 2, "m"))
        w.pads.append(Pad(5, at.m, pad_high, vertical=True))
        w.wires.append(Wire("m", [(at.m, jump), (at.m, pad_high)]))

        # s: under m's contact to the output inverter
        x_s = drains("s", 4, 1)
        w.pads.append(Pad(6, at.s, pad_low, vertical=True))
        w.wires.append(Wire("s", [(x_s, level["under"]), (at.s, level["under"]), (at.s, pad_low)]))

        # Q
        drains("Q", 7)
        return w

    um = lambda value: value / 1000
    high_contacts = (um(level["p_contact"]), template.p_top)
    low_contacts = (template.n_bottom, um(level["n_contact"]))
    stack_gap = round(r["Act.c"] + r["Gat.d"], 4)
    plan = Plan(
        p_row="dn MPd VDD MPm1 pm MPm2 m | cb MPc VDD | s MPs2 ps MPs1 VDD MPq Q",
        n_row="dn MNd VSS MNm1 nm MNm2 m | cb MNc VSS | s MNs2 ns MNs1 VSS MNq Q",
        wiring=wiring,
        split=frozenset({2, 4}),
        # every device against its row's outer edge, so that a narrower one leaves its contacts in place
        outer=frozenset(device.name for device in circuit().devices),
        # VDD and VSS contacts outside the wires that cross their gaps; the drains take the whole row
        contact_limits={**{key: high_contacts for key in (("p", 1), ("p", 4, 0), ("p", 6))},
                        **{key: low_contacts for key in (("n", 1), ("n", 4, 0), ("n", 6))}},
        # the stacks' devices may differ in width across their private nodes
        gap_min={2: stack_gap, 5: stack_gap},
    )
    return _space(plan, sizes, template)
