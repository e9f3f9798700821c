"""tocml_buf_1: one source-coupled pair on one unit tail, rppd loads."""

from dataclasses import dataclass

from tocml import layout
from tocml.cell import Cell, Pin
from tocml.devices import Device

LOAD_W = 0.5
LOAD_L = 5.63


def describe():
    return Cell(
        name="tocml_buf_1",
        sites=17,
        devices=[
            Device("MT", "sg13_lv_nmos", ("tail", "VBN", "VSS", "VSS"), w=4.0, l=0.5, ng=2, role="tail"),
            Device("MA", "sg13_lv_nmos", ("Y_N", "A", "tail", "VSS"), w=8.0, l=0.13, ng=4, role="pair"),
            Device("MB", "sg13_lv_nmos", ("Y", "A_N", "tail", "VSS"), w=8.0, l=0.13, ng=4, role="pair"),
            Device("RY", "rppd", ("VDD", "Y", "VSS"), w=LOAD_W, l=LOAD_L, role="load"),
            Device("RYN", "rppd", ("VDD", "Y_N", "VSS"), w=LOAD_W, l=LOAD_L, role="load"),
            Device("TP", "ptap1", ("VSS", "VSS")),
            Device("TN", "ntap1", ("VDD", "VDD")),
        ],
        pins=[Pin("A", "input", "A_N"), Pin("Y", "output", "Y_N")],
        function={"Y": "A"},
        tails=1,
        load=3000.0,
        layout=draw,
    )


# device row and gate bars, in um from the cell's bottom edge
ACTIV_BOTTOM = 1.10
BAR_BOTTOM = 3.28
BAR_TOP = 3.62
TAIL_BUS = (0.67, 0.87)
# rppd bodies, lower (Y) and upper (Y_N), and the top of the input pins over them
LOAD_Y = (4.05, 4.95)
PIN_TOP = LOAD_Y[1] + LOAD_W + 0.2
# pin tracks
Y_TRACK, Y_N_TRACK, A_TRACK = 1, 2, 5


def draw(cell, template):
    component = layout.new(cell.name)
    layout.frame(component, cell, template)
    stage(component, cell, template)
    loads(component, template, template.track_x(Y_TRACK), template.track_x(Y_N_TRACK))
    return component


def stage(component, cell, template):
    """The pair and tail with their wiring and pins, without loads; the line driver is this alone."""
    drawn = draw_pair(component, template)
    output_pins(component, drawn)
    if cell.kind != "tie":
        input_pins(component, drawn)
        return

    # tie: MA's gate to VDD, MB's gate to its own source
    a_x, a_n_x, bar_mid, link_y = drawn.a_x, drawn.a_n_x, drawn.bar_mid, drawn.link_y
    rail = template.height - template["rails"]["width"] / 2
    strap = rail - 0.16
    layout.rect(component, "Metal2", a_x - 0.1, bar_mid - 0.1, a_x + 0.1, strap + 0.1)
    layout.via1(component, a_x, strap)
    layout.rect(component, "Metal1", a_x - 0.15, strap - 0.15, a_x + 0.15, rail + 0.1)
    layout.rect(component, "Metal2", a_n_x - 0.1, link_y - 0.1, drawn.mb[-1], link_y + 0.1)
    layout.rect(component, "Metal2", a_n_x - 0.1, link_y - 0.1, a_n_x + 0.1, bar_mid + 0.1)


@dataclass
class Pair:
    # gate contacts of MA and MB, and the tracks at which the drain buses of MB and MA end
    a_x: float
    a_n_x: float
    y_x: float
    y_n_x: float
    y_bus: float
    y_n_bus: float
    link_y: float
    bar_mid: float
    mb: list
    # right edge of the tail's Activ
    right: float


