"""tocml_term_1: the far-end termination of a tocml_drv_1 pair, one library load from each net to VDD."""

from cells import buf
from tocml.cell import Cell, Pin
from tocml.devices import Device


def describe():
    return Cell(
        name="tocml_term_1",
        sites=17,
        devices=[
            Device("RA", "rppd", ("VDD", "A", "VSS"), w=buf.LOAD_W, l=buf.LOAD_L, role="load"),
            Device("RAN", "rppd", ("VDD", "A_N", "VSS"), w=buf.LOAD_W, l=buf.LOAD_L, role="load"),
            Device("TP", "ptap1", ("VSS", "VSS")),
            Device("TN", "ntap1", ("VDD", "VDD")),
        ],
        pins=[Pin("A", "input", "A_N")],
        load=3000.0,
        kind="term",
        layout=draw,
    )


def draw(cell, template):
    raise NotImplementedError(f"{cell.name} has no layout yet")


def cells():
    return [describe()]
