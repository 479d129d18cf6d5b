"""npl_dff_tg_1: static master-slave D flip-flop with transmission gates, rising edge, no reset."""

import math

from naplait.circuit import NMOS, PMOS, Circuit, Device
from naplait.geometry import up

NAME = "npl_dff_tg_1"


def circuit() -> Circuit:
    return Circuit(
        name=NAME,
        inputs=["D", "CLK"],
        outputs=["Q"],
        function={"Q": "IQ"},
        clocked_on="CLK",
        next_state="D",
        devices=[
            # clock phases: cb = !CLK, c = CLK
            Device("MPc1", PMOS, "cb", "CLK", "VDD", "clk_in_p"),
            Device("MNc1", NMOS, "cb", "CLK", "VSS", "clk_in_n"),
            Device("MPc2", PMOS, "c", "cb", "VDD", "clk_out_p"),
            Device("MNc2", NMOS, "c", "cb", "VSS", "clk_out_n"),

            # D drives gates only
            Device("MPd", PMOS, "dn", "D", "VDD", "d_p"),
            Device("MNd", NMOS, "dn", "D", "VSS", "d_n"),

            # master: transparent while CLK is low
            Device("MPtm", PMOS, "m1", "c", "dn", "tm_p"),
            Device("MNtm", NMOS, "m1", "cb", "dn", "tm_n"),
            Device("MPm", PMOS, "m2", "m1", "VDD", "m_p"),
            Device("MNm", NMOS, "m2", "m1", "VSS", "m_n"),
            Device("MPfm2", PMOS, "xm", "m2", "VDD", "fm_p"),
            Device("MPfm1", PMOS, "m1", "cb", "xm", "fm_p"),
            Device("MNfm1", NMOS, "m1", "c", "ym", "fm_n"),
            Device("MNfm2", NMOS, "ym", "m2", "VSS", "fm_n"),

            # slave: transparent while CLK is high
            Device("MPts", PMOS, "s1", "cb", "m2", "ts_p"),
            Device("MNts", NMOS, "s1", "c", "m2", "ts_n"),
            Device("MPs", PMOS, "s2", "s1", "VDD", "s_p"),
            Device("MNs", NMOS, "s2", "s1", "VSS", "s_n"),
            Device("MPfs2", PMOS, "xs", "s2", "VDD", "fs_p"),
            Device("MPfs1", PMOS, "s1", "c", "xs", "fs_p"),
            Device("MNfs1", NMOS, "s1", "cb", "ys", "fs_n"),
            Device("MNfs2", NMOS, "ys", "s2", "VSS", "fs_n"),

            # Q from a static inverter outside both loops
            Device("MPq", PMOS, "Q", "s2", "VDD", "q_p"),
            Device("MNq", NMOS, "Q", "s2", "VSS", "q_n"),
        ],
    )


