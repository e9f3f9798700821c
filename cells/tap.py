"""Tap cell for row ends and long rows."""

from tocml import layout
from tocml.cell import Cell
from tocml.devices import Device


def draw(cell, template):
    component = layout.new(cell.name)
    layout.frame(component, cell, template)
    return component


def cells():
    return [
        Cell(
            name="tocml_tap_1",
            sites=1,
            devices=[
                Device("TP", "ptap1", ("VSS", "VSS")),
                Device("TN", "ntap1", ("VDD", "VDD")),
            ],
            pins=[],
            kind="tap",
            layout=draw,
        )
    ]
