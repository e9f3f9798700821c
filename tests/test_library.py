import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import pytest

import cells.buf
import cells.fill
import cells.tie
from tocml import ROOT, library
from tocml.devices import DescriptionError
from tocml.template import load

TEMPLATE = load()
BROKEN = Path(__file__).parent / "cases" / "broken_buffer.py"
FAULTS = {
    "off_grid": ({"w": 8.003}, "MA: w 8.003 um is off the 0.005 um grid"),
    "misspelt_kind": ({"kind": "sg13_lv_nmso"}, "MA: device kind 'sg13_lv_nmso' is not one of"),
}


def break_buffer(monkeypatch, changes):
    described = cells.buf.describe

    def broken():
        cell = described()
        cell.devices = [dataclasses.replace(device, **changes) if device.name == "MA" else device for device in cell.devices]
        return cell

    monkeypatch.setattr(cells.buf, "describe", broken)


# errors while the library loads

@pytest.mark.parametrize("fault", FAULTS)
def test_error_names_cell_and_file(monkeypatch, fault):
    changes, said = FAULTS[fault]
    break_buffer(monkeypatch, changes)
    with pytest.raises(DescriptionError) as caught:
        library.cells(TEMPLATE)
    message = str(caught.value)

    assert message.startswith(f"cells/buf.py: tocml_buf_1: {said}")
    assert "\n" not in message


def test_name_taken_twice(monkeypatch):
    monkeypatch.setattr(cells.tie, "describe", cells.buf.describe)
    with pytest.raises(DescriptionError, match=r"^cells/tie\.py: tocml_buf_1: the name is already taken in cells/buf\.py$"):
        library.cells(TEMPLATE)


def test_error_before_validation_names_the_file(monkeypatch):
    def garbled():
        raise DescriptionError("fill_3: no such width")

    monkeypatch.setattr(cells.fill, "cells", garbled)
    with pytest.raises(DescriptionError, match=r"^cells/fill\.py: fill_3: no such width$"):
        library.cells(TEMPLATE)


# command-line entry points

COMMANDS = {
    "tocml.library": lambda folder: [],
    "tocml.views": lambda folder: ["--build", str(folder), "--views", str(folder / "views")],
    "tocml.characterise": lambda folder: ["--out", str(folder / "lib")],
    "tocml.verilog": lambda folder: ["--lib", "views/lib", "--out", str(folder / "verilog")],
    "blocks/rowtest/generate.py": lambda folder: ["--out", str(folder / "rowtest.v"), "--settings", str(folder / "template.tcl")],
}


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("command", COMMANDS)
def test_command_prints_one_line(tmp_path, command, fault):
    out = tmp_path / "out"
    out.mkdir()
    result = subprocess.run([sys.executable, str(BROKEN), fault, command, *COMMANDS[command](out)], cwd=ROOT,
                            env=os.environ | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True, timeout=120)
    lines = result.stderr.splitlines()

    assert result.returncode == 1
    assert len(lines) == 1, result.stderr
    assert "Traceback" not in result.stderr + result.stdout
    assert f"cells/buf.py: tocml_buf_1: {FAULTS[fault][1]}" in lines[0]
    assert result.stdout == ""
    assert not any(out.iterdir())


def test_names_without_kinds(capsys):
    assert library.main(["--without", "tap", "fill"]) == 0
    printed = capsys.readouterr().out.split()

    assert printed == [cell.name for cell in library.cells(TEMPLATE) if cell.kind not in ("tap", "fill")]
    assert "tocml_buf_1" in printed and "tocml_bias_1" in printed
    assert not any(name.startswith(("tocml_tap", "tocml_fill")) for name in printed)