def _levels(template) -> dict[str, int]:
    """Heights in nm that the plan and its wiring share, all from the rows and the rules."""
    from naplait import template as tp
    from naplait.geometry import nm
    from naplait.layout import landings

    r = template.rules
    cont, endcap, m1_space, wire = nm(r["Cnt.a"]), nm(r["M1.c1"]), nm(r["M1.b"]), nm(r["M1.a"])
    landing_short = landings(r)[0][1]
    found = {}

    # PMOS contacts at the top of the row, over the top track
    found["p_contact"] = nm(template.p_top) - nm(r["Cnt.c"]) - cont
    found["top"] = found["p_contact"] - endcap - m1_space - wire // 2
    found["under_top"] = found["top"] - wire // 2 - m1_space - endcap
    found["high"] = found["top"] - wire // 2 - m1_space - landing_short // 2

    # gate contacts just above the NMOS row; the lower track clears them, and a pin's via landing on the
    # routing track through them
    found["pad"] = nm(template.n_top) + nm(r["Cnt.e"]) + cont // 2
    pin_track = up(found["pad"], nm(tp.TRACK_Y))
    found["low"] = min(found["pad"] - cont // 2, pin_track - landing_short // 2) - m1_space - wire // 2
    found["n_contact"] = found["low"] - wire // 2 - m1_space - endcap

    # the poly jogs between a transmission gate and its keeper: the lower one just clears the NMOS row,
    # the upper one the gate contact above that row
    found["jog_low"] = nm(template.n_top) + nm(r["Gat.d"])
    found["jog_high"] = found["pad"] + cont // 2 + nm(r["Cnt.d"]) + nm(r["Gat.b"])
    return found


def _gap_widths(r) -> dict[int, int]:
    """Gaps wider than a contacted one, in nm, for gate contacts beside the columns."""
    from naplait.geometry import nm
    from naplait.layout import landings

    cont, gate = nm(r["Cnt.a"]), nm(r["Gat.a"])
    pad_half = cont // 2 + nm(r["Cnt.d"])
    contacted = 2 * nm(r["Cnt.f"]) + cont
    landing_long = landings(r)[0][0]
    beside_diffusion = nm(r["Act.c"]) + nm(r["Cnt.e"]) + (cont - gate) // 2
    # the master transmission gate's cb contact sits Gat.b from the D column's poly
    master_pad = pad_half + nm(r["Gat.b"]) - contacted
    # the slave keeper's cb drop lies a Metal1 pitch right of the c contact, which sits Gat.b right of the
    # slave transmission gate's cb contact
    slave_drop = 2 * pad_half + nm(r["Gat.b"]) + nm(r["M1.a"]) + nm(r["M1.b"]) - gate - contacted
    return {
        # the m1 landing beside the master transmission gate's cb contact
        4: 2 * (master_pad + cont // 2 + nm(r["M1.c1"]) + nm(r["M1.b"]) + landing_long // 2 - gate),
        # the master keeper's gate contacts beside the poly of its data column
        5: pad_half - gate // 2 + nm(r["Gat.b"]),
        # gate contacts kept Cnt.e from the PMOS diffusion of the next column
        6: beside_diffusion,
        7: beside_diffusion,
        # the cb contact on the drop, beside the poly of the slave keeper's data column
        9: slave_drop + pad_half - gate // 2 + nm(r["Gat.b"]),
        10: beside_diffusion,
    }


def _d_window(g, r) -> tuple[int, int]:
    """Where D's vias may go: clear of c's drain Metal1, and far enough from the dn jumper that the
    router's Metal2 pad keeps Mn.b from it."""
    from naplait.geometry import nm
    from naplait.layout import landings

    router_pad = landings(r)[1][0]
    low = g.gap("p", 2, 0) + nm(r["M1.a"]) + nm(r["M1.b"])
    high = g.gap("p", 3) - router_pad // 2 - nm(r["Mn.b"]) - nm(r["Mn.a"]) // 2
    return low, high


def plan(sizes=None):
    from naplait import template as tp
    from naplait.circuit import Size, limits
    from naplait.geometry import nm
    from naplait.layout import Geometry, Pad, Plan, PlanError, PolyLink, Via, Wire, Wiring, landings

    template = tp.load()
    r = template.rules
    level = _levels(template)

    def wiring(g):
        w = Wiring()
        cont, endcap, m1_space, wire = nm(r["Cnt.a"]), nm(r["M1.c1"]), nm(r["M1.b"]), nm(r["M1.a"])
        pad_half, poly_space = cont // 2 + nm(r["Cnt.d"]), nm(r["Gat.b"])
        landing_long, landing_short = landings(r)[0]
        metal2, track_x, track_y = nm(r["Mn.a"]), nm(tp.TRACK_X), nm(tp.TRACK_Y)
        top, high, low, pad = level["top"], level["high"], level["low"], level["pad"]

        # A Via1 landing that stands alone as a Metal1 island must also meet M1.d: a square on the
        # contacts at the row edges, a tall one at the slave inverter's gate.
        grid, area = nm(r.grid), round(r["M1.d"] * 10**6)
        square = max(landing_long, up(math.isqrt(area - 1) + 1, grid))
        tall = up(-(-area // landing_short), grid)

        def contact_middle(row, index, side=0):
            ys = g.contacts(row, index, side)
            return (ys[0] + ys[-1] + cont) // 2

        def jumper(net, index, stops=()):
            """Metal2 from the NMOS contact to the PMOS contact of a gap, with Via1 at both and at the stops."""
            x = g.gap("p", index)
            bottom = g.contacts("n", index)[-1] + cont + endcap - square // 2
            above = g.contacts("p", index)[0] - endcap + square // 2
            for y in (bottom, above):
                w.vias.append(Via(net, x, y))
                w.shapes.append((tp.METAL1, x - square // 2, y - square // 2, x + square // 2, y + square // 2, net))
            # landings between the rows lie the long way across, to keep the tracks above and below
            for y in stops:
                w.vias.append(Via(net, x, y))
                w.wires.append(Wire(net, [(x - (landing_long - landing_short) // 2, y),
                                          (x + (landing_long - landing_short) // 2, y)], landing_short))
            w.shapes.append((tp.METAL2, x - metal2 // 2, bottom - landing_long // 2, x + metal2 // 2,
                             above + landing_long // 2, net))
            return x

        def pin_bar(net, x, column):
            """From a gate contact along its track to a vertical routing track, and up to the next track."""
            w.wires.append(Wire(net, [(x, pad), (column, pad), (column, up(pad, track_y) + track_y)]))

        # transmission gate PMOS clear of the jog and contact under them
        y_slave = level["jog_low"] + nm(r["Gat.a"]) + poly_space + pad_half
        for column, floor, what in ((3, level["jog_high"] + nm(r["Gat.a"]) + nm(r["Gat.d"]), "the poly jog"),
                                    (7, y_slave + cont // 2 + nm(r["Cnt.e"]), "its own cb contact")):
            device = g.rows["p"][0][column]
            if g.device_span(device)[0] < floor:
                raise PlanError(f"{NAME}: {device.name} reaches down to {what} under it")

        # cb
        # The CLK inverter's drains join through the second inverter's gate contact: the PMOS side by the
        # top track, the NMOS side along the lower one. The top track carries cb to both latches.
        x_cb = g.gap("p", 0)
        x_inverter = min(g.col(1), g.gap("p", 2, 0) - wire - m1_space)
        w.pads.append(Pad(1, x_inverter, pad, vertical=True))
        w.wires.append(Wire("cb", [(x_cb, contact_middle("n", 0)), (x_cb, low), (x_inverter, low),
                                   (x_inverter, top)]))
        w.wires.append(Wire("cb", [(x_cb, contact_middle("p", 0)), (x_cb, top)]))

        # CLK
        x_clk = min(g.col(0), x_inverter - 2 * pad_half - poly_space)
        w.pads.append(Pad(0, x_clk, pad))
        pin_bar("CLK", x_clk, round(x_clk / track_x) * track_x)

        # c: drains joined under the top track, then along the lower track
        x_c = g.gap("p", 2, 0)
        w.wires.append(Wire("c", [(x_c, contact_middle("n", 2, 0)), (x_c, contact_middle("p", 2, 0))]))

        # D: gate contact inside the column's right edge
        x_d = g.right(2) - pad_half
        w.pads.append(Pad(2, x_d, pad))
        low_edge, high_edge = _d_window(g, r)
        d_track = up(low_edge, track_x)
        if d_track > high_edge:
            raise PlanError(f"{NAME}: no routing track for D between {low_edge} and {high_edge} nm")
        pin_bar("D", x_d, d_track)

        # dn and m1
        # Both join their rows in Metal2, leaving Metal1 between the rows free for the clock phases to
        # reach the master transmission gate.
        jumper("dn", 3)
        y_m1 = low + wire // 2 + m1_space + landing_short // 2
        x_m1 = jumper("m1", 4, (y_m1,))
        w.pads.append(Pad(6, g.col(6), y_m1))
        w.wires.append(Wire("m1", [(x_m1, y_m1), (g.col(6), y_m1)]))

        # master transmission gate
        # The PMOS half (c) joins the keeper's NMOS half by the upper jog; the NMOS half (cb) takes its own
        # contact, Gat.b from the D column and hanging from the top track.
        w.links.append(PolyLink((3, "p"), (4, "n"), level["jog_high"]))
        x_master = g.right(2) + poly_space + pad_half
        w.pads.append(Pad(3, x_master, pad, row="n"))
        w.wires.append(Wire("cb", [(x_master, pad), (x_master, top)]))

        # master keeper: contacts flush with the column's right edge
        x_keeper = g.right(4) - pad_half
        y_keeper = min(top, g.device_span(g.rows["p"][0][4])[0] - nm(r["Cnt.e"]) - cont // 2)
        w.pads.append(Pad(4, x_keeper, y_keeper, row="p"))
        w.wires.append(Wire("cb", [(x_keeper, y_keeper), (x_keeper, top)]))
        w.pads.append(Pad(4, x_keeper, low, row="n"))

        # m2 to the keeper's data gate on the upper track
        x_m2 = jumper("m2", 7, (high,))
        w.pads.append(Pad(5, g.col(5), high))
        w.wires.append(Wire("m2", [(x_m2, high), (g.col(5), high)]))

        # slave transmission gate
        # The NMOS half (c) joins the keeper's PMOS half by the lower jog. The PMOS half's contact (cb) sits
        # above it, fed from a drop that clears the m2 landing.
        w.links.append(PolyLink((7, "n"), (8, "p"), level["jog_low"]))
        x_drop = x_m2 + landing_long // 2 + m1_space + wire // 2
        w.pads.append(Pad(7, g.col(7), y_slave, row="p"))
        w.wires.append(Wire("cb", [(x_drop, top), (x_drop, y_slave), (g.col(7), y_slave)]))

        # c reaches the lower jog Gat.b right of that contact's poly
        x_jog = g.col(7) + 2 * pad_half + poly_space
        w.pads.append(Pad(8, x_jog, pad, vertical=True, row="p"))
        w.wires.append(Wire("c", [(x_c, low), (x_jog, low), (x_jog, pad)]))

        # slave keeper's NMOS half (cb): a drop from the top track, a Metal1 pitch right of the c riser
        x_slave_keeper = x_jog + wire + m1_space
        y_slave_keeper = g.device_span(g.rows["n"][0][8])[1] + nm(r["Cnt.e"]) + cont // 2
        w.pads.append(Pad(8, x_slave_keeper, y_slave_keeper, vertical=True, row="n"))
        w.wires.append(Wire("cb", [(x_cb, top), (x_slave_keeper, top), (x_slave_keeper, y_slave_keeper)]))

        # s1
        # Metal1 cannot pass the slave keeper's clock wiring, so s1 reaches the slave inverter's gate along
        # Metal2 from its jumper; the gate contact stays a landing clear of s2's drains.
        x_s1 = jumper("s1", 8)
        x_slave = g.gap("p", 11, 0) - wire // 2 - m1_space - landing_short // 2
        w.pads.append(Pad(10, x_slave, pad, vertical=True))
        w.vias.append(Via("s1", x_slave, pad))
        w.wires.append(Wire("s1", [(x_slave, pad - (tall - landing_short) // 2),
                                   (x_slave, pad + (tall - landing_short) // 2)], landing_short))
        w.shapes.append((tp.METAL2, x_s1 - metal2 // 2, pad - metal2 // 2, x_slave + landing_long // 2,
                         pad + metal2 // 2, "s1"))

        # s2: drains to the output inverter's gate and the keeper's data gate
        x_s2 = g.gap("p", 11, 0)
        w.wires.append(Wire("s2", [(x_s2, contact_middle("n", 11, 0)), (x_s2, contact_middle("p", 11, 0))]))
        x_output = g.gap("p", 12) - wire - m1_space
        w.pads.append(Pad(11, x_output, pad, vertical=True))
        w.wires.append(Wire("s2", [(x_s2, pad), (x_output, pad)]))
        w.pads.append(Pad(9, g.col(9), high, vertical=True))
        w.wires.append(Wire("s2", [(x_s2, high), (g.col(9), high)]))

        # Q
        x_q = g.gap("p", 12)
        w.wires.append(Wire("Q", [(x_q, contact_middle("n", 12)), (x_q, contact_middle("p", 12))]))
        return w

    um = lambda value: value / 1000
    columns = sum(device.is_pmos for device in circuit().devices)
    low_contacts = (um(nm(template.n_bottom)), um(level["n_contact"]))
    high_contacts = (um(level["p_contact"]), template.p_top)
    plan = Plan(
        p_row="cb MPc1 VDD MPc2 c | VDD MPd dn MPtm m1 MPfm1 xm MPfm2 VDD MPm m2 MPts s1 MPfs1 xs MPfs2 VDD MPs s2"
              " | VDD MPq Q",
        n_row="cb MNc1 VSS MNc2 c | VSS MNd dn MNtm m1 MNfm1 ym MNfm2 VSS MNm m2 MNts s1 MNfs1 ys MNfs2 VSS MNs s2"
              " | VSS MNq Q",
        wiring=wiring,
        gap_min={column: um(width) for column, width in _gap_widths(r).items()},
        split=frozenset({3, 4, 7, 8}),
        # every device against its row's outer edge, so that a narrower one leaves its contacts in place
        outer=frozenset(device.name for device in circuit().devices),
        # NMOS contacts under the lower track, PMOS contacts over the top track, but c's under it
        contact_limits={**{("n", index): low_contacts for index in range(columns + 1)},
                        **{("p", index): high_contacts for index in range(columns + 1)},
                        ("p", 2, 0): (um(nm(template.p_bottom)), um(level["under_top"]))},
    )

    # Shift the devices right until a routing track for D's vias falls between c's drains and the dn jumper.
    # Columns lie where gate lengths and gaps put them, whatever the widths, so the floor width shows them.
    floor = {group: Size(w=limits()[1]) for group in circuit().groups()}
    low_edge, high_edge = _d_window(Geometry(circuit(), floor, plan, template), r)
    plan.shift = um(max(0, up(low_edge, nm(tp.TRACK_X)) - high_edge))
    return plan
