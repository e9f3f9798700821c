import dataclasses
import importlib
import pkgutil
import re

import pytest

import cells as descriptions
import cells.carry2
import cells.mux2
from tocml import cdl, library, views
from tocml.cell import Pin, validate
from tocml.devices import TAPS, DescriptionError, Device, check
from tocml.template import load

TEMPLATE = load()
MODULES = sorted(module.name for module in pkgutil.iter_modules(descriptions.__path__))


def buffer():
    return importlib.import_module("cells.buf").describe()


def replaced(cell, name, **changes):
    devices = [dataclasses.replace(device, **changes) if device.name == name else device for device in cell.devices]
    return dataclasses.replace(cell, devices=devices)


def rejected(cell, pattern):
    with pytest.raises(DescriptionError, match=pattern):
        validate(cell, TEMPLATE)


# every description in cells/

@pytest.mark.parametrize("module", MODULES)
def test_description_validates(module):
    found = importlib.import_module(f"cells.{module}").cells()
    assert found
    for cell in found:
        validate(cell, TEMPLATE)
        assert cell.sites * TEMPLATE.site_width == pytest.approx(cell.width(TEMPLATE))


def test_library_validates():
    names = [cell.name for cell in library.cells(TEMPLATE)]
    assert "tocml_tap_1" in names
    assert len(names) == len(set(names))


def test_buffer_design_point():
    cell = buffer()
    bias = TEMPLATE["bias_point"]
    tails = [device for device in cell.devices if device.role == "tail"]
    pairs = [device for device in cell.devices if device.role == "pair"]
    assert len(tails) == cell.tails == 1
    assert len(pairs) == 2
    assert (tails[0].w, tails[0].l) == (bias["tail_w"], bias["tail_l"])
    assert all((pair.w, pair.l) == (bias["pair_w"], bias["pair_l"]) for pair in pairs)
    assert cell.load == bias["load"]


# the latch's floor plan at each holding width

@pytest.mark.parametrize("holding, sites", [(8.0, 44), (12.0, 48), (16.0, 52)])
def test_latch_sites_follow_holding_pair(holding, sites):
    cell = importlib.import_module("cells.dlat").describe(holding)
    assert [device.ng for device in cell.devices if device.role == "holding"] == [holding / 2] * 2
    assert cell.sites == sites


def test_latch_refuses_odd_holding_fingers():
    with pytest.raises(ValueError, match=r"MH: ng = 5; two pairs share a strip only with an even finger count"):
        importlib.import_module("cells.dlat").describe(10.0)


# model ranges, just past each end

MOS = Device("M1", "sg13_lv_nmos", ("d", "g", "s", "VSS"), w=1.0, l=0.13)
RPPD = Device("R1", "rppd", ("a", "b", "VSS"), w=0.5, l=5.0)


@pytest.mark.parametrize(
    "device, pattern",
    [
        (dataclasses.replace(MOS, w=0.145), r"finger width 0\.145 um is outside"),
        (dataclasses.replace(MOS, w=10.005), r"finger width 10\.005 um is outside"),
        (dataclasses.replace(MOS, w=20.01, ng=2), r"finger width 10\.005 um is outside"),
        (dataclasses.replace(MOS, l=0.125), r"l 0\.125 um is outside"),
        (dataclasses.replace(MOS, l=10.005), r"l 10\.005 um is outside"),
        (dataclasses.replace(MOS, ng=0), r"ng = 0 is outside"),
        (dataclasses.replace(MOS, ng=65), r"ng = 65 is outside"),
        (dataclasses.replace(MOS, kind="sg13_lv_pmos", w=0.145), r"finger width 0\.145 um is outside"),
        (dataclasses.replace(RPPD, w=0.495), r"w 0\.495 um is outside the rppd model range"),
        (dataclasses.replace(RPPD, w=10.005), r"w 10\.005 um is outside the rppd model range"),
        (dataclasses.replace(RPPD, l=0.495), r"l 0\.495 um is outside the rppd model range"),
        (dataclasses.replace(RPPD, l=200.005), r"l 200\.005 um is outside the rppd model range"),
    ],
)
def test_outside_model_range(device, pattern):
    with pytest.raises(DescriptionError, match=pattern):
        check(device)


@pytest.mark.parametrize(
    "device",
    [
        dataclasses.replace(MOS, w=0.15),
        dataclasses.replace(MOS, w=10.0),
        dataclasses.replace(MOS, w=20.0, ng=2),
        dataclasses.replace(MOS, l=10.0),
        dataclasses.replace(MOS, w=64.0, ng=64),
        dataclasses.replace(RPPD, w=10.0),
        dataclasses.replace(RPPD, l=0.5),
        dataclasses.replace(RPPD, l=200.0),
    ],
)
def test_inside_model_range(device):
    check(device)


