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


def plan():
    from naplait.layout import Pad, Plan, PolyStrap, Wire, Wiring

    def wiring(g):
        low, high = g.ytrack(4), g.ytrack(5)
        r = g.r
        w = Wiring()

        # S: both gates on one poly strap over the PMOS row; pin on the inverter's gate, reaching
        # down to the N row's top track
        strap_y = round((g.t.edges.tie_high.y0 - r["Gat.d"] - r["Gat.a"]) * 1000)
        w.straps.append(PolyStrap(0, 5, strap_y))
        s_pad = g.gap("n", 0) + 340
        s_pin = g.track(2)
        w.pads.append(Pad(0, s_pad, low, vertical=True))
        w.wires.append(Wire("S", [(s_pad + 50, low), (s_pin + 25, low)], 260))
        w.wires.append(Wire("S", [(s_pin, 1260 - 0), (s_pin, low)], 210))

        # sb: inverter drains up to a raised gate contact, clear of the S contact's poly
        sb = g.gap("n", 0)
        sb_pad = g.gap("p", 2) - 340
        sb_y = high + 60
        w.wires.append(Wire("sb", [(sb, 1300), (sb, 2500)]))
        w.wires.append(Wire("sb", [(sb, sb_y), (sb_pad, sb_y)]))
        w.pads.append(Pad(1, sb_pad, sb_y, vertical=True))

        # A0: pad beside its gate, bar down over the private node s1
        a0 = g.track(3)
        w.pads.append(Pad(2, g.col(2) - 110, low, vertical=True))
        w.wires.append(Wire("A0", [(a0, 1260 - 40), (a0, low)], 210))
        w.wires.append(Wire("A0", [(a0 + 50, low), (g.col(2) - 110 - 50, low)], 260))

        # u: drains joined along the upper track; the gate contact sits left of X's strap and reaches
        # its column by a poly strip under that strap
        u_n, u_p = g.gap("n", 3, 0), g.gap("p", 2)
        w.wires.append(Wire("u", [(u_p, 2500), (u_p, high), (u_n, high), (u_n, 1300)]))
        u_contact = u_n + 145
        w.pads.append(Pad(3, u_contact, low, vertical=True))
        w.wires.append(Wire("u", [(u_n, low), (u_contact, low)]))

        # X: output NAND2 drains joined along the upper track
        x_n, x_p = g.gap("n", 3, 1), g.gap("p", 4)
        w.wires.append(Wire("X", [(x_n, 1300), (x_n, high), (x_p, high), (x_p, 2500)]))

        # v: drains joined along the upper track, down to the gate contact
        v_p, v_n = g.gap("p", 6), g.gap("n", 7)
        v_pad = x_p + 340
        w.pads.append(Pad(4, v_pad, low, vertical=True))
        w.wires.append(Wire("v", [(v_n, 1300), (v_n, high), (v_pad, high), (v_pad, low)]))
        w.wires.append(Wire("v", [(v_p, 2500), (v_p, high)]))

        # A1: pad on its gate, bar back along the lower track and down over the private node s2
        a1 = g.track(8)
        a1_pad = g.right(5) + 330
        w.pads.append(Pad(6, a1_pad, low, vertical=True))
        w.wires.append(Wire("A1", [(a1, 1260 - 40), (a1, low)], 210))
        w.wires.append(Wire("A1", [(a1 + 50, low), (a1_pad - 50, low)], 260))
        return w

    return Plan(
        p_row="sb MPi VDD MPsb u MPa0 VDD MPu X MPv VDD MPs v MPa1 VDD",
        n_row="sb MNi VSS MNsb s1 MNa0 u | X MNu s3 MNv VSS MNs s2 MNa1 v",
        wiring=wiring,
        shift=0.115,
        gap_min={3: 0.91},
        device_offsets={"MPi": 0.32, "MPsb": 0.32, "MPa0": 0.32},
        contact_limits={
            ("p", 1): (2.47, 9.0), ("p", 3): (2.41, 9.0), ("p", 5): (2.41, 9.0), ("p", 7): (2.41, 9.0),
            ("n", 1): (0.0, 0.925), ("n", 5): (0.0, 1.32),
        },
    )
