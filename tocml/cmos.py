"""Drawing of the converters' CMOS stages: NMOS in the pair's row, PMOS in a row of their own as in
the bias cell, and the gate of each NMOS joined by poly to the PMOS above it."""

from dataclasses import dataclass

from cells import bias, buf
from tocml import layout, mux

ROWS = {"nmos": buf.ACTIV_BOTTOM, "pmos": bias.PMOS_BOTTOM}
# a kit finger reaches this far past its Activ
GATE_END = 0.18
# Activ to Activ within a row
GAP = 0.30


@dataclass
class Strip:
    kind: str
    columns: list
    fingers: list
    bottom: float
    top: float
    left: float
    right: float


def strip(component, kind, finger_w, fingers, x, l=0.13):
    """Kit fingers of one kind side by side from x, each gate a finger of its own; the columns are left
    unconnected, so neighbouring fingers may belong to different devices."""
    from ihp import cells as kit

    make = kit.nmos if kind == "nmos" else kit.pmos
    device = make(width=finger_w * fingers, length=l, nf=fingers)
    bottom = ROWS[kind]
    layout.place(component, device, x, bottom)
    columns = [x + (left + right) / 2 for left, _, right, _ in sorted(layout.shapes(device, (8, 0)))]
    gates = [(x + left, x + right) for left, _, right, _ in sorted(layout.shapes(device, (5, 0)))]
    width = layout.shapes(device, (1, 0))[0][2]
    return Strip(kind, columns, gates, bottom, bottom + finger_w, x, x + width)


def to_rail(component, template, row, index):
    """A column of the row to its rail, VSS below the NMOS and VDD above the PMOS."""
    x = row.columns[index]
    if row.kind == "nmos":
        layout.rect(component, "Metal1", x - 0.08, 0.2, x + 0.08, row.bottom + 0.1)
    else:
        rail = template.height - template["rails"]["width"] / 2
        layout.rect(component, "Metal1", x - 0.08, row.top - 0.1, x + 0.08, rail + 0.1)


def joined(component, lower, upper, finger):
    """An NMOS finger and the PMOS finger above it, as one gate."""
    left, right = lower.fingers[finger]
    layout.rect(component, "GatPoly", left, lower.top + GATE_END - 0.01, right, upper.bottom - GATE_END + 0.01)


def bar(component, row, first, last):
    """The PMOS gate bar under fingers first to last."""
    layout.rect(component, "GatPoly", row.fingers[first][0], bias.PMOS_BAR[0], row.fingers[last][1], bias.PMOS_BAR[1])


def contact(component, x, y, via=True):
    """A gate contact with its poly pad and Metal1 pad, and a Via1 unless via is False."""
    layout.rect(component, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    layout.rect(component, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    layout.rect(component, "Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    if via:
        layout.via1(component, x, y)


def stub(component, x, y, finger):
    """Poly from a contact at (x, y) across to a finger."""
    layout.rect(component, "GatPoly", min(x, finger[0]), y - 0.15, max(x, finger[1]), y + 0.15)


def rise(component, x, y0, y1):
    """Metal2 from a Via1 at y0 to a Via2 at y1."""
    mux.stub(component, x, y0, y1)
    layout.via2(component, x, y1)


def well(component, template, rows):
    bias.pmos_well(component, template, min(row.left for row in rows), max(row.right for row in rows))
