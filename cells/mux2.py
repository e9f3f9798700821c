"""tocml_mux2_1: Y = S ? A1 : A0, one two-level multiplexer on one unit tail.

The select pair S is the lower level. S steers the tail into the pair of A1 and S_N into the
pair of A0. The AND2 and the XOR2 are this multiplexer with other nets on its upper gates, so
the description and the drawing of all three live here.
"""

from cells import buf
from tocml import layout, mux
from tocml import template as template_module
from tocml.cell import Cell, Pin
from tocml.devices import Device


def describe_gate(name, select, gates, inputs, function, draw, width=None, role="stacked"):
    """One multiplexer with select pair `select` and the gate nets of its upper devices in `gates`
    ({role: net} for AN and A, the pair that S selects, and BN and B, the pair that S_N selects;
    AN and BN drain Y, A and B drain Y_N). Its pairs are `width` wide, the template's stacked width unless
    given, and `role` names the template item that they must equal."""
    template = template_module.load()
    width = width or template["bias_point"]["stacked_pair_w"]
    devices = multiplexer(select, gates, width, role)
    return Cell(
        name=name,
        sites=floorplan(name, devices, template)["sites"],
        devices=devices,
        pins=[Pin(pin, "input", f"{pin}_N") for pin in inputs] + [Pin("Y", "output", "Y_N")],
        function=function,
        tails=1,
        load=buf.describe().load,
        layout=draw,
    )


def multiplexer(select, gates, width, role):
    fingers = round(width / 2.0)

    def pair(name, drain, gate, source):
        return Device(f"M{name}", "sg13_lv_nmos", (drain, gate, source, "VSS"), w=width, l=0.13, ng=fingers, role=role)

    return [
        Device("MT", "sg13_lv_nmos", ("tail", "VBN", "VSS", "VSS"), w=4.0, l=0.5, ng=2, role="tail"),
        pair("S", "high", select, "tail"),
        pair("SN", "other", f"{select}_N", "tail"),
        pair("AN", "Y", gates["AN"], "high"),
        pair("A", "Y_N", gates["A"], "high"),
        pair("BN", "Y", gates["BN"], "other"),
        pair("B", "Y_N", gates["B"], "other"),
        Device("RY", "rppd", ("VDD", "Y", "VSS"), w=buf.LOAD_W, l=buf.LOAD_L, role="load"),
        Device("RYN", "rppd", ("VDD", "Y_N", "VSS"), w=buf.LOAD_W, l=buf.LOAD_L, role="load"),
        Device("TP", "ptap1", ("VSS", "VSS")),
        Device("TN", "ntap1", ("VDD", "VDD")),
    ]


NAMES = {role: f"M{role}" for role in mux.ROLES}


def floorplan(cell, devices, template):
    return mux.single(cell, devices, NAMES, template)


def draw_gate(cell, template, runs, pins):
    """The multiplexer, and a Metal3 run at the level that `runs` gives each upper gate net, from that net's
    pin to the farthest of its gates. `pins` gives each such net's pin in tracks from the select pin; a net
    of the select pair rides on its select pin instead."""
    component = layout.new(cell.name)
    layout.frame(component, cell, template)
    plan = floorplan(cell.name, cell.devices, template)
    roles = mux.by_role(cell.name, cell.devices, NAMES)
    drawn = mux.draw(component, template, roles, plan, runs)
    select = roles["S"].nets[1]
    riding = {select: drawn.select_x, f"{select}_N": drawn.select_n_x}

    for net, y in runs.items():
        reached = [x for role, x in drawn.contacts.items() if roles[role].nets[1] == net]
        if not reached:
            raise ValueError(f"{cell.name}: the run of {net} reaches no gate")
        if net in riding:
            x = riding[net]
            # the select pin starts at the gate bar's middle; it reaches down to a run below it
            layout.rect(component, "Metal2", x - 0.1, y - 0.145, x + 0.1, (buf.BAR_BOTTOM + buf.BAR_TOP) / 2)
        else:
            x = template.track_x(drawn.select_track + pins[net])
            layout.pin(component, net, "Metal2", x - 0.1, y - 0.1, x + 0.1, mux.PIN_TOP)
        if not x < min(reached):
            raise ValueError(f"{cell.name}: the pin of {net} at x = {x:.2f} is not left of its gates")
        mux.run(component, y, x, max(reached))
        layout.via2(component, x, y)
    return component


# the upper gates: A1 on the pair that S selects, A0 on the other
GATES = {"AN": "A1_N", "A": "A1", "BN": "A0_N", "B": "A0"}
# Metal3 levels, as in the carry cell, whose multiplexers these are
RUNS = {"A1": 2.74, "A0": 3.16, "A0_N": 3.58, "A1_N": 4.00}
# data pins, in tracks from the select pin: A1's pair right of S_N, A0's left of S
PINS = {"A1": 3, "A1_N": 4, "A0": -3, "A0_N": -2}


def describe(width=None):
    return describe_gate("tocml_mux2_1", "S", GATES, ("A0", "A1", "S"), {"Y": "(S & A1) | (!S & A0)"}, draw, width)


def draw(cell, template):
    return draw_gate(cell, template, RUNS, PINS)


def cells():
    return [describe()]
