"""tocml_term_1: the far-end termination of a tocml_drv_1 pair, one library load from each net to VDD."""

from cells import buf
from tocml import layout
from tocml.cell import Cell, Pin
from tocml.devices import Device


def describe():
    return Cell(
        name="tocml_term_1",
        sites=16,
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


# the buffer's loads on its output tracks, in one site less than the buffer. their implant and block
# then reach 0.04 um past the right side. on tracks 0 and 1 they would reach 0.09 um past the left
# side, 0.30 um from the loads of a mirrored buffer, under the 0.31 um space of pSD and EXTBlock
A_TRACK = buf.Y_TRACK


def draw(cell, template):
    component = layout.new(cell.name)
    layout.frame(component, cell, template)
    a_x, a_n_x = template.track_x(A_TRACK), template.track_x(A_TRACK + 1)
    buf.loads(component, template, a_x, a_n_x)

    # pins end at the load heads' vias, as the buffer's outputs do
    length = template["pins"]["length"]
    for name, x, head in (("A", a_x, buf.LOAD_Y[0]), ("A_N", a_n_x, buf.LOAD_Y[1])):
        top = head + buf.LOAD_W / 2 + 0.1
        layout.pin(component, name, "Metal2", x - 0.1, top - length, x + 0.1, top)
    return component


def cells():
    return [describe()]
