"""tocml_carry2_1: the two-input carry cell of the recoded carry scheme, as two multiplexers.

W = B0 ? A1 : B1 and V = A0 ? A1 : B1. Both equal Eq. 2 of the paper, W = A1 (B1 + B0) and
V = A1 (B1 + A0), wherever B1 implies A1 and B0 implies A0, and differ from it on the three
codes with B1 = 1, A1 = 0 and A0 B0 = 0, which such a tree never forms.
"""

from cells import buf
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
    width = width or template_module.load()["bias_point"]["stacked_pair_w"]
    fingers = round(width / 2.0)
    devices = []
    for output, select in MULTIPLEXERS.items():
        devices += multiplexer(output, select, width, fingers)
    devices += [Device("TP", "ptap1", ("VSS", "VSS")), Device("TN", "ntap1", ("VDD", "VDD"))]
    return Cell(
        name="tocml_carry2_1",
        sites=SITES,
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


SITES = 100


def draw(cell, template):
    raise NotImplementedError("the layout of tocml_carry2_1 is not drawn yet")


def cells():
    return [describe()]
