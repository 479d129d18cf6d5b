"""npl_mux2_1: static MUX2 of three NAND2 gates and a select inverter, X = S ? A1 : A0."""

from naplait.circuit import NMOS, PMOS, Circuit, Device

NAME = "npl_mux2_1"


def circuit() -> Circuit:
    return Circuit(
        name=NAME,
        inputs=["A0", "A1", "S"],
        outputs=["X"],
        function={"X": "((A0&!S)|(A1&S))"},
        devices=[
            # select inverter
            Device("MPi", PMOS, "sb", "S", "VDD", "sel_p"),
            Device("MNi", NMOS, "sb", "S", "VSS", "sel_n"),

            # u = !(A0 & sb)
            Device("MPsb", PMOS, "u", "sb", "VDD", "nand1_p"),
            Device("MPa0", PMOS, "u", "A0", "VDD", "nand1_p"),
            Device("MNa0", NMOS, "u", "A0", "s1", "nand_n"),
            Device("MNsb", NMOS, "s1", "sb", "VSS", "nand_n"),

            # v = !(A1 & S)
            Device("MPa1", PMOS, "v", "A1", "VDD", "nand2_p"),
            Device("MPs", PMOS, "v", "S", "VDD", "nand2_p"),
            Device("MNa1", NMOS, "v", "A1", "s2", "nand_n"),
            Device("MNs", NMOS, "s2", "S", "VSS", "nand_n"),

            # X = !(u & v)
            Device("MPu", PMOS, "X", "u", "VDD", "out_p"),
            Device("MPv", PMOS, "X", "v", "VDD", "out_p"),
            Device("MNu", NMOS, "X", "u", "s3", "out_n"),
            Device("MNv", NMOS, "s3", "v", "VSS", "out_n"),
        ],
    )