@pytest.mark.parametrize(
    "device, pattern",
    [
        (dataclasses.replace(MOS, w=8.002), r"w 8\.002 um is off the 0\.005 um grid"),
        (dataclasses.replace(MOS, l=0.132), r"l 0\.132 um is off the 0\.005 um grid"),
        (dataclasses.replace(MOS, w=8.0, ng=3), r"finger width 2\.66667 um is off the 0\.005 um grid"),
        (dataclasses.replace(RPPD, l=5.631), r"l 5\.631 um is off the 0\.005 um grid"),
    ],
)
def test_off_grid(device, pattern):
    with pytest.raises(DescriptionError, match=pattern):
        check(device)


# garbled devices

@pytest.mark.parametrize(
    "device, pattern",
    [
        (dataclasses.replace(MOS, kind="nokit_nmos"), r"device kind 'nokit_nmos' is not one of"),
        (dataclasses.replace(MOS, nets=("d", "g", "s")), r"has terminals d g s b, got 3 nets"),
        (dataclasses.replace(RPPD, nets=("a", "b")), r"has terminals 1 2 bn, got 2 nets"),
        (dataclasses.replace(MOS, nets=("d", "", "s", "VSS")), r"every net needs a name"),
        (dataclasses.replace(MOS, nets=("d", None, "s", "VSS")), r"every net needs a name"),
        (dataclasses.replace(MOS, ng=2.0), r"ng = 2\.0 is outside"),
    ],
)
def test_garbled_device(device, pattern):
    with pytest.raises(DescriptionError, match=pattern):
        check(device)


# the buffer broken one way at a time

def test_buffer_device_off_grid():
    rejected(replaced(buffer(), "MA", w=8.002), r"MA: w 8\.002 um is off the 0\.005 um grid")


def test_buffer_device_outside_range():
    rejected(replaced(buffer(), "RY", w=0.495), r"RY: w 0\.495 um is outside the rppd model range")


@pytest.mark.parametrize(
    "name, changes, pattern",
    [
        ("MT", {"w": 4.5}, r"tail MT is W 4\.5 L 0\.5, the template's unit tail is W 4\.0 L 0\.5"),
        ("MT", {"w": 3.99}, r"tail MT is W 3\.99 "),
        ("MT", {"l": 0.505}, r"tail MT is W 4\.0 L 0\.505"),
        ("MA", {"w": 8.02}, r"pair device MA is W 8\.02 L 0\.13"),
        ("MB", {"l": 0.135}, r"pair device MB is W 8\.0 L 0\.135"),
    ],
)
def test_differs_from_template(name, changes, pattern):
    rejected(replaced(buffer(), name, **changes), pattern)


@pytest.mark.parametrize(
    "module, width, pattern",
    [
        ("and2", 12.0, r"pair device MS is W 12\.0 L 0\.13, the template's pair of the AND2 is W 8\.0"),
        ("xor2", 8.0, r"pair device MS is W 8\.0 L 0\.13, the template's pair of a cell with two levels is W 12\.0"),
        ("mux2", 8.0, r"pair device MS is W 8\.0 L 0\.13, the template's pair of a cell with two levels is W 12\.0"),
    ],
)
def test_gate_pairs_held_to_template(module, width, pattern):
    rejected(importlib.import_module(f"cells.{module}").describe(width), pattern)


def test_tail_count():
    rejected(dataclasses.replace(buffer(), tails=2), r"1 tail devices for 2 tail units")
    rejected(replaced(buffer(), "MT", role=""), r"0 tail devices for 1 tail units")


@pytest.mark.parametrize("sites", [16.5, 17.0, "17", 0, -1])
def test_width_not_whole_sites(sites):
    rejected(dataclasses.replace(buffer(), sites=sites), r"whole number of sites")


def test_pin_reaches_no_device():
    rejected(replaced(buffer(), "MA", nets=("Y_N", "a", "tail", "VSS")), r"pin A reaches no device")
    cell = buffer()
    rejected(dataclasses.replace(cell, pins=cell.pins + [Pin("B", "input", "B_N")]), r"pin B reaches no device")


def test_missing_function():
    rejected(dataclasses.replace(buffer(), function={}), r"output Y has no function")


@pytest.mark.parametrize(
    "changes, pattern",
    [
        ({"name": "buf_1"}, r"cell names start with tocml_"),
        ({"pins": [Pin("A", "input", "A_N"), Pin("Y", "inout", "Y_N")]}, r"pin Y has direction 'inout'"),
        ({"pins": [Pin("A", "input", "AN"), Pin("Y", "output", "Y_N")]}, r"complement of A must be A_N"),
        ({"pins": [Pin("A", "input", "A_N"), Pin("A", "output", "")]}, r"pin A is listed twice"),
        ({"tails": -1}, r"tails must not be negative"),
    ],
)
def test_garbled_cell(changes, pattern):
    rejected(dataclasses.replace(buffer(), **changes), pattern)


def test_device_listed_twice():
    cell = buffer()
    rejected(dataclasses.replace(cell, devices=cell.devices + [cell.devices[0]]), r"device MT is listed twice")


def test_stray_port_net():
    rejected(replaced(buffer(), "MT", nets=("tail", "VBIAS", "VSS", "VSS")), r"net VBIAS looks like a port")


