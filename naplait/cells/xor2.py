"""npl_xor2_1: static XOR2, a NOR2 feeding an AOI21 (X = !(A&B | !(A|B)))."""

from naplait.circuit import NMOS, PMOS, Circuit, Device

NAME = "npl_xor2_1"


def circuit() -> Circuit:
    return Circuit(
        name=NAME,
        inputs=["A", "B"],
        outputs=["X"],
        function={"X": "(A^B)"},
        internal=["n1", "p1", "p2", "s1"],
        devices=[
            # NOR2 of the inputs
            Device("MP1", PMOS, "p1", "A", "VDD", "nor_p"),
            Device("MP2", PMOS, "n1", "B", "p1", "nor_p"),
            Device("MN1", NMOS, "n1", "A", "VSS", "nor_n"),
            Device("MN2", NMOS, "n1", "B", "VSS", "nor_n"),

            # AOI21 output stage
            Device("MP3", PMOS, "p2", "A", "VDD", "aoi_p_in"),
            Device("MP4", PMOS, "p2", "B", "VDD", "aoi_p_in"),
            Device("MP5", PMOS, "X", "n1", "p2", "aoi_p_n1"),
            Device("MN3", NMOS, "X", "A", "s1", "aoi_n_in"),
            Device("MN4", NMOS, "s1", "B", "VSS", "aoi_n_in"),
            Device("MN5", NMOS, "X", "n1", "VSS", "aoi_n_n1"),
        ],
    )


def plan():
    from naplait.layout import Pad, Plan, PolyStrap, Wire, Wiring

    def wiring(g):
        low, high = g.ytrack(4), g.ytrack(5)
        edges = g.t.edges
        strap_y = round((edges.tie_low.y1 + g.r["Gat.d"]) * 1000)
        w = Wiring()

        # A: poly strap under the NMOS row, pin on the first track
        w.straps.append(PolyStrap(0, 3, strap_y))
        w.pads.append(Pad(0, g.track(1), low, vertical=True))
        w.wires.append(Wire("A", [(g.track(1), low - 40), (g.track(1), high + 40)], 210))

        # B: both gates on one bar along the lower middle track
        first = g.gap("n", 1) + 340
        w.pads.append(Pad(1, first, low, vertical=True))
        w.pads.append(Pad(2, g.col(2), low, vertical=True))
        w.wires.append(Wire("B", [(first - 80 + 105, low), (g.col(2) - 25, low)], 210))

        # n1: NOR output to the AOI21 gate along the upper middle track
        n1_pad = g.gap("p", 5) - 340
        w.pads.append(Pad(4, n1_pad, high, vertical=True))
        w.wires.append(Wire("n1", [(g.gap("n", 1), 1100), (g.gap("n", 1), high), (n1_pad, high)]))
        w.wires.append(Wire("n1", [(g.gap("p", 2, 0), high), (g.gap("p", 2, 0), 2500)]))

        # X: NMOS drain up to the lower track, over to the PMOS drain
        w.wires.append(Wire("X", [(g.gap("n", 4), 1100), (g.gap("n", 4), low), (g.gap("p", 5), low),
                                  (g.gap("p", 5), 2500)]))
        w.wires.append(Wire("X", [(g.gap("p", 5) - 70, 2565), (g.gap("p", 5) - 70, 2895)], 300))

        # p2 under the VDD contact of the AOI21
        w.wires.append(Wire("p2", [(g.gap("p", 2, 1), 2490), (g.gap("p", 4), 2490)]))
        return w

    return Plan(
        p_row="VDD MP1 p1 MP2 n1 | p2 MP4 VDD MP3 p2 MP5 X",
        n_row="VSS MN1 n1 MN2 VSS MN4 s1 MN3 X MN5 VSS",
        wiring=wiring,
        shift=0.12,
        p_offset=0.26,
        contact_limits={
            ("p", 0): (2.475, 9.0), ("p", 1): (2.435, 9.0), ("p", 2): (2.46, 9.0), ("p", 3): (2.80, 9.0),
            ("p", 4): (2.46, 9.0), ("p", 5): (2.435, 9.0),
            ("n", 0): (0.0, 1.305), ("n", 2): (0.0, 1.345),
        },
    )
