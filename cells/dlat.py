"""tocml_dlat_1: the CML D-latch, transparent while CLK is 1.

The clock pair is the lower level. CLK steers the tail into the tracking pair, whose gates are
D and D_N, and CLK_N into the cross-coupled holding pair, whose gates are Q and Q_N.
"""

from cells import buf
from tocml import layout, mux
from tocml import template as template_module
from tocml.cell import Cell, Pin
from tocml.devices import Device

NAME = "tocml_dlat_1"


def describe(holding=None):
    template = template_module.load()
    width = template["bias_point"]["stacked_pair_w"]
    holding = holding or template["bias_point"]["holding_pair_w"]

    def pair(name, drain, gate, source, size, role):
        return Device(name, "sg13_lv_nmos", (drain, gate, source, "VSS"), w=size, l=0.13, ng=round(size / 2.0), role=role)

    devices = [
        Device("MT", "sg13_lv_nmos", ("tail", "VBN", "VSS", "VSS"), w=4.0, l=0.5, ng=2, role="tail"),
        pair("MC", "track", "CLK", "tail", width, "stacked"),
        pair("MCN", "hold", "CLK_N", "tail", width, "stacked"),
        pair("MD", "Q_N", "D", "track", width, "stacked"),
        pair("MDN", "Q", "D_N", "track", width, "stacked"),
        pair("MH", "Q_N", "Q", "hold", holding, "holding"),
        pair("MHN", "Q", "Q_N", "hold", holding, "holding"),
        Device("RQ", "rppd", ("VDD", "Q", "VSS"), w=buf.LOAD_W, l=buf.LOAD_L, role="load"),
        Device("RQN", "rppd", ("VDD", "Q_N", "VSS"), w=buf.LOAD_W, l=buf.LOAD_L, role="load"),
        Device("TP", "ptap1", ("VSS", "VSS")),
        Device("TN", "ntap1", ("VDD", "VDD")),
    ]
    return Cell(
        name=NAME,
        sites=floorplan(NAME, devices, template)["sites"],
        devices=devices,
        pins=[Pin("D", "input", "D_N"), Pin("CLK", "input", "CLK_N"), Pin("Q", "output", "Q_N")],
        function={"Q": "IQ"},
        latch={"enable": "CLK", "data_in": "D"},
        tails=1,
        load=buf.describe().load,
        layout=draw,
    )


# the latch is the carry cell's multiplexer with select CLK, data D and the outputs fed back as the other data
NAMES = {"T": "MT", "S": "MC", "SN": "MCN", "AN": "MDN", "A": "MD", "BN": "MHN", "B": "MH"}
# Metal3 runs: the data from its pins to the tracking gates, the outputs back to the holding
# gates. Q's run reaches MH at the far end, so Q_N's shorter run takes the level beside D's
# to even out the outputs' wiring.
RUNS = {"D": 2.74, "Q_N": 3.16, "Q": 3.58, "D_N": 4.00}
# data pins, in tracks from the clock pin
DATA_PIN = 3


def floorplan(cell, devices, template):
    return mux.single(cell, devices, NAMES, template)


def draw(cell, template):
    component = layout.new(cell.name)
    layout.frame(component, cell, template)
    plan = floorplan(cell.name, cell.devices, template)
    drawn = mux.draw(component, template, mux.by_role(cell.name, cell.devices, NAMES), plan, RUNS)

    # data pins over the clock strip, right of CLK_N
    for net, step in (("D", DATA_PIN), ("D_N", DATA_PIN + 1)):
        x = template.track_x(drawn.select_track + step)
        y = RUNS[net]
        if not x < drawn.gates[net]:
            raise ValueError(f"{cell.name}: the pin of {net} at x = {x:.2f} is not left of its gate")
        mux.run(component, y, x, drawn.gates[net])
        layout.via2(component, x, y)
        layout.pin(component, net, "Metal2", x - 0.1, y - 0.1, x + 0.1, mux.PIN_TOP)

    # holding gates back to the output pins
    for net, x in (("Q", drawn.output_x), ("Q_N", drawn.complement_x)):
        y = RUNS[net]
        mux.run(component, y, x, drawn.gates[net])
        layout.via2(component, x, y)
    return component


def cells():
    return [describe()]
