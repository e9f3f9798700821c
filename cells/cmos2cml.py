"""tocml_cmos2cml_1: Y = A from a CMOS input, one pair on one unit tail driven at CMOS levels.

A NAND of A and PDN and an inverter after it give the pair's gates complementary CMOS levels.
While PDN is low both gates stand at defined levels whatever A does, so the stage draws no
crowbar current in standby even with A floating.
"""

from cells import buf
from tocml.cell import Cell, Pin
from tocml.devices import Device


def nmos(name, drain, gate, source, w, l=0.13, ng=1, role=""):
    return Device(name, "sg13_lv_nmos", (drain, gate, source, "VSS"), w=w, l=l, ng=ng, role=role)


def pmos(name, drain, gate, source, w, l=0.13, ng=1):
    return Device(name, "sg13_lv_pmos", (drain, gate, source, "VDD"), w=w, l=l, ng=ng)


def describe():
    devices = [
        # an = !(A & PDN), ab = !an
        pmos("MPA", "an", "A", "VDD", 1.0),
        pmos("MPP", "an", "PDN", "VDD", 1.0),
        nmos("MNA", "an", "A", "stack", 1.0),
        nmos("MNP", "stack", "PDN", "VSS", 1.0),
        pmos("MPI", "ab", "an", "VDD", 1.0),
        nmos("MNI", "ab", "an", "VSS", 0.5),
        # the pair
        nmos("MT", "tail", "VBN", "VSS", 4.0, 0.5, 2, "tail"),
        nmos("MA", "Y_N", "ab", "tail", 8.0, ng=4, role="pair"),
        nmos("MB", "Y", "an", "tail", 8.0, ng=4, role="pair"),
        Device("RY", "rppd", ("VDD", "Y", "VSS"), w=buf.LOAD_W, l=buf.LOAD_L, role="load"),
        Device("RYN", "rppd", ("VDD", "Y_N", "VSS"), w=buf.LOAD_W, l=buf.LOAD_L, role="load"),
        Device("TP", "ptap1", ("VSS", "VSS")),
        Device("TN", "ntap1", ("VDD", "VDD")),
    ]
    return Cell(
        name="tocml_cmos2cml_1",
        sites=24,
        devices=devices,
        pins=[Pin("A", "input"), Pin("Y", "output", "Y_N")],
        function={"Y": "A"},
        tails=1,
        load=3000.0,
        layout=draw,
    )


def draw(cell, template):
    raise NotImplementedError(f"{cell.name} has no layout yet")


def cells():
    return [describe()]
