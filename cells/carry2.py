"""tocml_carry2_1: the two-input carry cell of the recoded carry scheme, as two multiplexers.

W = B0 ? A1 : B1 and V = A0 ? A1 : B1. Both equal Eq. 2 of the paper, W = A1 (B1 + B0) and
V = A1 (B1 + A0), wherever B1 implies A1 and B0 implies A0, and differ from it on the three
codes with B1 = 1, A1 = 0 and A0 B0 = 0, which such a tree never forms.
"""

import math

from cells import buf
from tocml import layout
from tocml import template as template_module
from tocml.cell import Cell, Pin
from tocml.devices import Device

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
        name="tocml_carry2_1",
        sites=floorplan(devices, template)["sites"],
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


# kit transistors: neighbouring contact columns lie a finger's length plus COLUMN_GAP apart,
# and the end columns lie COLUMN_INSET in from the edges of Activ
COLUMN_GAP = 0.38
COLUMN_INSET = 0.15
# Activ to the cell's edges, and between strips
MARGIN = 0.30
GAP = 0.30

# Metal2 levels in the row: the tail and other links; the high link and the output's bus;
# the complement's bus. The middle level sits as high as the others allow, to keep the
# output's bus away from the other link that runs below it.
LOW, MIDDLE, HIGH = 1.21, 1.78, 2.24
# Metal3 runs of the shared inputs, from the first multiplexer's gates to the second's.
# Each input and its complement lie mirrored about the middle, so that both see the same
# neighbours; the top run stays 0.21 um below the routing track at 4.41.
RUNS = {"A1": 2.74, "B1": 3.16, "B1_N": 3.58, "A1_N": 4.00}
# shared input pins, in tracks from the second multiplexer's select pin
SHARED_PINS = {"A1": -3, "B1": 3}
PIN_TOP = 5.82


def floorplan(devices, template):
    """Left edges of Activ along the first multiplexer, the pitch of the second, and the cell's sites.

    Each multiplexer holds, from the left, its tail, the select strip (S and SN on a shared
    middle column), the strip of AN and A on the high node, and the strip of BN and B.
    """
    site = template.site_width
    tail = next(device for device in devices if device.role == "tail")
    pair = next(device for device in devices if device.role == "stacked")
    if pair.ng % 2:
        raise ValueError(f"{pair.name}: ng = {pair.ng}; two pairs share a strip only with an even finger count")
    tail_pitch = tail.l + COLUMN_GAP
    pair_pitch = pair.l + COLUMN_GAP
    strip = 2 * pair.ng * pair_pitch + 2 * COLUMN_INSET

    def sites(x):
        return math.ceil(x / site - 1e-6)

    plan = {"tail": MARGIN}
    # the select strip's middle column lies on a site edge, so that the select contacts either side of it fall on tracks
    first = MARGIN + tail.ng * tail_pitch + 2 * COLUMN_INSET + GAP + COLUMN_INSET + pair.ng * pair_pitch
    middle = sites(first) * site
    plan["select"] = middle - COLUMN_INSET - pair.ng * pair_pitch
    plan["high"] = plan["select"] + strip + GAP
    plan["other"] = plan["high"] + strip + GAP
    end = plan["other"] + strip
    plan["pitch"] = sites(end + GAP - MARGIN) * site
    plan = {key: layout.snap(value) for key, value in plan.items()}
    plan["sites"] = sites(end + plan["pitch"] + MARGIN)
    return plan


def transistor(component, device, x):
    """One device with its left edge of Activ at x; returns its column centres and its fingers' edges.

    ihp-gdsfactory's nmos refuses a total width over 10 um, so the device is drawn from
    single-finger kit transistors that share their end columns.
    """
    from ihp import cells as kit

    unit = kit.nmos(width=device.finger_w, length=device.l, nf=1)
    pitch = device.l + COLUMN_GAP
    centres = [(left + right) / 2 for left, _, right, _ in sorted(layout.shapes(unit, (8, 0)))]
    left, _, right, _ = layout.shapes(unit, (1, 0))[0]
    drawn = (centres[0], centres[1] - centres[0], right - left)
    if any(abs(a - b) > 1e-6 for a, b in zip(drawn, (COLUMN_INSET, pitch, pitch + 2 * COLUMN_INSET))):
        raise ValueError(f"{device.name}: the kit's transistor no longer has the columns that the floor plan assumes")
    for index in range(device.ng):
        layout.place(component, unit, x + index * pitch, buf.ACTIV_BOTTOM)
    centres = [x + COLUMN_INSET + index * pitch for index in range(device.ng + 1)]
    gates = [(centre + COLUMN_GAP / 2, centre + COLUMN_GAP / 2 + device.l) for centre in centres[:-1]]
    return centres, gates


