"""npl_xor2_1: static XOR2, a NOR2 feeding an AOI21 (X = !(A&B | !(A|B)))."""

from naplait.circuit import NMOS, PMOS, Circuit, Device

NAME = "npl_xor2_1"


def circuit() -> Circuit:
    return Circuit(
        name=NAME,
        inputs=["A", "B"],
        outputs=["X"],
        function={"X": "(A^B)"},
        devices=[
            # NOR2 of the inputs
            Device("MP1", PMOS, "p1", "A", "VDD", "nor_p"),
            Device("MP2", PMOS, "n1", "B", "p1", "nor_p"),
            Device("MN1", NMOS, "n1", "A", "VSS", "nor_n"),
            Device("MN2", NMOS, "n1", "B", "VSS", "nor_n"),

            # AOI21 pull-up, the A and B devices in two fingers each
            Device("MP3a", PMOS, "p2", "A", "VDD", "aoi_p_in"),
            Device("MP3b", PMOS, "p2", "A", "VDD", "aoi_p_in"),
            Device("MP4a", PMOS, "p2", "B", "VDD", "aoi_p_in"),
            Device("MP4b", PMOS, "p2", "B", "VDD", "aoi_p_in"),
            Device("MP5", PMOS, "X", "n1", "p2", "aoi_p_n1"),

            # AOI21 pull-down, two B-over-A stacks and the n1 device
            Device("MN4a", NMOS, "X", "B", "s1", "aoi_n_out"),
            Device("MN3a", NMOS, "s1", "A", "VSS", "aoi_n_in"),
            Device("MN4b", NMOS, "X", "B", "s2", "aoi_n_out"),
            Device("MN3b", NMOS, "s2", "A", "VSS", "aoi_n_in"),
            Device("MN5", NMOS, "X", "n1", "VSS", "aoi_n_n1"),
        ],
    )


def plan():
    from naplait.layout import Pad, Plan, PolyStrap, Via, Wire, Wiring

    def wiring(g):
        r, edges = g.r, g.t.edges
        um = lambda value: round(value * 1000)
        cont, space = um(r["Cnt.a"]), um(r["M1.b"])
        pitch = cont + space
        low = g.ytrack(4)
        strap_low = um(edges.tie_low.y1 + r["Gat.d"])
        strap_high = um(edges.tie_high.y0 - r["Gat.d"] - r["Gat.a"])
        w = Wiring()

        # n1: MP2 drain down to the NMOS row, over to the NOR NMOS drain, pad right of MP2
        n1_p, n1_n = g.gap("p", 6, 0), g.gap("n", 5)
        n1_pad = n1_p + pitch
        w.pads.append(Pad(6, n1_pad, low, vertical=True))
        w.wires.append(Wire("n1", [(n1_p, low), (n1_pad, low)]))
        w.wires.append(Wire("n1", [(n1_p, 2500), (n1_p, 1260), (n1_n, 1260)]))

        # B: the NOR gate and the two AOI fingers, joined along the lower middle track
        b_pad = n1_p - pitch
        w.pads.append(Pad(5, b_pad, low, vertical=True))
        w.pads.append(Pad(2, g.col(2), low, vertical=True))
        w.wires.append(Wire("B", [(g.col(2), low), (b_pad, low)]))
        w.straps.append(PolyStrap(1, 2, strap_high))

        # A: the NOR gate joins the last finger over the PMOS row, the fingers join under the NMOS row
        w.straps.append(PolyStrap(3, 4, strap_high))
        w.straps.append(PolyStrap(0, 3, strap_low))
        w.pads.append(Pad(0, g.col(0), low, vertical=True))
        w.wires.append(Wire("A", [(g.track(1) - 40, low), (g.col(2) - cont // 2 - space - 80, low)]))

        # p2: over the n1 contacts, down through the p1 gap, then under the VDD contacts
        p2_top, p2_low = 3260, 2490
        drop = g.gap("p", 5)
        w.wires.append(Wire("p2", [(g.gap("p", 6, 1), 2400), (g.gap("p", 6, 1), p2_top), (drop, p2_top),
                                   (drop, p2_low), (g.gap("p", 1), p2_low)]))

        # X: strap at the right end, Metal2 jumper to the stacks' drain. Metal1 cannot get there past the
        # n1 wiring and the VSS contacts, and a column order that lets it puts n1 across the whole cell.
        x_right, x_stack = g.gap("p", 7), g.gap("n", 2)
        jump = 620
        w.wires.append(Wire("X", [(x_right, 1000), (x_right, 2500)]))
        w.wires.append(Wire("X", [(x_right, jump - 40), (x_right, jump + 40)], 210))
        w.wires.append(Wire("X", [(x_stack, jump - 40), (x_stack, 1000)], 210))
        w.metal2.append(Wire("X", [(x_stack, jump), (x_right, jump)], 290))
        w.vias += [Via("X", x_stack, jump), Via("X", x_right, jump)]
        return w

    return Plan(
        p_row="VDD MP3b p2 MP4b VDD MP4a p2 MP3a VDD MP1 p1 MP2 n1 | p2 MP5 X",
        n_row="VSS MN3b s2 MN4b X MN4a s1 MN3a VSS MN1 n1 MN2 VSS MN5 X",
        wiring=wiring,
        # puts the X strap on the x = 4.32 track
        shift=0.055,
        contact_limits={
            ("p", 2): (2.80, 9.0), ("p", 4): (2.80, 9.0), ("p", 6): (0.0, 2.66),
            ("n", 0): (0.0, 1.345), ("n", 2): (0.0, 1.345), ("n", 4): (0.0, 1.345), ("n", 5): (1.0, 1.32),
            ("n", 6): (0.0, 0.95),
        },
    )
