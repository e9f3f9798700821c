"""Runs one command of the project with one device of tocml_buf_1 broken.

    python tests/cases/broken_buffer.py off_grid tocml.verilog --lib views/lib --out build/verilog
"""

import dataclasses
import runpy
import sys

import cells.buf

FAULTS = {"off_grid": {"w": 8.003}, "misspelt_kind": {"kind": "sg13_lv_nmso"}}

fault, command, *arguments = sys.argv[1:]
described = cells.buf.describe


def broken():
    cell = described()
    cell.devices = [dataclasses.replace(device, **FAULTS[fault]) if device.name == "MA" else device for device in cell.devices]
    return cell


cells.buf.describe = broken
sys.argv = [command, *arguments]
if command.endswith(".py"):
    runpy.run_path(command, run_name="__main__")
else:
    runpy.run_module(command, run_name="__main__", alter_sys=True)