def gate_contact(component, x):
    y = (buf.BAR_BOTTOM + buf.BAR_TOP) / 2
    layout.rect(component, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    layout.rect(component, "Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    layout.via1(component, x, y)


def bus(component, level, xs):
    for x in xs:
        layout.via1(component, x, level)
    layout.rect(component, "Metal2", min(xs) - 0.1, level - 0.1, max(xs) + 0.1, level + 0.1)


def stub(component, x, y0, y1):
    """Metal2 from y0 to y1, lengthened downwards to the layer's least area."""
    low, high = min(y0, y1) - 0.1, max(y0, y1) + 0.1
    layout.rect(component, "Metal2", x - 0.1, min(low, high - 0.72), x + 0.1, high)


def draw(cell, template):
    component = layout.new(cell.name)
    layout.frame(component, cell, template)
    plan = floorplan(cell.devices, template)
    devices = {device.name: device for device in cell.devices}

    contacts, selects = [], []
    for index, output in enumerate(MULTIPLEXERS):
        gates, select = draw_multiplexer(component, template, devices, output, index * plan["pitch"], plan)
        contacts.append(gates)
        selects.append(select)

    # shared inputs: one Metal3 run each between the two multiplexers' gates
    first, second = contacts
    for net, y in RUNS.items():
        layout.rect(component, "Metal3", first[net] - 0.145, y - 0.1, second[net] + 0.145, y + 0.1)

    # their pins stand over the second multiplexer's select strip, clear of every gate contact
    select = selects[-1]
    for net, offset in SHARED_PINS.items():
        for name, step in ((net, 0), (f"{net}_N", 1)):
            x = template.track_x(select + offset + step)
            y = RUNS[name]
            if not first[name] < x < second[name]:
                raise ValueError(f"{cell.name}: the pin of {name} at x = {x:.2f} is off its run")
            layout.via2(component, x, y)
            layout.pin(component, name, "Metal2", x - 0.1, y - 0.1, x + 0.1, PIN_TOP)
    return component


def draw_multiplexer(component, template, devices, output, shift, plan):
    """One multiplexer, shifted right by shift; returns the x of each data gate's contact, and the select pin's track."""
    track = template.track_x
    pitch = template["tracks"]["pitch_x"]
    offset = template["tracks"]["offset_x"]
    bar_mid = (buf.BAR_BOTTOM + buf.BAR_TOP) / 2
    prefix = f"M{output}"
    pair = devices[prefix + "S"]
    n = pair.ng

    # devices: the tail, then three strips of two devices each
    half = n * (pair.l + COLUMN_GAP)
    places = {
        "T": plan["tail"],
        "S": plan["select"],
        "SN": plan["select"] + half,
        "AN": plan["high"],
        "A": plan["high"] + half,
        "BN": plan["other"],
        "B": plan["other"] + half,
    }
    columns, fingers_of = {}, {}
    for name, x in places.items():
        columns[name], fingers_of[name] = transistor(component, devices[prefix + name], shift + x)
    tail = columns["T"]
    select = columns["S"] + columns["SN"][1:]
    high = columns["AN"] + columns["A"][1:]
    other = columns["BN"] + columns["B"][1:]

    # tail sources to VSS
    for x in tail[0::2]:
        layout.rect(component, "Metal1", x - 0.08, 0.2, x + 0.08, buf.ACTIV_BOTTOM + 0.1)

    # sources of each strip down to its own bus under the row: tail, high and other node
    for strip in (select, high, other):
        for x in strip[0::2]:
            layout.rect(component, "Metal1", x - 0.08, buf.TAIL_BUS[0], x + 0.08, buf.ACTIV_BOTTOM + 0.1)
        layout.rect(component, "Metal1", strip[0] - 0.08, buf.TAIL_BUS[0], strip[-1] + 0.08, buf.TAIL_BUS[1])

    # links on Metal2: tail drain to the select strip, and the select drains to the data strips
    bus(component, LOW, [tail[1], select[0]])
    bus(component, MIDDLE, select[1:n:2] + [high[0]])
    bus(component, LOW, select[n + 1::2] + [other[0]])

    # output pins: W beside AN's last drain, and W_N on the next track. W's pin rises through
    # W_N's level, so W_N's bus starts at its pin, at least 0.41 um right of W's pin.
    output_track = math.ceil((high[n - 1] - offset) / pitch - 1e-6)
    output_x, complement_x = track(output_track), track(output_track + 1)
    if output_x > high[n + 1] - 0.41:
        raise ValueError(f"{output}: no track for the output pin between AN's and A's drains")

    # drains: W from AN and BN on the middle level, W_N from A and B above it
    bus(component, MIDDLE, high[1:n:2] + other[1:n:2])
    bus(component, HIGH, high[n + 1::2] + other[n + 1::2])
    # each pin joins its nearest drain as tall as the via pads, so that no notch is left between them
    for x, drain, level in ((output_x, high[n - 1], MIDDLE), (complement_x, high[n + 1], HIGH)):
        layout.rect(component, "Metal2", min(x, drain) - 0.1, level - 0.145, max(x, drain) + 0.1, level + 0.145)

    # tail gate to VBN, from a contact over its first finger, clear of the tail link
    first = fingers_of["T"][0]
    vbn_x = (first[0] + first[1]) / 2
    layout.rect(component, "GatPoly", first[0], buf.BAR_BOTTOM, fingers_of["T"][-1][1], buf.BAR_TOP)
    gate_contact(component, vbn_x)
    vbn_y = template.track_y(template["bias"]["vbn_track"])
    layout.rect(component, "Metal2", vbn_x - 0.1, vbn_y - 0.1, vbn_x + 0.1, bar_mid + 0.1)
    layout.via2(component, vbn_x, vbn_y)

    # select gates: the bars meet over the middle column, 0.18 apart, with a contact and pin each side
    middle = select[n]
    select_track = round((middle - pitch / 2 - offset) / pitch)
    select_x, select_n_x = track(select_track), track(select_track + 1)
    layout.rect(component, "GatPoly", fingers_of["S"][0][0], buf.BAR_BOTTOM, select_x + 0.15, buf.BAR_TOP)
    layout.rect(component, "GatPoly", select_n_x - 0.15, buf.BAR_BOTTOM, fingers_of["SN"][-1][1], buf.BAR_TOP)
    for name, x in (("S", select_x), ("SN", select_n_x)):
        gate_contact(component, x)
        layout.pin(component, devices[prefix + name].nets[1], "Metal2", x - 0.1, bar_mid - 0.1, x + 0.1, PIN_TOP)

    # data gates: a contact on the track nearest each bar's middle, and a stub to the input's run
    contacts = {}
    taken = {output_track, output_track + 1}
    for name in ("AN", "A", "BN", "B"):
        left, right = fingers_of[name][0][0], fingers_of[name][-1][1]
        index = round(((left + right) / 2 - offset) / pitch)
        if index in taken:
            raise ValueError(f"{output}: the contact of {prefix}{name} falls on an output pin's track")
        taken.add(index)
        x = track(index)
        layout.rect(component, "GatPoly", min(left, x - 0.15), buf.BAR_BOTTOM, max(right, x + 0.15), buf.BAR_TOP)
        gate_contact(component, x)
        net = devices[prefix + name].nets[1]
        stub(component, x, bar_mid, RUNS[net])
        layout.via2(component, x, RUNS[net])
        contacts[net] = x

    # loads, their output heads on the output pins' tracks
    buf.loads(component, template, output_x, complement_x)
    layout.pin(component, output, "Metal2", output_x - 0.1, MIDDLE - 0.1, output_x + 0.1, buf.LOAD_Y[0] + buf.LOAD_W / 2 + 0.1)
    layout.pin(
        component, f"{output}_N", "Metal2",
        complement_x - 0.1, HIGH - 0.1, complement_x + 0.1, buf.LOAD_Y[1] + buf.LOAD_W / 2 + 0.1,
    )
    return contacts, select_track


def cells():
    return [describe()]
