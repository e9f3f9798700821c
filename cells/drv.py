"""tocml_drv_1: the line driver, Y = A, a buffer with no loads.

Its open drains drive a pair of lines whose far end holds exactly one tocml_term_1, which carries
the loads that the driver lacks.
"""

from cells import buf
from tocml import layout
from tocml.cell import Cell, Pin
from tocml.devices import Device


def describe():
    return Cell(
        name="tocml_drv_1",
        sites=buf.describe().sites,
        devices=[
            Device("MT", "sg13_lv_nmos", ("tail", "VBN", "VSS", "VSS"), w=4.0, l=0.5, ng=2, role="tail"),
            Device("MA", "sg13_lv_nmos", ("Y_N", "A", "tail", "VSS"), w=8.0, l=0.13, ng=4, role="pair"),
            Device("MB", "sg13_lv_nmos", ("Y", "A_N", "tail", "VSS"), w=8.0, l=0.13, ng=4, role="pair"),
            Device("TP", "ptap1", ("VSS", "VSS")),
            Device("TN", "ntap1", ("VDD", "VDD")),
        ],
        pins=[Pin("A", "input", "A_N"), Pin("Y", "output", "Y_N")],
        function={"Y": "A"},
        tails=1,
        load=3000.0,
        layout=draw,
    )


def draw(cell, template):
    component = layout.new(cell.name)
    layout.frame(component, cell, template)
    buf.stage(component, cell, template)
    return component


def cells():
    return [describe()]
