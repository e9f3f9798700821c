"""tocml_cml2cmos_1: Y = A at CMOS levels, from a CML pair.

The pair works into a PMOS mirror on one unit tail, and two inverters take its single-ended
output to the rails. Its low level is the tail node's, 0.2 to 0.45 V, so the first inverter has
a wide PMOS and a narrow NMOS to switch well above it. While PDN is low two small PMOS pull the
amplifier's output and the mirror's gates to VDD, so no gate floats and no inverter draws
crowbar current.
"""

from cells.cmos2cml import nmos, pmos
from tocml.cell import Cell, Pin
from tocml.devices import Device


def describe():
    devices = [
        nmos("MT", "tail", "VBN", "VSS", 4.0, 0.5, 2, "tail"),
        nmos("MA", "mirror", "A", "tail", 8.0, ng=4, role="pair"),
        nmos("MB", "amp", "A_N", "tail", 8.0, ng=4, role="pair"),
        pmos("MPD", "mirror", "mirror", "VDD", 2.0, ng=2),
        pmos("MPM", "amp", "mirror", "VDD", 2.0, ng=2),
        # standby
        pmos("MUA", "amp", "PDN", "VDD", 0.3),
        pmos("MUM", "mirror", "PDN", "VDD", 0.3),
        # to the rails
        pmos("MP1", "inv", "amp", "VDD", 2.0, ng=2),
        nmos("MN1", "inv", "amp", "VSS", 0.5),
        pmos("MP2", "Y", "inv", "VDD", 1.0),
        nmos("MN2", "Y", "inv", "VSS", 0.5),
        Device("TP", "ptap1", ("VSS", "VSS")),
        Device("TN", "ntap1", ("VDD", "VDD")),
    ]
    return Cell(
        name="tocml_cml2cmos_1",
        sites=24,
        devices=devices,
        pins=[Pin("A", "input", "A_N"), Pin("Y", "output")],
        function={"Y": "A"},
        tails=1,
        layout=draw,
    )


def draw(cell, template):
    raise NotImplementedError(f"{cell.name} has no layout yet")


def cells():
    return [describe()]
