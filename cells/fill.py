"""Fill cells: rails, taps, wells, implants, VBN and PDN, and nothing else."""

from tocml import layout
from tocml.cell import Cell
from tocml.devices import Device

SIZES = (1, 2, 4, 8)


def draw(cell, template):
    component = layout.new(cell.name)
    layout.frame(component, cell, template)
    return component


def describe(sites):
    return Cell(
        name=f"tocml_fill_{sites}",
        sites=sites,
        devices=[
            Device("TP", "ptap1", ("VSS", "VSS")),
            Device("TN", "ntap1", ("VDD", "VDD")),
        ],
        pins=[],
        kind="fill",
        layout=draw,
    )


def cells():
    return [describe(sites) for sites in SIZES]
