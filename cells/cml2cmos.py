"""tocml_cml2cmos_1: Y = A at CMOS levels, from a CML pair.

The pair works into a PMOS mirror on one unit tail, and two inverters take its single-ended
output to the rails. Its low level is the tail node's, 0.2 to 0.45 V, so the first inverter has
a wide PMOS and a narrow NMOS to switch well above it. While PDN is low two small PMOS pull the
amplifier's output and the mirror's gates to VDD, so no gate floats and no inverter draws
crowbar current.
"""

from cells import bias, buf
from cells.cmos2cml import nmos, pmos
from tocml import cmos, layout, mux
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


# Metal3 runs over the PMOS row, the height of the inverters' joint, and how far the standby PMOS
# stand right of A_N's pin, so that their Metal2 clears it
RUN_AMP = 4.62
RUN_MIRROR = 5.04
INVERTER_Y = 2.90
PIN_CLEARANCE = 0.38
# the inverters stand this far right of the tail
OFFSET = 0.28


def draw(cell, template):
    component = layout.new(cell.name)
    layout.frame(component, cell, template)
    drawn = buf.draw_pair(component, template)
    buf.input_pins(component, drawn)
    bar_mid = sum(bias.PMOS_BAR) / 2

    # PMOS over the pair: the standby pull-ups (mirror, VDD, amp), then the mirror (VDD, mirror, VDD, amp, VDD)
    standby = cmos.strip(component, "pmos", 0.3, 2, drawn.a_n_x + PIN_CLEARANCE)
    mirror = cmos.strip(component, "pmos", 1.0, 4, standby.right + cmos.GAP)

    # the inverters right of the tail, each NMOS under its PMOS: (inv, VSS) under (inv, VDD, inv), then (VSS, Y) under (VDD, Y)
    x = drawn.right + OFFSET
    first_n = cmos.strip(component, "nmos", 0.5, 1, x)
    first_p = cmos.strip(component, "pmos", 1.0, 2, x)
    x = first_p.right + cmos.GAP
    second_n = cmos.strip(component, "nmos", 0.5, 1, x)
    second_p = cmos.strip(component, "pmos", 1.0, 1, x)
    cmos.well(component, template, (standby, mirror, first_p, second_p))
    for row, index in ((standby, 1), (mirror, 0), (mirror, 2), (mirror, 4), (first_p, 1), (second_p, 0), (first_n, 1), (second_n, 0)):
        cmos.to_rail(component, template, row, index)

    # mirror: the drains of MA, MPD and MUM, and the mirror's gates tied to MPD's drain
    cmos.bar(component, mirror, 0, 3)
    diode = mirror.columns[1]
    cmos.contact(component, diode, bar_mid, via=False)
    layout.rect(component, "Metal1", diode - 0.08, bar_mid, diode + 0.08, mirror.bottom + 0.1)
    layout.rect(component, "Metal1", standby.columns[0] - 0.08, standby.bottom, standby.columns[0] + 0.08, RUN_MIRROR + 0.15)
    for x in (standby.columns[0], diode):
        layout.via_stack(component, x, RUN_MIRROR)
    cmos.rise(component, drawn.y_n_x, drawn.y_n_bus, RUN_MIRROR)
    mux.run(component, RUN_MIRROR, drawn.y_n_x, diode)

    # amp: the drains of MB, MPM and MUA, to the first inverter's gates
    cmos.joined(component, first_n, first_p, 0)
    cmos.bar(component, first_p, 0, 1)
    gate = (first_p.columns[0] + first_p.columns[2]) / 2
    cmos.contact(component, gate, bar_mid)
    layout.rect(component, "Metal1", standby.columns[2] - 0.08, standby.bottom, standby.columns[2] + 0.08, RUN_AMP + 0.15)
    for x in (standby.columns[2], mirror.columns[3]):
        layout.via_stack(component, x, RUN_AMP)
    cmos.rise(component, drawn.y_x, drawn.y_bus, RUN_AMP)
    cmos.rise(component, gate, bar_mid, RUN_AMP)
    mux.run(component, RUN_AMP, drawn.y_x, gate)

    # PDN from its track to the pull-ups' gates
    cmos.bar(component, standby, 0, 1)
    pdn_x = standby.columns[1]
    cmos.contact(component, pdn_x, bar_mid)
    cmos.rise(component, pdn_x, bar_mid, template.track_y(template["bias"]["pdn_track"]))

    # inv: the first inverter's drains to the second's gate
    cmos.joined(component, second_n, second_p, 0)
    low, high, far = first_n.columns[0], first_p.columns[0], first_p.columns[2]
    layout.rect(component, "Metal1", low - 0.08, first_n.top - 0.1, high + 0.08, first_p.bottom + 0.1)
    inverter_x = (first_p.right + second_p.left) / 2
    cmos.contact(component, inverter_x, INVERTER_Y, via=False)
    cmos.stub(component, inverter_x, INVERTER_Y, second_n.fingers[0])
    layout.rect(component, "Metal1", low, INVERTER_Y - 0.16, inverter_x, INVERTER_Y + 0.16)
    layout.rect(component, "Metal1", far - 0.08, INVERTER_Y, far + 0.08, first_p.bottom + 0.1)

    # Y on the second inverter's drains
    y_x = second_n.columns[1]
    layout.rect(component, "Metal1", y_x - 0.08, second_n.top - 0.1, y_x + 0.08, second_p.bottom + 0.1)
    layout.via1(component, y_x, INVERTER_Y)
    layout.pin(component, "Y", "Metal2", y_x - 0.1, INVERTER_Y - 0.7, y_x + 0.1, INVERTER_Y + 0.7)
    return component


def cells():
    return [describe()]
