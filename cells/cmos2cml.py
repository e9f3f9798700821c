"""tocml_cmos2cml_1: Y = A from a CMOS input, one pair on one unit tail driven at CMOS levels.

A NAND of A and PDN and an inverter after it give the pair's gates complementary CMOS levels.
While PDN is low both gates stand at defined levels whatever A does, so the stage draws no
crowbar current in standby even with A floating.
"""

import math

from cells import buf
from tocml import cmos, layout, mux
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


# Metal3 runs from the NAND and the inverter to the pair's gates, and the level of the contacts of A and PDN
RUN_AN = 2.61
RUN_AB = 3.03
CONTACT_Y = 3.45
# the NAND and inverter stand this far right of the tail, clear of the loads' implant
OFFSET = 0.60


def draw(cell, template):
    component = layout.new(cell.name)
    layout.frame(component, cell, template)
    drawn = buf.draw_pair(component, template)
    buf.loads(component, template, drawn.y_x, drawn.y_n_x)
    buf.output_pins(component, drawn)

    # the inverter (MNI, MPI), then the NAND's series NMOS (MNP, MNA) under its parallel PMOS (MPP, MPA)
    x = drawn.right + OFFSET
    inverter_n = cmos.strip(component, "nmos", 0.5, 1, x)
    inverter_p = cmos.strip(component, "pmos", 1.0, 1, x)
    x = inverter_p.right + cmos.GAP
    nand_n = cmos.strip(component, "nmos", 1.0, 2, x)
    nand_p = cmos.strip(component, "pmos", 1.0, 2, x)
    cmos.well(component, template, (inverter_p, nand_p))
    for row, index in ((inverter_n, 1), (inverter_p, 1), (nand_n, 0), (nand_p, 0), (nand_p, 2)):
        cmos.to_rail(component, template, row, index)
    for finger in range(2):
        cmos.joined(component, nand_n, nand_p, finger)
    cmos.joined(component, inverter_n, inverter_p, 0)

    # ab: the inverter's drains, to MA's gate
    ab_x = inverter_n.columns[0]
    layout.rect(component, "Metal1", ab_x - 0.08, inverter_n.top - 0.1, ab_x + 0.08, inverter_p.bottom + 0.1)
    layout.via_stack(component, ab_x, RUN_AB)
    cmos.rise(component, drawn.a_x, drawn.bar_mid, RUN_AB)
    mux.run(component, RUN_AB, drawn.a_x, ab_x)

    # an: the NAND's drains and the inverter's gate, to MB's gate
    # its contact stands right of the inverter's finger, clear of ab's Metal1 on the left
    an_x = inverter_n.fingers[0][1] + 0.27
    low, high = nand_n.columns[2], nand_p.columns[1]
    cmos.contact(component, an_x, RUN_AN, via=False)
    cmos.stub(component, an_x, RUN_AN, inverter_n.fingers[0])
    layout.via_stack(component, an_x, RUN_AN)
    layout.rect(component, "Metal1", an_x, RUN_AN - 0.1, low + 0.08, RUN_AN + 0.1)
    layout.rect(component, "Metal1", low - 0.08, nand_n.top - 0.1, low + 0.08, RUN_AN)
    layout.rect(component, "Metal1", high - 0.08, RUN_AN, high + 0.08, nand_p.bottom + 0.1)
    cmos.rise(component, drawn.a_n_x, drawn.bar_mid, RUN_AN)
    mux.run(component, RUN_AN, drawn.a_n_x, an_x)

    # PDN from its track, between the inverter and the NAND
    pdn_x = (inverter_p.right + nand_p.left) / 2
    cmos.contact(component, pdn_x, CONTACT_Y)
    cmos.stub(component, pdn_x, CONTACT_Y, nand_n.fingers[0])
    cmos.rise(component, pdn_x, CONTACT_Y, template.track_y(template["bias"]["pdn_track"]))

    # A on the first track right of the NAND
    a_x = template.track_x(math.ceil((nand_p.right - template["tracks"]["offset_x"]) / template["tracks"]["pitch_x"]))
    cmos.contact(component, a_x, CONTACT_Y)
    cmos.stub(component, a_x, CONTACT_Y, nand_n.fingers[1])
    layout.pin(component, "A", "Metal2", a_x - 0.1, CONTACT_Y - 0.1, a_x + 0.1, buf.PIN_TOP)
    return component


def cells():
    return [describe()]
