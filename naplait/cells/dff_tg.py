"""npl_dff_tg_1: static master-slave D flip-flop with transmission gates, rising edge, no reset."""

from naplait.circuit import NMOS, PMOS, Circuit, Device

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


def plan():
    from naplait.layout import PlanError
    raise PlanError(f"{NAME} has no stick plan yet")
