"""tocml_bias_1: replica bias for VBN, with power-down on PDN."""

from tocml import layout
from tocml.cell import Cell
from tocml.devices import Device

UNIT_W = 0.5
UNIT_L = 5.63
DIVIDER_UNITS = 10
TOP_UNITS = 3
BIAS_UNITS = 4


def nmos(name, d, g, s, w, l, ng=1, role=""):
    return Device(name, "sg13_lv_nmos", (d, g, s, "VSS"), w=w, l=l, ng=ng, role=role)


def pmos(name, d, g, s, w, l, ng=1):
    return Device(name, "sg13_lv_pmos", (d, g, s, "VDD"), w=w, l=l, ng=ng)


def chain(prefix, start, end, units, tap=None):
    """rppd units in series from start to end; tap names the node after that many units."""
    nodes = [start] + [f"{prefix.lower()}{index}" for index in range(1, units)] + [end]
    if tap:
        nodes[tap[0]] = tap[1]
    return [
        Device(f"{prefix}{index + 1}", "rppd", (nodes[index], nodes[index + 1], "VSS"), w=UNIT_W, l=UNIT_L, role="unit")
        for index in range(units)
    ]


def describe():
    devices = [
        # replica of the deepest stack
        Device("RL", "rppd", ("VDD", "rep", "VSS"), w=UNIT_W, l=UNIT_L, role="load"),
        nmos("MRU", "rep", "VDD", "rmid", 8.0, 0.13, 4, "pair"),
        nmos("MRL", "rmid", "VDD", "rtail", 8.0, 0.13, 4, "pair"),
        nmos("MRT", "rtail", "VBN", "VSS", 4.0, 0.5, 2, "tail"),
        # reference at 0.70 VDD; the foot switch is wide, because 0.3 of its drop is lost from the reference
        *chain("RD", "VDD", "dbot", DIVIDER_UNITS, tap=(TOP_UNITS, "ref")),
        nmos("MSD", "dbot", "PDN", "VSS", 16.0, 0.13, 8),
        # amplifier bias from rppd, so there is no zero-current state
        *chain("RB", "VDD", "nb", BIAS_UNITS),
        nmos("MSB", "nb", "PDN", "bd", 2.0, 0.5),
        nmos("MB", "bd", "bd", "VSS", 4.0, 1.0, 2),
        nmos("MBT", "ct", "bd", "VSS", 2.0, 1.0),
        # symmetric amplifier: both input drains sit on diodes, so the pair sees equal drain voltages
        nmos("M1", "d1", "ref", "ct", 8.0, 2.0, 4),
        nmos("M2", "d2", "rep", "ct", 8.0, 2.0, 4),
        pmos("MSP", "ps", "pdnb", "VDD", 4.0, 0.13, 2),
        pmos("P1", "d1", "d1", "ps", 8.0, 2.0, 4),
        pmos("P2", "d2", "d2", "ps", 8.0, 2.0, 4),
        pmos("P3", "n3", "d1", "ps", 4.0, 2.0, 2),
        pmos("P4", "VBN", "d2", "ps", 4.0, 2.0, 2),
        nmos("N3", "n3", "n3", "VSS", 0.8, 4.0),
        nmos("N4", "VBN", "n3", "VSS", 0.8, 4.0),
        # VBN capacitor and standby pull-down
        nmos("MC", "VSS", "VBN", "VSS", 12.0, 4.0, 6),
        nmos("MC2", "VSS", "VBN", "VSS", 12.0, 4.0, 6),
        nmos("MPD", "VBN", "pdnb", "VSS", 1.0, 0.5),
        pmos("MIP", "pdnb", "PDN", "VDD", 1.0, 0.13),
        nmos("MIN", "pdnb", "PDN", "VSS", 0.5, 0.13),
        Device("TP", "ptap1", ("VSS", "VSS")),
        Device("TN", "ntap1", ("VDD", "VDD")),
    ]
    return Cell(
        name="tocml_bias_1",
        sites=222,
        devices=devices,
        pins=[],
        tails=1,
        load=3000.0,
        kind="bias",
        drives=("VBN",),
        layout=draw,
    )


