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
        sites=138,
        devices=devices,
        pins=[],
        tails=1,
        load=3000.0,
        kind="bias",
        drives=("VBN",),
        layout=draw,
    )


# device row, gate bars and the two rows of rppd units above them, in um
ACTIV_BOTTOM = 1.10
BAR = (3.28, 3.62)
ROWS = (4.05, 4.95)
RESISTOR_X = 1.0
RESISTOR_PITCH = 6.70
RMID_BUS = (0.67, 0.87)
# Metal3 runs inside the cell, kept 0.22 um clear of the wide VBN track below them
RUNS = (1.52, 1.96, 2.40, 2.84)

# devices along the row: name, kind, left edge of Activ
PLACES = [
    ("MSD", 0.60), ("MC", 2.28), ("MRT", 11.84), ("MRL", 14.40), ("MRU", 17.24),
    ("M1", 20.08), ("M2", 25.64), ("MBT", 31.20), ("MB", 33.38), ("MSB", 36.94),
    ("MPD", 38.62), ("MIN", 40.60), ("MC2", 42.00), ("MIP", 54.91), ("MSP", 57.00), ("P1", 58.82), ("P2", 62.38),
]
PMOS_WELL = (54.60, 65.75)

# rppd slots: (row, column) of each unit, and which end joins the next unit
SLOTS = {
    "RD1": (1, 0), "RD2": (1, 1), "RD3": (1, 2), "RD4": (1, 3), "RD5": (1, 4),
    "RD6": (0, 4), "RD7": (0, 3), "RD8": (0, 2), "RD9": (0, 1), "RD10": (0, 0),
    "RB1": (1, 5), "RB2": (1, 6), "RB3": (1, 7), "RB4": (0, 7), "RL": (0, 5),
}


