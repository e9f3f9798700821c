"""tocml_tie_1: a constant 1 at the library's swing, from one unit tail."""

from cells import buf
from tocml.cell import Cell, Pin
from tocml.devices import Device


def describe():
    return Cell(
        name="tocml_tie_1",
        sites=buf.describe().sites,
        devices=[
            Device("MT", "sg13_lv_nmos", ("tail", "VBN", "VSS", "VSS"), w=4.0, l=0.5, ng=2, role="tail"),
            Device("MA", "sg13_lv_nmos", ("Y_N", "VDD", "tail", "VSS"), w=8.0, l=0.13, ng=4, role="pair"),
            # the other half of the pair is kept, with its gate on its source, so that Y
            # carries the same drain load as a buffer's output
            Device("MB", "sg13_lv_nmos", ("Y", "tail", "tail", "VSS"), w=8.0, l=0.13, ng=4, role="pair"),
            Device("RY", "rppd", ("VDD", "Y", "VSS"), w=buf.LOAD_W, l=buf.LOAD_L, role="load"),
            Device("RYN", "rppd", ("VDD", "Y_N", "VSS"), w=buf.LOAD_W, l=buf.LOAD_L, role="load"),
            Device("TP", "ptap1", ("VSS", "VSS")),
            Device("TN", "ntap1", ("VDD", "VDD")),
        ],
        pins=[Pin("Y", "output", "Y_N")],
        function={"Y": "1"},
        tails=1,
        load=buf.describe().load,
        kind="tie",
        layout=buf.draw,
    )


def cells():
    return [describe()]