# NMOS row with its gate bars above it, and above them the rppd units on the left and the
# PMOS row on the right, whose gate bars lie below it, in um
ACTIV_BOTTOM = 1.10
BAR = (3.28, 3.62)
PMOS_BOTTOM = 4.32
PMOS_BAR = (3.81, 4.15)
ROWS = (4.05, 4.95)
RESISTOR_X = 2.56
RESISTOR_PITCH = 6.70
RMID_BUS = (0.67, 0.87)
# the replica's current and the divider's reach their drains in Metal1 from the rppd heads,
# with no via on the way, and the amplifier senses rep at RL's head, where no current flows
HEAD_BUS = (3.30, 3.60)
HEAD_STRAPS = {"rep": ("MRU", "RL", "left"), "dbot": ("MSD", "RD10", "left")}
# Metal3 runs: four over the NMOS row, kept 0.22 um clear of the wide VBN track below
# them, and one over the PMOS row
RUNS = (1.52, 1.96, 2.40, 2.84, 5.32)
# a PMOS column reaches a lower run by a Metal2 drop from a Via1 this far above its Activ
DROP = 0.20

# devices along the two rows: name, left edge of Activ
PLACES = [
    ("MRU", 0.60), ("MRL", 3.28), ("MRT", 5.96), ("MSD", 8.32), ("M2", 13.04), ("M1", 23.20),
    ("MBT", 33.36), ("MB", 35.38), ("MSB", 38.78), ("N3", 40.30), ("N4", 45.32), ("MPD", 50.34),
    ("MIN", 51.86), ("MC", 53.01), ("MC2", 79.29),
    ("MIP", 57.00), ("MSP", 58.15), ("P3", 59.81), ("P1", 65.21), ("P2", 75.37), ("P4", 85.53),
]

# rppd slots as (row, column). RL and RD1 meet at one VDD strap, so that no rail lies
# between the replica's load and the divider
SLOTS = {
    "RL": (1, 0), "RD1": (1, 1), "RD2": (1, 2), "RD3": (1, 3), "RD4": (1, 4), "RD5": (1, 5),
    "RD6": (0, 5), "RD7": (0, 4), "RD8": (0, 3), "RD9": (0, 2), "RD10": (0, 1),
    "RB1": (1, 6), "RB2": (1, 7), "RB3": (0, 7), "RB4": (0, 6),
}


