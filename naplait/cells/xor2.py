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
            Device("MN3", NMOS, "X", "B", "s1", "aoi_n_in"),
            Device("MN4", NMOS, "s1", "A", "VSS", "aoi_n_in"),
            Device("MN5", NMOS, "X", "n1", "VSS", "aoi_n_n1"),
        ],
    )
