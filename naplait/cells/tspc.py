"""npl_dff_tspc_1: true single-phase clock D flip-flop (Yuan and Svensson), rising edge, no reset.

While CLK is low the first stage passes !D to x and the second precharges y. On the rising edge the
second stage evaluates y = !x and the third drives qb = !y. Q comes from a static inverter on qb. The
third stage's pull-up is drawn as two fingers, so that both rows hold six gate columns."""

from naplait.circuit import NMOS, PMOS, Circuit, Device
from naplait.geometry import up

NAME = "npl_dff_tspc_1"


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
            # first stage: x = !D while CLK is low
            Device("MP1", PMOS, "a", "D", "VDD", "in_p"),
            Device("MP2", PMOS, "x", "CLK", "a", "in_clk_p"),
            Device("MN1", NMOS, "x", "D", "VSS", "in_n"),

            # second stage: y precharged while CLK is low, y = !x once it is high
            Device("MP3", PMOS, "y", "CLK", "VDD", "pre_p"),
            Device("MN3", NMOS, "y", "x", "b", "eval_n"),
            Device("MN4", NMOS, "b", "CLK", "VSS", "eval_clk_n"),

            # third stage: qb = !y once CLK is high
            Device("MP5a", PMOS, "qb", "y", "VDD", "out_p"),
            Device("MP5b", PMOS, "qb", "y", "VDD", "out_p"),
            Device("MN5", NMOS, "qb", "CLK", "c", "out_clk_n"),
            Device("MN6", NMOS, "c", "y", "VSS", "out_n"),

            # Q from a static inverter
            Device("MPq", PMOS, "Q", "qb", "VDD", "q_p"),
            Device("MNq", NMOS, "Q", "qb", "VSS", "q_n"),
        ],
    )