def parts(kit, device):
    """Kit devices that together draw one device, each with its x offset.

    ihp-gdsfactory refuses a total width over 10 um, though the models limit only the
    finger, so a wider device is drawn as equal parts that share their end columns.
    """
    from ihp.tech import TECH

    pmos = device.kind.endswith("pmos")
    make, limit = (kit.pmos, TECH.pmos_max_width) if pmos else (kit.nmos, TECH.nmos_max_width)
    count = 1
    while device.w / count > limit or device.ng % count:
        count += 1
    part = make(width=device.w / count, length=device.l, nf=device.ng // count)
    left, _, right, _ = layout.shapes(part, (1, 0))[0]
    # parts overlap by one source or drain column of 0.30 um
    step = right - left - 0.30
    return [(part, index * step) for index in range(count)]


def draw(cell, template):
    from ihp import cells as kit

    component = layout.new(cell.name)
    layout.frame(component, cell, template)
    track = template.track_y
    height = template.height
    rail = height - template["rails"]["width"] / 2
    devices = {device.name: device for device in cell.devices}

    def is_pmos(name):
        return devices[name].kind.endswith("pmos")

    # devices
    columns, fingers, bottoms, tops = {}, {}, {}, {}
    for name, x in PLACES:
        device = devices[name]
        bottom = PMOS_BOTTOM if is_pmos(name) else ACTIV_BOTTOM
        found, gates = set(), set()
        for part, offset in parts(kit, device):
            layout.place(component, part, x + offset, bottom)
            found |= {round(x + offset + (left + right) / 2, 4) for left, _, right, _ in layout.shapes(part, (8, 0))}
            gates |= {(round(x + offset + left, 4), round(x + offset + right, 4)) for left, _, right, _ in layout.shapes(part, (5, 0))}
        columns[name], fingers[name] = sorted(found), sorted(gates)
        bottoms[name], tops[name] = bottom, bottom + device.finger_w

    def stripe(x, y0, y1):
        layout.rect(component, "Metal1", x - 0.08, y0, x + 0.08, y1)

    def drop(x, y0, y):
        layout.via1(component, x, y0)
        layout.rect(component, "Metal2", x - 0.1, y - 0.1, x + 0.1, y0 + 0.1)
        layout.via2(component, x, y)

    segments = {}

    def tap(net, x, index):
        segments.setdefault((net, index), []).append(x)

    # source and drain columns
    rmid, buses = [], {}
    for name, _ in PLACES:
        device = devices[name]
        drain, _, source, _ = device.nets
        bottom, top = bottoms[name], tops[name]
        for index, x in enumerate(columns[name]):
            net = source if index % 2 == 0 else drain
            if net == "VSS":
                stripe(x, 0.2, bottom + 0.1)
            elif net == "VDD":
                stripe(x, top - 0.1, rail + 0.1)
            elif net == "rmid":
                stripe(x, RMID_BUS[0], bottom + 0.1)
                rmid.append(x)
            elif HEAD_STRAPS.get(net, (None,))[0] == name:
                stripe(x, top - 0.1, HEAD_BUS[1])
                buses.setdefault(net, []).append(x)
            else:
                index_y = ROUTE[net]
                y = track(template["bias"]["vbn_track"]) if index_y == "VBN" else RUNS[index_y]
                if is_pmos(name) and y < bottom:
                    drop(x, bottom + DROP, y)
                else:
                    if y - 0.15 < bottom:
                        stripe(x, y - 0.15, bottom + 0.1)
                    if y + 0.15 > top:
                        stripe(x, top - 0.1, y + 0.15)
                    layout.via_stack(component, x, y)
                tap(net, x, index_y)
    layout.rect(component, "Metal1", min(rmid) - 0.08, RMID_BUS[0], max(rmid) + 0.08, RMID_BUS[1])

    # gate bars; a pad either ties to a drain beside it, or carries a via to Metal2
    for names, pad, action in GATES:
        bar = PMOS_BAR if is_pmos(names[0]) else BAR
        bar_mid = sum(bar) / 2
        left = min(fingers[name][0][0] for name in names)
        right = max(fingers[name][-1][1] for name in names)
        if isinstance(pad, tuple):
            owner, where = pad
            first = fingers[owner][0]
            x = columns[owner][where] if isinstance(where, int) else (first[0] + first[1]) / 2 + where
        else:
            x = pad
        left, right = min(left, x - 0.15), max(right, x + 0.15)
        layout.rect(component, "GatPoly", left, bar[0], right, bar[1])
        for name in names:
            if is_pmos(name):
                reach = bottoms[name] - 0.18
                if reach > bar[1]:
                    for finger in fingers[name]:
                        layout.rect(component, "GatPoly", finger[0], bar[1] - 0.01, finger[1], reach + 0.01)
            else:
                reach = tops[name] + 0.18
                if reach < bar[0]:
                    for finger in fingers[name]:
                        layout.rect(component, "GatPoly", finger[0], reach - 0.01, finger[1], bar[0] + 0.01)
        layout.rect(component, "Cont", x - 0.08, bar_mid - 0.08, x + 0.08, bar_mid + 0.08)
        layout.rect(component, "Metal1", x - 0.15, bar_mid - 0.16, x + 0.15, bar_mid + 0.16)
        kind, target = action
        if kind == "drain":
            owner = pad[0]
            if is_pmos(owner):
                stripe(x, bar_mid, bottoms[owner] + 0.1)
            else:
                stripe(x, tops[owner] - 0.1, bar_mid)
            continue
        layout.via1(component, x, bar_mid)
        if kind == "rail":
            layout.rect(component, "Metal2", x - 0.1, bar_mid - 0.1, x + 0.1, rail + 0.24)
            layout.via1(component, x, rail + 0.14)
        else:
            if target == "VBN":
                y = track(template["bias"]["vbn_track"])
            else:
                y = track(target) if kind == "up" else RUNS[target]
            layout.rect(component, "Metal2", x - 0.1, min(y, bar_mid) - 0.1, x + 0.1, max(y, bar_mid) + 0.1)
            layout.via2(component, x, y)
            if kind == "net":
                tap(GATE_NETS[names[0]], x, target)

    # rppd units in two rows, joined end to end in Metal1
    unit = kit.rppd(dx=UNIT_W, dy=UNIT_L)
    heads = sorted(layout.shapes(unit, (8, 0)), key=lambda box: box[1])
    near = (heads[0][1] + heads[0][3]) / 2
    far = (heads[1][1] + heads[1][3]) / 2
    centres = [row + UNIT_W / 2 for row in ROWS]
    ends = {}
    for name, (row, column) in SLOTS.items():
        x = RESISTOR_X + column * RESISTOR_PITCH
        layout.place(component, unit, x, ROWS[row] + UNIT_W, angle=-90)
        ends[name] = (x + near, x + far, centres[row])
    for layer in ((111, 0), (14, 0)):
        left, bottom, right, top = layout.shapes(unit, layer)[0]
        layout.rect(
            component, layer,
            RESISTOR_X + bottom, ROWS[0] + UNIT_W - right,
            RESISTOR_X + 7 * RESISTOR_PITCH + top, ROWS[1] + UNIT_W - left,
        )

    def head(name, side):
        left, right, y = ends[name]
        return (left if side == "left" else right), y

    for first, second, sides in JOINS:
        (x0, y0), (x1, y1) = head(first, sides[0]), head(second, sides[1])
        layout.rect(component, "Metal1", min(x0, x1) - 0.15, min(y0, y1) - 0.23, max(x0, x1) + 0.15, max(y0, y1) + 0.23)

    # drains strapped up to their rppd heads
    for net, xs in buses.items():
        _, unit_name, side = HEAD_STRAPS[net]
        x, y = head(unit_name, side)
        layout.rect(component, "Metal1", min(xs + [x]) - 0.08, HEAD_BUS[0], max(xs + [x]) + 0.08, HEAD_BUS[1])
        layout.rect(component, "Metal1", x - 0.15, HEAD_BUS[0], x + 0.15, y)

    # resistor ends: VDD straps, and Metal2 drops to the row's runs
    for name, side, action in ENDS:
        x, y = head(name, side)
        if name == "RD3":
            x = (x + head("RD4", "left")[0]) / 2
        if action == "up":
            layout.rect(component, "Metal1", x - 0.15, y, x + 0.15, rail)
        else:
            net, index = action
            target = RUNS[index]
            layout.via1(component, x, y)
            layout.rect(component, "Metal2", x - 0.1, target - 0.1, x + 0.1, y + 0.1)
            layout.via2(component, x, target)
            tap(net, x, index)

    # Metal3 runs
    for (net, index), xs in segments.items():
        if net == "VBN":
            continue
        y = RUNS[index]
        layout.rect(component, "Metal3", min(xs) - 0.15, y - 0.1, max(xs) + 0.15, y + 0.1)

    pmos = [name for name, _ in PLACES if is_pmos(name)]
    pmos_well(component, template, min(columns[name][0] for name in pmos) - 0.15, max(columns[name][-1] for name in pmos) + 0.15)
    return component


def pmos_well(component, template, left, right):
    """NWell over the PMOS row from left to right (the edges of its Activ), joined to the template's
    band, and one implant over every PMOS."""
    layout.rect(component, "NWell", left - 0.31, PMOS_BOTTOM - 0.31, right + 0.31, template["wells"]["nwell_bottom"] + 0.1)
    layout.rect(component, "pSD", left - 0.18, PMOS_BOTTOM - 0.3, right + 0.18, PMOS_BOTTOM + 2.3)


# Metal3 run of each routed net; VBN takes its own track
ROUTE = {
    "VBN": "VBN", "rtail": 0, "ct": 0, "bd": 0, "nb": 0, "pdnb": 0, "d1": 1, "d2": 2,
    "rep": 3, "ref": 3, "n3": 3, "ps": 4,
}
GATE_NETS = {"MRT": "VBN", "MC": "VBN", "M1": "ref", "M2": "rep", "MPD": "pdnb", "MSP": "pdnb"}

# gate bars: the devices that share one, where its contact sits, and what it joins
GATES = [
    (("MRU", "MRL"), 3.11, ("rail", None)),
    (("MRT",), ("MRT", -0.10), ("net", "VBN")),
    (("MSD",), ("MSD", 3.975), ("up", 15)),
    (("M2",), ("M2", 0.0), ("net", 3)),
    (("M1",), ("M1", 4.76), ("net", 3)),
    (("MBT", "MB"), ("MB", 1), ("drain", None)),
    (("MSB",), ("MSB", 0.0), ("up", 15)),
    (("N3", "N4"), ("N3", 1), ("drain", None)),
    (("MPD",), ("MPD", -0.45), ("net", 0)),
    (("MIN",), ("MIN", 0.595), ("up", 15)),
    (("MC", "MC2"), 94.77, ("net", "VBN")),
    (("MIP",), ("MIP", -0.755), ("up", 15)),
    (("MSP",), ("MSP", 0.0), ("net", 0)),
    (("P3", "P1"), ("P1", 1), ("drain", None)),
    (("P2", "P4"), ("P2", 1), ("drain", None)),
]

JOINS = [
    ("RL", "RD1", ("right", "left")),
    ("RD1", "RD2", ("right", "left")), ("RD2", "RD3", ("right", "left")), ("RD3", "RD4", ("right", "left")),
    ("RD4", "RD5", ("right", "left")), ("RD5", "RD6", ("right", "right")), ("RD6", "RD7", ("left", "right")),
    ("RD7", "RD8", ("left", "right")), ("RD8", "RD9", ("left", "right")), ("RD9", "RD10", ("left", "right")),
    ("RB1", "RB2", ("right", "left")), ("RB2", "RB3", ("right", "right")), ("RB3", "RB4", ("left", "right")),
]
ENDS = [
    ("RD1", "left", "up"),
    ("RB1", "left", "up"),
    ("RL", "left", ("rep", 3)),
    ("RB4", "left", ("nb", 0)),
    ("RD3", "right", ("ref", 3)),
]


def cells():
    return [describe()]