def test_not_a_device():
    cell = buffer()
    rejected(dataclasses.replace(cell, devices=cell.devices + [("MX", "sg13_lv_nmos")]), r"is not a device")


def test_function_of_unknown_input():
    rejected(dataclasses.replace(buffer(), function={"Y": "B"}), r"B")


# a multiplexer short of one device

def without(monkeypatch, module, name):
    described = module.multiplexer
    monkeypatch.setattr(module, "multiplexer", lambda *args: [device for device in described(*args) if device.name != name])


@pytest.mark.parametrize(
    "module, name, cell",
    [
        (cells.carry2, "MWAN", "tocml_carry2_1"),
        (cells.carry2, "MVT", "tocml_carry2_1"),
        (cells.mux2, "MAN", "tocml_mux2_1"),
        (cells.mux2, "MB", "tocml_mux2_1"),
    ],
)
def test_multiplexer_missing_device(monkeypatch, module, name, cell):
    without(monkeypatch, module, name)
    source = module.__name__.replace(".", "/")
    with pytest.raises(DescriptionError, match=rf"^{source}\.py: {cell}: the multiplexer has no device {name}$"):
        library.cells(TEMPLATE, modules=(module.__name__.split(".")[1],))


def test_views_name_missing_device(monkeypatch, tmp_path, capsys):
    without(monkeypatch, cells.carry2, "MWAN")
    assert views.main(["--build", str(tmp_path), "--views", str(tmp_path / "views")]) == 1
    printed = capsys.readouterr()

    assert printed.err.splitlines() == ["views: cells/carry2.py: tocml_carry2_1: the multiplexer has no device MWAN"]
    assert printed.out == ""
    assert not any(tmp_path.iterdir())


def test_views_name_device_removed_after_description(monkeypatch, tmp_path, capsys):
    described = cells.carry2.describe

    def broken():
        cell = described()
        return dataclasses.replace(cell, devices=[device for device in cell.devices if device.name != "MWAN"])

    monkeypatch.setattr(cells.carry2, "describe", broken)
    assert views.main(["--build", str(tmp_path), "--views", str(tmp_path / "views"), "tocml_carry2_1"]) == 1
    printed = capsys.readouterr()

    assert printed.err.splitlines() == ["views: cells/carry2.py: tocml_carry2_1: the multiplexer has no device MWAN"]
    assert printed.out == ""
    assert not (tmp_path / "gds").exists()


# CDL of the buffer

def units(text):
    match = re.fullmatch(r"([0-9.]+)([un])", text)
    assert match, text
    return float(match.group(1)) * (1.0 if match.group(2) == "u" else 1e-3)


def parsed(text):
    lines = text.strip().splitlines()
    assert lines[-1] == ".ENDS"
    devices = {}
    for line in lines[2:-1]:
        words = line.split()
        parameters = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        devices[plain[0]] = {"nets": tuple(plain[1:-1]), "kind": plain[-1], **parameters}
    return lines[0].split(), lines[1].split(), devices


def test_cdl_ports_in_order():
    cell = buffer()
    header, pininfo, _ = parsed(cdl.subckt(cell))
    assert header == [".SUBCKT", "tocml_buf_1", "A", "A_N", "Y", "Y_N", "VBN", "PDN", "VDD", "VSS"]
    assert header[2:] == cell.ports
    assert pininfo == ["*.PININFO", "A:I", "A_N:I", "Y:O", "Y_N:O", "VBN:I", "PDN:I", "VDD:B", "VSS:B"]


def test_cdl_leaves_out_taps():
    cell = buffer()
    text = cdl.subckt(cell)
    _, _, devices = parsed(text)
    assert any(device.kind in TAPS for device in cell.devices)
    assert not any(kind in text for kind in TAPS)
    assert set(devices) == {"MT", "MA", "MB", "XRY", "XRYN"}


def test_cdl_sizes_as_described():
    cell = buffer()
    _, _, devices = parsed(cdl.subckt(cell))
    for device in cell.devices:
        if device.kind in TAPS:
            continue
        letter = "X" if device.kind == "rppd" else "M"
        written = devices[device.name if device.name.startswith(letter) else letter + device.name]
        assert written["kind"] == device.kind
        assert written["nets"] == device.nets
        assert units(written["w"]) == pytest.approx(device.w)
        assert units(written["l"]) == pytest.approx(device.l)
        if device.kind != "rppd":
            assert int(written["ng"]) == device.ng
            assert written["m"] == "1"
    assert devices["MT"]["w"] == "4u" and devices["MT"]["l"] == "500n"
    assert devices["MA"]["w"] == "8u" and devices["MA"]["l"] == "130n"


def test_cdl_file_says_generated(tmp_path):
    path = tmp_path / "tocml_buf_1.cdl"
    text = cdl.write(buffer(), path, "cells/buf.py")
    assert path.read_text() == text
    assert text.splitlines()[0].startswith("* generated by tocml.views from cells/buf.py")
