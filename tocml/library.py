"""The library's cells, in a fixed order, from the descriptions in cells/."""

import importlib

from tocml import template as template_module
from tocml.cell import validate

MODULES = ("buf", "tie", "carry2", "bias", "tap", "fill")


def cells(template=None, modules=MODULES):
    template = template or template_module.load()
    found = []
    for module in modules:
        for cell in importlib.import_module(f"cells.{module}").cells():
            cell.source = f"cells/{module}.py"
            found.append(validate(cell, template))
    names = [cell.name for cell in found]
    if len(set(names)) != len(names):
        raise ValueError(f"duplicate cell names in {names}")
    return found


def get(name, template=None):
    for cell in cells(template):
        if cell.name == name:
            return cell
    raise KeyError(f"no cell named {name}")
