"""tocml_carry2_1: the two-input carry cell of the recoded carry scheme, as two multiplexers.

W = B0 ? A1 : B1 and V = A0 ? A1 : B1. Both equal Eq. 2 of the paper, W = A1 (B1 + B0) and
V = A1 (B1 + A0), wherever B1 implies A1 and B0 implies A0, and differ from it on the three
codes with B1 = 1, A1 = 0 and A0 B0 = 0, which such a tree never forms.
"""

from cells import buf
from tocml import layout, mux
from tocml import template as template_module
from tocml.cell import Cell, Pin
from tocml.devices import Device

NAME = "tocml_carry2_1"
FUNCTION = {"W": "A1 & (B1 | B0)", "V": "A1 & (B1 | A0)"}
MULTIPLEXERS = {"W": "B0", "V": "A0"}


def multiplexer(output, select, width, fingers):
    """One two-level multiplexer: the select pair below, the pairs of A1 and B1 above, one unit tail."""
    prefix = f"M{output}"
    low = output.lower()
    tail, high, other = f"{low}_tail", f"{low}_a", f"{low}_b"

    def pair(name, drain, gate, source):
        return Device(name, "sg13_lv_nmos", (drain, gate, source, "VSS"), w=width, l=0.13, ng=fingers, role="stacked")

    return [
        Device(f"{prefix}T", "sg13_lv_nmos", (tail, "VBN", "VSS", "VSS"), w=4.0, l=0.5, ng=2, role="tail"),
        # the select passes A1 while it is 1 and B1 while it is 0
        pair(f"{prefix}S", high, select, tail),
        pair(f"{prefix}SN", other, f"{select}_N", tail),
        pair(f"{prefix}A", f"{output}_N", "A1", high),
        pair(f"{prefix}AN", output, "A1_N", high),
        pair(f"{prefix}B", f"{output}_N", "B1", other),
        pair(f"{prefix}BN", output, "B1_N", other),
        Device(f"R{output}", "rppd", ("VDD", output, "VSS"), w=buf.LOAD_W, l=buf.LOAD_L, role="load"),
        Device(f"R{output}N", "rppd", ("VDD", f"{output}_N", "VSS"), w=buf.LOAD_W, l=buf.LOAD_L, role="load"),
    ]


def describe(width=None):
    template = template_module.load()
    width = width or template["bias_point"]["stacked_pair_w"]
    fingers = round(width / 2.0)
    devices = []
    for output, select in MULTIPLEXERS.items():
        devices += multiplexer(output, select, width, fingers)
    devices += [Device("TP", "ptap1", ("VSS", "VSS")), Device("TN", "ntap1", ("VDD", "VDD"))]
    return Cell(
        name=NAME,
        sites=floorplan(NAME, devices, template)["sites"],
        devices=devices,
        pins=[
            Pin("A1", "input", "A1_N"),
            Pin("B1", "input", "B1_N"),
            Pin("A0", "input", "A0_N"),
            Pin("B0", "input", "B0_N"),
            Pin("W", "output", "W_N"),
            Pin("V", "output", "V_N"),
        ],
        function=dict(FUNCTION),
        tails=2,
        load=buf.describe().load,
        layout=draw,
    )


# Metal3 runs of the shared inputs, from the first multiplexer's gates to the second's.
# Each input and its complement lie mirrored about the middle, so that both see the same
# neighbours; the top run stays 0.21 um below the routing track at 4.41.
RUNS = {"A1": 2.74, "B1": 3.16, "B1_N": 3.58, "A1_N": 4.00}
# shared input pins, in tracks from the second multiplexer's select pin
SHARED_PINS = {"A1": -3, "B1": 3}


def names(output):
    return {role: f"M{output}{role}" for role in mux.ROLES}


def floorplan(cell, devices, template):
    """Left edges of Activ along the first multiplexer, the pitch of the second, and the cell's sites."""
    site = template.site_width
    # look up both multiplexers here, so that a missing device is reported while the cell is described
    first, *_ = [mux.by_role(cell, devices, names(output)) for output in MULTIPLEXERS]
    plan = mux.floorplan(first["T"], first["S"], first["B"], site)
    end = plan.pop("end")
    plan["pitch"] = mux.sites(end + mux.GAP - mux.MARGIN, site) * site
    plan = {key: layout.snap(value) for key, value in plan.items()}
    plan["sites"] = mux.sites(end + plan["pitch"] + mux.MARGIN, site)
    return plan


def draw(cell, template):
    component = layout.new(cell.name)
    layout.frame(component, cell, template)
    plan = floorplan(cell.name, cell.devices, template)

    drawn = []
    for index, output in enumerate(MULTIPLEXERS):
        roles = mux.by_role(cell.name, cell.devices, names(output))
        drawn.append(mux.draw(component, template, roles, plan, RUNS, index * plan["pitch"]))

    # shared inputs: one Metal3 run each between the two multiplexers' gates
    first, second = (each.gates for each in drawn)
    for net, y in RUNS.items():
        mux.run(component, y, first[net], second[net])

    # their pins stand over the second multiplexer's select strip, clear of every gate contact
    select = drawn[-1].select_track
    for net, offset in SHARED_PINS.items():
        for name, step in ((net, 0), (f"{net}_N", 1)):
            x = template.track_x(select + offset + step)
            y = RUNS[name]
            if not first[name] < x < second[name]:
                raise ValueError(f"{cell.name}: the pin of {name} at x = {x:.2f} is off its run")
            layout.via2(component, x, y)
            layout.pin(component, name, "Metal2", x - 0.1, y - 0.1, x + 0.1, mux.PIN_TOP)
    return component


def cells():
    return [describe()]
