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
