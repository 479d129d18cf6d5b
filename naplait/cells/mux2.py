"""npl_mux2_1: static MUX2, select inverter, AOI22 and output inverter."""

from naplait.circuit import NMOS, PMOS, Circuit, Device

NAME = "npl_mux2_1"


def circuit() -> Circuit:
    return Circuit(
        name=NAME,
        inputs=["A0", "A1", "S"],
        outputs=["X"],
        function={"X": "((A0&!S)|(A1&S))"},
        internal=["sb", "xb", "m", "n0", "n1"],
        devices=[
            # select inverter
            Device("MP1", PMOS, "sb", "S", "VDD", "sel_p"),
            Device("MN1", NMOS, "sb", "S", "VSS", "sel_n"),

            # AOI22: xb = !(A0&sb | A1&S)
            Device("MP2", PMOS, "m", "A0", "VDD", "aoi_p"),
            Device("MP3", PMOS, "m", "sb", "VDD", "aoi_p"),
            Device("MP4", PMOS, "xb", "S", "m", "aoi_p"),
            Device("MP5", PMOS, "xb", "A1", "m", "aoi_p"),
            Device("MN2", NMOS, "xb", "A0", "n0", "aoi_n"),
            Device("MN3", NMOS, "n0", "sb", "VSS", "aoi_n"),
            Device("MN4", NMOS, "xb", "A1", "n1", "aoi_n"),
            Device("MN5", NMOS, "n1", "S", "VSS", "aoi_n"),

            # output inverter
            Device("MP6", PMOS, "X", "xb", "VDD", "out_p"),
            Device("MN6", NMOS, "X", "xb", "VSS", "out_n"),
        ],
    )


def plan():
    from naplait.layout import Pad, Plan, PolyStrap, Wire, Wiring

    def wiring(g):
        low, high = g.ytrack(4), g.ytrack(5)
        strap_y = round((g.t.edges.tie_low.y1 + g.r["Gat.d"]) * 1000)
        w = Wiring()

        # S: poly strap under the NMOS row joins the inverter and the AOI22 gate
        w.straps.append(PolyStrap(0, 4, strap_y))
        w.pads.append(Pad(0, g.track(1), low, vertical=True))
        w.wires.append(Wire("S", [(g.track(1), low - 40), (g.track(1), high + 40)], 210))

        # sb: inverter drains to the AOI22 gate on the upper middle track
        sb = g.gap("n", 1, 0)
        w.wires.append(Wire("sb", [(sb, 1300), (sb, 2500)]))
        sb_pad = g.col(1) - 50
        w.wires.append(Wire("sb", [(sb, high), (sb_pad, high)]))
        w.pads.append(Pad(1, sb_pad, high, vertical=True))

        # A0 and A1 bars on the lower middle track
        a0 = g.gap("n", 3) - 340
        w.pads.append(Pad(2, a0, low, vertical=True))
        w.wires.append(Wire("A0", [(g.track(3) - 40, low), (a0 - 25, low)], 210))
        a1 = g.gap("n", 3) + 340
        w.pads.append(Pad(3, a1, low, vertical=True))
        w.wires.append(Wire("A1", [(a1 + 25, low), (g.track(7) + 40, low)], 210))

        # xb: AOI22 output to the output inverter on the upper middle track
        xb_pad = g.gap("p", 6) - 340
        w.wires.append(Wire("xb", [(g.gap("n", 3), 1300), (g.gap("n", 3), high), (xb_pad, high)]))
        w.wires.append(Wire("xb", [(g.gap("p", 4), high), (g.gap("p", 4), 2500)]))
        w.pads.append(Pad(5, xb_pad, high, vertical=True))

        # m: under the VDD contact, then over the xb contact
        w.wires.append(Wire("m", [(g.gap("p", 1, 1), 2490), (g.gap("p", 3), 2490)]))
        w.wires.append(Wire("m", [(g.gap("p", 3), 3000), (g.gap("p", 3), 3260), (g.gap("p", 5, 0), 3260),
                                  (g.gap("p", 5, 0), 3000)]))

        # X: output strap, widened over the NMOS row for two access points
        x = g.gap("n", 6)
        w.wires.append(Wire("X", [(x, 1300), (x, 2500)]))
        w.wires.append(Wire("X", [(x - 60, 800), (x - 60, 1300)], 280))
        return w

    return Plan(
        p_row="VDD MP1 sb | m MP3 VDD MP2 m MP5 xb MP4 m | VDD MP6 X",
        n_row="VSS MN1 sb | VSS MN3 n0 MN2 xb MN4 n1 MN5 VSS MN6 X",
        wiring=wiring,
        shift=0.08,
        p_offset=0.26,
        contact_limits={
            ("p", 0): (2.475, 9.0), ("p", 1): (2.46, 9.0), ("p", 2): (2.80, 9.0), ("p", 3): (2.46, 9.0),
            ("p", 4): (2.46, 2.95), ("p", 5): (2.46, 9.0), ("p", 6): (2.46, 9.0),
            ("n", 0): (0.0, 1.305), ("n", 1): (0.0, 1.345), ("n", 5): (0.0, 1.345),
        },
    )