def _levels(template) -> dict[str, int]:
    """Heights in nm that hold for every sizing, from the device region, the tracks and the rules."""
    from naplait import template as tp
    from naplait.geometry import nm
    from naplait.layout import landings

    r = template.rules
    cont, endcap, space, wire = nm(r["Cnt.a"]), nm(r["M1.c1"]), nm(r["M1.b"]), nm(r["M1.a"])
    landing_long = landings(r)[0][0]
    level = {}

    # gate contacts of D, CLK and qb clear of the widest NMOS, and the wire under them
    level["pad"] = nm(template.n_top) + nm(r["Cnt.e"]) + cont // 2
    level["low"] = level["pad"] - cont // 2 - endcap - space - wire // 2
    level["n_contact"] = level["low"] - wire // 2 - space - endcap

    # one PMOS contact at the top of the row where wires pass under it
    level["p_contact"] = nm(template.p_top) - nm(r["Cnt.c"]) - cont

    # the pins climb to the highest track whose via landing clears those contacts
    track = nm(tp.TRACK_Y)
    level["pin_top"] = (level["p_contact"] - endcap - space - landing_long // 2) // track * track

    level["strap"] = nm(template.edges.tie_high.y0 - r["Gat.d"] - r["Gat.a"])
    return level


def plan(sizes=None):
    """The stick plan. Heights follow the devices' widths through the geometry, so sizes is not read."""
    from naplait import template as tp
    from naplait.circuit import Size, limits
    from naplait.geometry import nm
    from naplait.layout import Geometry, Pad, Plan, PlanError, PolyLink, PolyStrap, Wire, Wiring, landings

    template = tp.load()
    r = template.rules
    level = _levels(template)
    cont, endcap, space, wire = nm(r["Cnt.a"]), nm(r["M1.c1"]), nm(r["M1.b"]), nm(r["M1.a"])
    pad_half, poly_space, bar = cont // 2 + nm(r["Cnt.d"]), nm(r["Gat.b"]), nm(r["Gat.a"])
    landing_short = landings(r)[0][1]
    track = nm(tp.TRACK_X)
    # D and CLK take the first two routing tracks
    d_track, clk_track = track, 2 * track

    def wiring(g):
        w = Wiring()
        pad, low, strap, pin_top = level["pad"], level["low"], level["strap"], level["pin_top"]
        devices = {device.name: device for device in g.circuit.devices}

        def top(name):
            return g.device_span(devices[name])[1]

        def bottom(name):
            return g.device_span(devices[name])[0]

        def middle(row, index, side=0):
            ys = g.contacts(row, index, side)
            return (ys[0] + ys[-1] + cont) // 10 * 5

        x_n, x_p = g.gap("n", 0), g.gap("p", 2, 0)
        y_drains = g.gap("p", 3, 0)
        qb_n, qb_p = g.gap("n", 3, 1), g.gap("p", 4)

        # D and CLK
        # The CLK columns join by poly: the first pair over the PMOS row, the second by a jog between the
        # rows that passes under y's Metal1.
        for net, column, x in (("D", 0, d_track), ("CLK", 1, clk_track)):
            w.pads.append(Pad(column, x, pad, vertical=True))
            w.wires.append(Wire(net, [(x, pad), (x, pin_top)]))
        w.straps.append(PolyStrap(1, 2, strap, row="p"))

        # x: under the D and CLK contacts to MP2's drain, then across to MN3's gate
        w.wires.append(Wire("x", [(x_n, middle("n", 0)), (x_n, low), (x_p, low), (x_p, middle("p", 2, 0))]))
        x_pad = y_drains - wire // 2 - space - cont // 2
        x_level = top("MN3") + nm(r["Cnt.e"]) + cont // 2
        w.pads.append(Pad(2, x_pad, x_level, vertical=True, row="n"))
        w.wires.append(Wire("x", [(x_p, low), (x_p, x_level), (x_pad, x_level)]))

        # CLK jog over MN3's gate contact, and y's gate contact over the jog
        jog = max(x_level + pad_half + poly_space, top("MN5") + nm(r["Gat.d"]))
        if jog + bar + nm(r["Gat.d"]) > bottom("MP3"):
            raise PlanError(f"{NAME}: MP3 reaches down to the CLK jog at {jog / 1000} um")
        y_level = jog + bar + poly_space + pad_half
        if y_level + cont // 2 + nm(r["Cnt.e"]) > bottom("MP5a"):
            raise PlanError(f"{NAME}: MP5a reaches down to y's gate contact at {y_level / 1000} um")
        w.links.append(PolyLink((2, "p"), (3, "n"), jog))

        # y: drains joined straight across, gate contact on MP5a's poly, which joins MP5b's over the row
        w.wires.append(Wire("y", [(y_drains, middle("n", 3, 0)), (y_drains, middle("p", 3, 0))]))
        y_pad = qb_p - wire // 2 - space - cont // 2
        w.pads.append(Pad(3, y_pad, y_level, vertical=True, row="p"))
        w.wires.append(Wire("y", [(y_drains, y_level), (y_pad, y_level)]))
        w.straps.append(PolyStrap(3, 4, strap, row="p"))

        # qb: drains joined along the low wire, then along the pad level to the output inverter's gate
        w.wires.append(Wire("qb", [(qb_n, middle("n", 3, 1)), (qb_n, low), (qb_p, low), (qb_p, middle("p", 4))]))
        qb_pad = g.right(4) + poly_space + pad_half
        w.pads.append(Pad(5, qb_pad, pad, vertical=True))
        w.wires.append(Wire("qb", [(qb_p, pad), (qb_pad, pad)]))

        # Q
        q = g.gap("p", 6)
        w.wires.append(Wire("Q", [(q, middle("n", 6)), (q, middle("p", 6))]))
        return w

    um = lambda value: value / 1000
    low_contacts = (template.n_bottom, um(level["n_contact"]))
    high_contacts = (um(level["p_contact"]), template.p_top)
    plan = Plan(
        p_row="VDD MP1 a MP2 x | VDD MP3 y | VDD MP5a qb MP5b VDD MPq Q",
        n_row="x MN1 VSS MN4 b MN3 y | qb MN5 c MN6 VSS MNq Q",
        wiring=wiring,
        split=frozenset({2, 3}),
        # every device against its row's outer edge, so that a narrower one leaves the channel free
        outer=frozenset(device.name for device in circuit().devices),
        # contacts clear of the wires and pins that pass over or under them
        contact_limits={
            ("n", 0): low_contacts, ("n", 1): low_contacts, ("n", 5): low_contacts,
            ("p", 0): high_contacts, ("p", 3, 1): high_contacts,
        },
    )

    # Shift the devices right until CLK's via landing keeps M1.b from x's drain wire.
    floor = {group: Size(w=limits()[1]) for group in circuit().groups()}
    x_p = Geometry(circuit(), floor, plan, template).gap("p", 2, 0)
    plan.shift = um(max(0, up(clk_track + landing_short // 2 + space + wire // 2 - x_p, nm(r.grid))))
    return plan
