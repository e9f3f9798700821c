"""tocml_drv_1: the line driver, Y = A, a buffer with no loads.

Its open drains drive a pair of lines whose far end holds exactly one tocml_term_1, which carries
the loads that the driver lacks.
"""

from dataclasses import replace

from cells import buf
from tocml import layout


def describe():
    cell = buf.describe()
    return replace(cell, name="tocml_drv_1", devices=[device for device in cell.devices if device.role != "load"],
                   layout=draw)


def draw(cell, template):
    component = layout.new(cell.name)
    layout.frame(component, cell, template)
    buf.stage(component, cell, template)
    return component


def cells():
    return [describe()]
