"""tocml_xor2_1: Y = A xor B, the multiplexer Y = B ? A_N : A on one unit tail.

B is the lower pair, and A drives both upper pairs with its nets exchanged between them.
XNOR is this cell with exchanged nets on its output or on one input.
"""

from cells import mux2

GATES = {"AN": "A", "A": "A_N", "BN": "A_N", "B": "A"}
# Metal3 levels: each net of A reaches the gates of both upper pairs
RUNS = {"A": 3.16, "A_N": 3.58}
PINS = {"A": 3, "A_N": 4}


def describe(width=None):
    return mux2.describe_gate("tocml_xor2_1", "B", GATES, ("A", "B"), {"Y": "A ^ B"}, draw, width)


def draw(cell, template):
    return mux2.draw_gate(cell, template, RUNS, PINS)


def cells():
    return [describe()]
