"""tocml_and2_1: Y = A B, the multiplexer Y = B ? A : B on one unit tail.

B is the lower pair. While B is 0, S_N steers the tail into a pair whose gates are B and B_N
themselves, which pulls Y low. Against an AND2 whose B_N device drains Y directly, this keeps
both lower devices under an upper one, so the lower pair steers alike either way, and whatever
the off lower device still conducts while B is 1 goes mostly to Y_N. OR and NOR are this cell
with exchanged nets: A_N, B_N in and Y_N out give Y_N = A + B.
"""

from cells import mux2
from tocml import template as template_module

GATES = {"AN": "A_N", "A": "A", "BN": "B_N", "B": "B"}
# Metal3 levels: A and A_N as the latch's data, B and B_N from the select pins
RUNS = {"A": 2.74, "B": 3.16, "B_N": 3.58, "A_N": 4.00}
PINS = {"A": 3, "A_N": 4}


def describe(width=None):
    width = width or template_module.load()["bias_point"]["and2_pair_w"]
    return mux2.describe_gate("tocml_and2_1", "B", GATES, ("A", "B"), {"Y": "A & B"}, draw, width, role="and2")


def draw(cell, template):
    return mux2.draw_gate(cell, template, RUNS, PINS)


def cells():
    return [describe()]