def draw(cell, template):
    from ihp import cells as kit

    component = layout.new(cell.name)
    layout.frame(component, cell, template)
    track = template.track_y
    height = template.height
    rail = height - template["rails"]["width"] / 2
    devices = {device.name: device for device in cell.devices}
    bar_mid = sum(BAR) / 2

    # devices
    columns, fingers, tops = {}, {}, {}
    for name, x in PLACES:
        device = devices[name]
        make = kit.pmos if device.kind.endswith("pmos") else kit.nmos
        drawn = make(width=device.w, length=device.l, nf=device.ng)
        layout.place(component, drawn, x, ACTIV_BOTTOM)
        columns[name] = [x + (left + right) / 2 for left, _, right, _ in sorted(layout.shapes(drawn, (8, 0)))]
        fingers[name] = [(x + left, x + right) for left, _, right, _ in sorted(layout.shapes(drawn, (5, 0)))]
        tops[name] = ACTIV_BOTTOM + device.finger_w

    def stripe(x, y0, y1):
        layout.rect(component, "Metal1", x - 0.08, y0, x + 0.08, y1)

    def stack(x, y):
        layout.via1(component, x, y)
        layout.via2(component, x, y)
        # Metal2 between the two cuts is widened to its least area
        layout.rect(component, "Metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)

    segments = {}

    def tap(net, x, index):
        segments.setdefault((net, index), []).append(x)

    # source and drain columns
    rmid = []
    for name, _ in PLACES:
        device = devices[name]
        drain, _, source, _ = device.nets
        for index, x in enumerate(columns[name]):
            net = source if index % 2 == 0 else drain
            top = tops[name]
            if net == "VSS":
                stripe(x, 0.2, ACTIV_BOTTOM + 0.1)
            elif net == "VDD":
                stripe(x, top - 0.1, rail + 0.1)
            elif net == "rmid":
                stripe(x, RMID_BUS[0], ACTIV_BOTTOM + 0.1)
                rmid.append(x)
            else:
                index_y = ROUTE[net]
                y = track(template["bias"]["vbn_track"]) if index_y == "VBN" else RUNS[index_y]
                if y - 0.15 < ACTIV_BOTTOM:
                    stripe(x, y - 0.15, ACTIV_BOTTOM + 0.1)
                if y + 0.15 > top:
                    stripe(x, top - 0.1, y + 0.15)
                stack(x, y)
                tap(net, x, index_y)
    layout.rect(component, "Metal1", min(rmid) - 0.08, RMID_BUS[0], max(rmid) + 0.08, RMID_BUS[1])

    # gate bars; a pad either ties to a drain below it, or carries a via to Metal2
    for names, pad, action in GATES:
        left = min(fingers[name][0][0] for name in names)
        right = max(fingers[name][-1][1] for name in names)
        if isinstance(pad, tuple):
            owner, where = pad
            first = fingers[owner][0]
            x = columns[owner][where] if isinstance(where, int) else (first[0] + first[1]) / 2 + where
        else:
            x = pad
        left, right = min(left, x - 0.15), max(right, x + 0.15)
        layout.rect(component, "GatPoly", left, BAR[0], right, BAR[1])
        for name in names:
            reach = ACTIV_BOTTOM + devices[name].finger_w + 0.18
            if reach < BAR[0]:
                for finger in fingers[name]:
                    layout.rect(component, "GatPoly", finger[0], reach - 0.01, finger[1], BAR[0] + 0.01)
        layout.rect(component, "Cont", x - 0.08, bar_mid - 0.08, x + 0.08, bar_mid + 0.08)
        layout.rect(component, "Metal1", x - 0.15, bar_mid - 0.16, x + 0.15, bar_mid + 0.16)
        kind, target = action
        if kind == "drain":
            stripe(x, tops[pad[0]] - 0.1, bar_mid)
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

    # resistor ends: VDD straps, and Metal2 drops to the row's tracks
    for name, side, action in ENDS:
        x, y = head(name, side)
        if name == "RD3":
            x = (x + head("RD4", "left")[0]) / 2
        if action == "up":
            layout.rect(component, "Metal1", x - 0.15, y, x + 0.15, rail)
        elif action == "rail":
            layout.via1(component, x, y)
            layout.rect(component, "Metal2", x - 0.1, y - 0.1, x + 0.1, rail + 0.24)
            layout.via1(component, x, rail + 0.14)
        else:
            net, index = action
            target = RUNS[index]
            layout.via1(component, x, y)
            layout.rect(component, "Metal2", x - 0.1, target - 0.1, x + 0.1, y + 0.1)
            layout.via2(component, x, target)
            tap(net, x, index)

    # Metal3 runs along the tracks
    for (net, index), xs in segments.items():
        if net == "VBN":
            continue
        y = RUNS[index]
        layout.rect(component, "Metal3", min(xs) - 0.15, y - 0.1, max(xs) + 0.15, y + 0.1)

    # PMOS well, joined to the template's band, and one implant over every PMOS
    layout.rect(component, "NWell", PMOS_WELL[0], ACTIV_BOTTOM - 0.31, PMOS_WELL[1], template["wells"]["nwell_bottom"] + 0.1)
    pmos = [x for name, x in PLACES if devices[name].kind.endswith("pmos")]
    layout.rect(component, "pSD", min(pmos) - 0.18, ACTIV_BOTTOM - 0.3, PMOS_WELL[1] - 0.13, ACTIV_BOTTOM + 2.3)
    return component


# run of each routed net over the device row; VBN takes its own track
ROUTE = {"VBN": "VBN", "dbot": 0, "rtail": 0, "ct": 0, "bd": 0, "pdnb": 0, "d1": 1, "rep": 2, "nb": 2, "ps": 2, "ref": 3}
GATE_NETS = {"MC": "VBN", "MC2": "VBN", "M1": "rep", "M2": "ref", "MPD": "pdnb", "MSP": "pdnb"}

# gate bars: the devices that share one, where its contact sits, and what it joins
GATES = [
    (("MSD",), ("MSD", 0.0), ("up", 15)),
    (("MC", "MRT"), ("MC", 0.0), ("net", "VBN")),
    (("MRL", "MRU"), ("MRU", 0.0), ("rail", None)),
    (("M1",), ("M1", 0.0), ("net", 2)),
    (("M2",), ("M2", 0.0), ("net", 3)),
    (("MBT", "MB"), ("MB", 1), ("drain", None)),
    (("MSB",), ("MSB", 0.0), ("up", 15)),
    (("MPD",), ("MPD", 0.99), ("net", 0)),
    (("MIN",), ("MIN", 0.595), ("up", 15)),
    (("MC2",), ("MC2", 0.0), ("net", "VBN")),
    (("MIP",), ("MIP", 0.655), ("up", 15)),
    (("MSP",), ("MSP", -0.805), ("net", 0)),
    (("P1", "P2"), ("P1", 1), ("drain", None)),
]

JOINS = [
    ("RD1", "RD2", ("right", "left")), ("RD2", "RD3", ("right", "left")), ("RD3", "RD4", ("right", "left")),
    ("RD4", "RD5", ("right", "left")), ("RD5", "RD6", ("right", "right")), ("RD6", "RD7", ("left", "right")),
    ("RD7", "RD8", ("left", "right")), ("RD8", "RD9", ("left", "right")), ("RD9", "RD10", ("left", "right")),
    ("RB1", "RB2", ("right", "left")), ("RB2", "RB3", ("right", "left")), ("RB3", "RB4", ("right", "right")),
]
ENDS = [
    ("RD1", "left", "up"),
    ("RB1", "left", "up"),
    ("RL", "right", "rail"),
    ("RL", "left", ("rep", 2)),
    ("RD10", "left", ("dbot", 0)),
    ("RB4", "left", ("nb", 2)),
    ("RD3", "right", ("ref", 3)),
]


def cells():
    return [describe()]
