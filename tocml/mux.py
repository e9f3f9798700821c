"""Floor plan and drawing of a two-level multiplexer on one unit tail, as the carry cell and the latch use it.

From the left, the multiplexer holds its tail, the select strip (S and SN on a shared middle
column), the strip of AN and A on the high node, and the strip of BN and B on the other node.
AN and BN drain the output, A and B its complement.
"""

import math
from dataclasses import dataclass

from cells import buf
from tocml import layout
from tocml.devices import DescriptionError

ROLES = ("T", "S", "SN", "AN", "A", "BN", "B")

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
PIN_TOP = 5.82


@dataclass
class Drawn:
    # the x of each data gate's contact, by its net (the last where a net drives two) and by its role
    gates: dict
    select_track: int
    output_x: float
    complement_x: float
    contacts: dict
    select_x: float
    select_n_x: float


def by_role(cell, devices, names):
    """The device of each role in ROLES, found by the name that names gives it."""
    named = {device.name: device for device in devices}
    missing = [names[role] for role in ROLES if names[role] not in named]
    if missing:
        raise DescriptionError(f"{cell}: the multiplexer has no device {', '.join(missing)}")
    return {role: named[names[role]] for role in ROLES}


def sites(x, site):
    return math.ceil(x / site - 1e-6)


def strip_width(pair):
    return 2 * pair.ng * (pair.l + COLUMN_GAP) + 2 * COLUMN_INSET


def floorplan(tail, pair, other, site, margin=MARGIN):
    """Left edges of Activ of the tail and the three strips, unsnapped, and the right end of the last strip.

    pair is a device of the select and high strips, other one of the other strip, and margin
    the space from the cell's left edge to the tail.
    """
    for device in (pair, other):
        if device.ng % 2:
            raise ValueError(f"{device.name}: ng = {device.ng}; two pairs share a strip only with an even finger count")
    tail_pitch = tail.l + COLUMN_GAP
    pair_pitch = pair.l + COLUMN_GAP
    strip = strip_width(pair)

    plan = {"tail": margin}
    # the select strip's middle column lies on a site edge, so that the select contacts either side of it fall on tracks
    first = margin + tail.ng * tail_pitch + 2 * COLUMN_INSET + GAP + COLUMN_INSET + pair.ng * pair_pitch
    middle = sites(first, site) * site
    plan["select"] = middle - COLUMN_INSET - pair.ng * pair_pitch
    plan["high"] = plan["select"] + strip + GAP
    plan["other"] = plan["high"] + strip + GAP
    plan["end"] = plan["other"] + strip_width(other)
    return plan


# A cell of one multiplexer stands its tail 0.19 um from the left edge, not the carry cell's 0.3 um. This
# moves the select strip's middle column onto the site edge before and saves a site, and two such cells
# back to back still keep 0.38 um between their Activ (Act.b is 0.21 um).
SINGLE_MARGIN = 0.19


def single(cell, devices, names, template):
    """Left edges of Activ of the tail and the three strips of a cell of one multiplexer, and its sites;
    names gives the device of each role."""
    site = template.site_width
    found = by_role(cell, devices, names)
    plan = floorplan(found["T"], found["S"], found["B"], site, SINGLE_MARGIN)
    end = plan.pop("end")
    plan = {key: layout.snap(value) for key, value in plan.items()}
    plan["sites"] = sites(end + MARGIN, site)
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


def run(component, y, x0, x1):
    """A Metal3 run at y from one via pad to another."""
    layout.rect(component, "Metal3", min(x0, x1) - 0.145, y - 0.1, max(x0, x1) + 0.145, y + 0.1)


def draw(component, template, roles, plan, runs, shift=0.0):
    """One multiplexer, shifted right by shift.

    roles gives the device of each role in ROLES. Each data gate gets a contact on the track
    nearest its bar's middle and a stub up or down to the Metal3 level that runs gives for its net.
    """
    track = template.track_x
    pitch = template["tracks"]["pitch_x"]
    offset = template["tracks"]["offset_x"]
    bar_mid = (buf.BAR_BOTTOM + buf.BAR_TOP) / 2
    n = roles["S"].ng
    m = roles["B"].ng
    output, complement = roles["AN"].nets[0], roles["A"].nets[0]

    # devices: the tail, then three strips of two devices each
    places = {
        "T": plan["tail"],
        "S": plan["select"],
        "SN": plan["select"] + n * (roles["S"].l + COLUMN_GAP),
        "AN": plan["high"],
        "A": plan["high"] + n * (roles["A"].l + COLUMN_GAP),
        "BN": plan["other"],
        "B": plan["other"] + m * (roles["B"].l + COLUMN_GAP),
    }
    columns, fingers_of = {}, {}
    for role, x in places.items():
        columns[role], fingers_of[role] = transistor(component, roles[role], shift + x)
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

    # output pins: the output beside AN's last drain, and the complement on the next track. The
    # output's pin rises through the complement's level, so the complement's bus starts at its
    # pin, at least 0.41 um right of the output's pin.
    output_track = math.ceil((high[n - 1] - offset) / pitch - 1e-6)
    output_x, complement_x = track(output_track), track(output_track + 1)
    if output_x > high[n + 1] - 0.41:
        raise ValueError(f"{output}: no track for the output pin between {roles['AN'].name}'s and {roles['A'].name}'s drains")

    # drains: the output from AN and BN on the middle level, the complement from A and B above it
    bus(component, MIDDLE, high[1:n:2] + other[1:m:2])
    bus(component, HIGH, high[n + 1::2] + other[m + 1::2])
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
    for role, x in (("S", select_x), ("SN", select_n_x)):
        gate_contact(component, x)
        layout.pin(component, roles[role].nets[1], "Metal2", x - 0.1, bar_mid - 0.1, x + 0.1, PIN_TOP)

    # data gates: a contact on the track nearest each bar's middle, and a stub to its net's run
    gates, contacts = {}, {}
    taken = {output_track, output_track + 1}
    for role in ("AN", "A", "BN", "B"):
        left, right = fingers_of[role][0][0], fingers_of[role][-1][1]
        index = round(((left + right) / 2 - offset) / pitch)
        if index in taken:
            raise ValueError(f"{output}: the contact of {roles[role].name} falls on an output pin's track")
        taken.add(index)
        x = track(index)
        layout.rect(component, "GatPoly", min(left, x - 0.15), buf.BAR_BOTTOM, max(right, x + 0.15), buf.BAR_TOP)
        gate_contact(component, x)
        net = roles[role].nets[1]
        stub(component, x, bar_mid, runs[net])
        layout.via2(component, x, runs[net])
        gates[net] = x
        contacts[role] = x

    # loads, their output heads on the output pins' tracks
    buf.loads(component, template, output_x, complement_x)
    layout.pin(component, output, "Metal2", output_x - 0.1, MIDDLE - 0.1, output_x + 0.1, buf.LOAD_Y[0] + buf.LOAD_W / 2 + 0.1)
    layout.pin(
        component, complement, "Metal2",
        complement_x - 0.1, HIGH - 0.1, complement_x + 0.1, buf.LOAD_Y[1] + buf.LOAD_W / 2 + 0.1,
    )
    return Drawn(gates, select_track, output_x, complement_x, contacts, select_x, select_n_x)