def draw_pair(component, template):
    """The pair and tail with their wiring, each gate with a contact and a Via1 on its pin's track."""
    from ihp import cells as kit

    track = template.track_x
    bar_mid = (BAR_BOTTOM + BAR_TOP) / 2

    # pair devices: MA under A on the left, MB under A_N; MA's second column sits on Y_N's track
    pair = kit.nmos(width=8.0, length=0.13, nf=4)
    tail = kit.nmos(width=4.0, length=0.5, nf=2)
    pair_columns = [(x0 + x1) / 2 for x0, _, x1, _ in sorted(layout.shapes(pair, (8, 0)))]
    pair_fingers = sorted(layout.shapes(pair, (5, 0)))
    tail_columns = [(x0 + x1) / 2 for x0, _, x1, _ in sorted(layout.shapes(tail, (8, 0)))]
    tail_fingers = sorted(layout.shapes(tail, (5, 0)))
    pair_width = layout.shapes(pair, (1, 0))[0][2]

    ma_x = track(Y_N_TRACK) - pair_columns[1]
    mb_x = ma_x + pair_width + 0.22
    tail_x = mb_x + pair_width + 0.26
    for device, x in ((pair, ma_x), (pair, mb_x), (tail, tail_x)):
        layout.place(component, device, x, ACTIV_BOTTOM)
    ma = [ma_x + c for c in pair_columns]
    mb = [mb_x + c for c in pair_columns]
    mt = [tail_x + c for c in tail_columns]

    # sources of the pair down to the tail bus
    for x in ma[0::2] + mb[0::2]:
        layout.rect(component, "Metal1", x - 0.08, TAIL_BUS[0], x + 0.08, ACTIV_BOTTOM + 0.1)
    layout.rect(component, "Metal1", ma[0] - 0.08, TAIL_BUS[0], mb[-1] + 0.08, TAIL_BUS[1])

    # tail sources to VSS
    for x in mt[0::2]:
        layout.rect(component, "Metal1", x - 0.08, 0.2, x + 0.08, ACTIV_BOTTOM + 0.1)

    # tail drain to the pair's sources on Metal2
    link_y = 2.2
    layout.via1(component, mt[1], link_y)
    layout.via1(component, mb[-1], link_y)
    layout.rect(component, "Metal2", mb[-1] - 0.1, link_y - 0.1, mt[1] + 0.1, link_y + 0.1)

    # drains: Y_N from MA, Y from MB on a lower Metal2 bus that runs out to Y's track
    y_bus, y_n_bus = 1.6, 2.6
    for x in ma[1::2]:
        layout.via1(component, x, y_n_bus)
    layout.rect(component, "Metal2", track(Y_N_TRACK) - 0.1, y_n_bus - 0.1, ma[3] + 0.1, y_n_bus + 0.1)
    for x in mb[1::2]:
        layout.via1(component, x, y_bus)
    layout.rect(component, "Metal2", track(Y_TRACK) - 0.1, y_bus - 0.1, mb[3] + 0.1, y_bus + 0.1)

    # gate bars, each widened to its pin's track
    a_x, a_n_x = track(A_TRACK), track(A_TRACK + 1)
    bars = (
        (ma_x + pair_fingers[0][0], a_x + 0.15),
        (a_n_x - 0.15, mb_x + pair_fingers[-1][2]),
        (tail_x + tail_fingers[0][0], tail_x + tail_fingers[-1][2]),
    )
    for left, right in bars:
        layout.rect(component, "GatPoly", left, BAR_BOTTOM, right, BAR_TOP)
    vbn_x = tail_x + (tail_fingers[-1][0] + tail_fingers[-1][2]) / 2
    for x in (a_x, a_n_x, vbn_x):
        layout.rect(component, "Cont", x - 0.08, bar_mid - 0.08, x + 0.08, bar_mid + 0.08)
        layout.rect(component, "Metal1", x - 0.15, bar_mid - 0.16, x + 0.15, bar_mid + 0.16)
        layout.via1(component, x, bar_mid)

    # VBN down to its Metal3 track
    vbn_y = template.track_y(template["bias"]["vbn_track"])
    layout.rect(component, "Metal2", vbn_x - 0.1, vbn_y - 0.1, vbn_x + 0.1, bar_mid + 0.1)
    layout.via2(component, vbn_x, vbn_y)
    right = tail_x + layout.shapes(tail, (1, 0))[0][2]
    return Pair(a_x, a_n_x, track(Y_TRACK), track(Y_N_TRACK), y_bus, y_n_bus, link_y, bar_mid, mb, right)


def output_pins(component, drawn):
    """Y and Y_N on their tracks, from the drain buses up to the loads' heads."""
    layout.pin(component, "Y", "Metal2", drawn.y_x - 0.1, drawn.y_bus - 0.1, drawn.y_x + 0.1, LOAD_Y[0] + LOAD_W / 2 + 0.1)
    layout.pin(component, "Y_N", "Metal2", drawn.y_n_x - 0.1, drawn.y_n_bus - 0.1, drawn.y_n_x + 0.1, LOAD_Y[1] + LOAD_W / 2 + 0.1)


def input_pins(component, drawn):
    """A and A_N from the gate contacts of the pair up over the loads."""
    for net, x in (("A", drawn.a_x), ("A_N", drawn.a_n_x)):
        layout.pin(component, net, "Metal2", x - 0.1, drawn.bar_mid - 0.1, x + 0.1, PIN_TOP)


def loads(component, template, lower_x, upper_x):
    """Two rppd loads lying along the row, their output heads at lower_x and upper_x; the far heads go to VDD."""
    from ihp import cells as kit

    load = kit.rppd(dx=LOAD_W, dy=LOAD_L)
    heads = sorted(layout.shapes(load, (8, 0)), key=lambda box: box[1])
    ends = []
    spans = []
    for body_y, pin_x in zip(LOAD_Y, (lower_x, upper_x)):
        head = heads[0]
        # a rotation by -90 degrees maps (x, y) to (y, -x); the first head lands on the left
        x = pin_x - (head[1] + head[3]) / 2
        y = body_y + LOAD_W
        layout.place(component, load, x, y, angle=-90)
        spans.append((x, y))
        far = heads[1]
        ends.append((x + (far[1] + far[3]) / 2, y - (far[0] + far[2]) / 2))
    # one block and implant over both loads, so the stagger leaves no notch
    for layer in ((111, 0), (14, 0)):
        left, bottom, right, top = layout.shapes(load, layer)[0]
        layout.rect(component, layer, spans[0][0] + bottom, spans[0][1] - right, spans[1][0] + top, spans[1][1] - left)
    layout.via1(component, lower_x, LOAD_Y[0] + LOAD_W / 2)
    layout.via1(component, upper_x, LOAD_Y[1] + LOAD_W / 2)

    # load heads to VDD: the lower through Metal2 past the upper load
    rail = template.height - template["rails"]["width"] / 2
    lower, upper = ends
    over = LOAD_Y[1] + LOAD_W + 0.45
    layout.via1(component, lower[0], lower[1])
    layout.rect(component, "Metal2", lower[0] - 0.1, lower[1] - 0.1, lower[0] + 0.1, over + 0.1)
    layout.via1(component, lower[0], over)
    layout.rect(component, "Metal1", lower[0] - 0.15, over - 0.15, upper[0] + 0.15, rail + 0.1)
    layout.rect(component, "Metal1", upper[0] - 0.15, upper[1], upper[0] + 0.15, over)


def cells():
    return [describe()]