def _levels(template) -> dict[str, int]:
    """Heights in nm of the gate contacts and wires, from the rows, the routing tracks and the rules."""
    from naplait import template as tp
    from naplait.geometry import nm
    from naplait.layout import PlanError, landings

    r = template.rules
    cont, space, wire = nm(r["Cnt.a"]), nm(r["M1.b"]), nm(r["M1.a"])
    pad_half = cont // 2 + nm(r["Cnt.d"])
    (landing_long, _), (router_pad, _), _, metal2_space = landings(r)
    track = nm(tp.TRACK_Y)
    level = {}

    # gate contacts on the first track that keeps Cnt.e from the NMOS row
    level["pad"] = -(-(nm(template.n_top) + nm(r["Cnt.e"]) + cont // 2) // track) * track
    if level["pad"] + cont // 2 + nm(r["Cnt.e"]) > nm(template.p_bottom):
        raise PlanError(f"{NAME}: no gate contact track between the rows")

    # pin tracks
    level["pin_high"] = level["pad"] - track
    level["pin_low"] = level["pad"] - 2 * track

    # S jumper, as low as a router's Via1 on the upper pin track allows
    level["jump"] = level["pin_high"] + router_pad // 2 + metal2_space + nm(r["Mn.a"]) // 2

    # drain wire, clear of the landing where S's pin rises into the jumper
    level["high"] = level["jump"] + landing_long // 2 + space + wire // 2

    # sb contact, its poly Gat.b over that of S's contact on the next column
    level["sb"] = level["pad"] + 2 * pad_half + nm(r["Gat.b"])
    return level


def _pad_metal(r, y: int) -> tuple[int, int]:
    """Bottom and top of a gate contact's Metal1 with its endcaps, centred at y."""
    from naplait.geometry import nm
    reach = nm(r["Cnt.a"]) // 2 + nm(r["M1.c1"])
    return y - reach, y + reach


def _under(r, bottom: int) -> int:
    """Top of the highest diffusion contact whose Metal1 keeps M1.b under an edge at bottom."""
    from naplait.geometry import nm
    return bottom - nm(r["M1.b"]) - nm(r["M1.c1"])


def _over(r, top: int) -> int:
    """Bottom of the lowest diffusion contact whose Metal1 keeps M1.b over an edge at top."""
    from naplait.geometry import nm
    return top + nm(r["M1.b"]) + nm(r["M1.c1"])


def plan(sizes=None):
    """The stick plan. It is the same for every sizing, so sizes is not read."""
    from naplait import template as tp
    from naplait.geometry import nm
    from naplait.layout import Pad, Plan, PlanError, Via, Wire, Wiring, landings

    template = tp.load()
    r = template.rules
    level = _levels(template)
    cont, space, wire = nm(r["Cnt.a"]), nm(r["M1.b"]), nm(r["M1.a"])
    (landing_long, landing_short), _, _, _ = landings(r)
    pad_bottom, pad_top = _pad_metal(r, level["pad"])
    sb_bottom, sb_top = _pad_metal(r, level["sb"])
    high_bottom, high_top = level["high"] - wire // 2, level["high"] + wire // 2
    um = lambda value: value / 1000

    def wiring(g):
        pad_half = cont // 2 + nm(r["Cnt.d"])
        poly_space = nm(r["Gat.b"])
        pad, jump, high, pin_high = level["pad"], level["jump"], level["high"], level["pin_high"]
        pin_bottom = level["pin_low"] - landing_long // 2
        w = Wiring()

        def inner(row, index, side=0):
            ys = g.contacts(row, index, side)
            return ys[-1] + cont if row == "n" else ys[0]

        def track_over(row, index):
            return g.track(round(g.gap(row, index) / g.track(1)))

        def island(left, bottom, top, limit, contact):
            """Right edge of S's Metal1 around a gate contact, wide enough for M1.d and a Via1 landing."""
            area = round(r["M1.d"] * 1e6)
            right = max(left + max(landing_long, -(-area // (top - bottom) // 5) * 5), contact + cont // 2)
            if right > limit:
                raise PlanError(f"{NAME}: S's Metal1 from {left} nm needs to reach {right} nm, past {limit} nm")
            return right

        # sb: inverter drains, drain wire, raised gate contact
        clear = level["sb"] + cont // 2 + nm(r["Cnt.e"])
        for column in (0, 1):
            device = g.rows["p"][0][column]
            if g.device_span(device)[0] < clear:
                raise PlanError(f"{device.name}: width {g.sizes[device.group].w} um reaches below {clear / 1000} um, "
                                f"within Cnt.e of sb's gate contact")
        sb = g.gap("n", 0)
        sb_pad = g.gap("p", 2) - wire // 2 - space - cont // 2
        w.wires.append(Wire("sb", [(sb, inner("n", 0)), (sb, inner("p", 0))]))
        w.wires.append(Wire("sb", [(sb, high), (sb_pad, high)]))
        w.pads.append(Pad(1, sb_pad, level["sb"], vertical=True))

        # A0: pin over s1
        a0, a0_pad = track_over("n", 2), g.right(1) + poly_space + pad_half
        w.pads.append(Pad(2, a0_pad, pad, vertical=True))
        w.wires.append(Wire("A0", [(a0, pin_bottom + landing_short // 2), (a0, pad)], landing_short))
        w.shapes.append((tp.METAL1, a0 - landing_short // 2, pad_bottom, a0_pad + cont // 2, pad_top, "A0"))

        # u: the gate contact sits left of X's drain and reaches its column by a poly strip
        u_p, u_n, x_n, x_p = g.gap("p", 2), g.gap("n", 3, 0), g.gap("n", 3, 1), g.gap("p", 4)
        u_pad = g.right(2) + poly_space + pad_half
        if u_pad + cont // 2 + space > x_n - wire // 2:
            raise PlanError(f"{NAME}: u's gate contact at {u_pad} nm comes within M1.b of X's drain")
        w.wires.append(Wire("u", [(u_p, inner("p", 2)), (u_p, high), (u_n, high), (u_n, inner("n", 3, 0))]))
        w.pads.append(Pad(3, u_pad, pad, vertical=True))
        w.wires.append(Wire("u", [(u_n, pad), (u_pad, pad)]))

        # X: NMOS drain down over the pin tracks
        w.wires.append(Wire("X", [(x_n, pin_bottom + wire // 2), (x_n, high), (x_p, high), (x_p, inner("p", 4))]))

        # v: drop right of X's drain, gate contact right of S's pin
        s_pin = x_n + cont // 2 + space + landing_short // 2
        v_p, v_n = g.gap("p", 6), g.gap("n", 7)
        v_pad = s_pin + landing_short // 2 + space + cont // 2
        v_drop = x_p + wire // 2 + space + wire // 2
        w.pads.append(Pad(4, v_pad, pad, vertical=True))
        w.wires.append(Wire("v", [(v_n, inner("n", 7)), (v_n, high), (v_drop, high), (v_drop, pad), (v_pad, pad)]))
        w.wires.append(Wire("v", [(v_p, inner("p", 6)), (v_p, high)]))

        # S: both gate contacts in Metal1 islands, joined by a Metal2 jumper over the columns between.
        # A poly strap over the PMOS row would hold the four PMOS under it to 1.01 um. The pin drops
        # from the jumper over s3, where the NMOS row has no contact.
        s_left = sb + wire // 2 + space + cont // 2
        s_right = max(max(v_pad + pad_half, g.right(4)) + poly_space + pad_half, v_drop + wire // 2 + space + cont // 2)
        a1_pad = max(s_right + pad_half, g.right(5)) + poly_space + pad_half
        left = (sb + wire // 2 + space, v_drop + wire // 2 + space)
        top = (min(sb_bottom, high_bottom) - space, high_bottom - space)
        right = (island(left[0], pad_bottom, top[0], a0 - landing_short // 2 - space, s_left),
                 island(left[1], pad_bottom, top[1], a1_pad - cont // 2 - space, s_right))
        for column, x, index in ((0, s_left, 0), (5, s_right, 1)):
            w.pads.append(Pad(column, x, pad, vertical=True))
            w.shapes.append((tp.METAL1, left[index], pad_bottom, right[index], top[index], "S"))
        w.shapes.append((tp.METAL1, s_pin - landing_short // 2, pin_bottom, s_pin + landing_short // 2,
                         jump + landing_long // 2, "S"))

        # The rule table has no Metal2 endcap rule, though the kit's deck checks one, so the jumper's ends
        # take V1.c1 as the router's pads do.
        vias = [edge + landing_long // 2 for edge in left]
        reach = nm(r["V1.a"]) // 2 + nm(r["V1.c1"]) - nm(r["Mn.a"]) // 2
        w.metal2.append(Wire("S", [(vias[0] - reach, jump), (vias[1] + reach, jump)], nm(r["Mn.a"])))
        w.vias += [Via("S", x, jump) for x in (vias[0], s_pin, vias[1])]

        # A1: gate contact right of S's, pin over s2
        a1 = track_over("n", 6)
        turn = a1_pad + wire // 2 - landing_short // 2
        w.pads.append(Pad(6, a1_pad, pad, vertical=True))
        w.wires.append(Wire("A1", [(a1, pin_bottom + landing_short // 2), (a1, pin_high), (turn, pin_high)],
                            landing_short))
        w.wires.append(Wire("A1", [(a1_pad, pin_high), (a1_pad, pad)]))
        return w

    vdd = (um(_over(r, high_top)), template.p_top)
    return Plan(
        p_row="sb MPi VDD MPsb u MPa0 VDD MPu X MPv VDD MPs v MPa1 VDD",
        n_row="sb MNi VSS MNsb s1 MNa0 u | X MNu s3 MNv VSS MNs s2 MNa1 v",
        wiring=wiring,
        # puts X's NMOS drain and S's pin over routing tracks
        shift=0.115,
        gap_min={3: 0.91},
        # every device against its row's outer edge, so that a narrower one leaves the middle free
        outer=frozenset(device.name for device in circuit().devices),
        contact_limits={
            # VDD contacts over the drain wire and sb's gate contact
            ("p", 1): (um(max(_over(r, high_top), _over(r, sb_top))), template.p_top),
            ("p", 3): vdd, ("p", 5): vdd, ("p", 7): vdd,

            # VSS contacts under the S islands. The one beside NAND2 also stays under a router's landing on
            # A1's upper pin track, which S's island leaves room for only lying flat.
            ("n", 1): (template.n_bottom, um(_under(r, pad_bottom))),
            ("n", 5): (template.n_bottom, um(_under(r, level["pin_high"] - landing_short // 2))),
        },
    )
