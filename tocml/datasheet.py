"""The one-page datasheet of the library, from the last whole signoff run."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tocml import ROOT, liberty, library

RUN = ROOT / "build" / "signoff" / "tocml"
OUT = ROOT / "doc" / "datasheet.rst"
LIB = ROOT / "views" / "lib"
LEF = ROOT / "views" / "lef"
LIMITS = ROOT / "signoff" / "tocml.limits.toml"
CORNERS = ("tt", "ss")
TOLERANCE = 0.01
# standby is given where it is highest, at 125 C
HOT = 125
# the Liberty entry of the converters' delay, the light load and fast edge at which the other delays of the page are given
DELAY_SLEW_PS = 60.0
DELAY_LOAD_FF = 10.0
WHOLE = ("PASS", "OPEN")
NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w.])")
PRINTED = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class DatasheetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    """A cell of the datasheet: the spec rows and printed figures that it is made of. The cell's
    single-ended swing is the least of its swing rows."""
    cell: str
    function: str
    swing: tuple
    standby: str
    tail: str
    toggle: str = ""
    pair: str = ""
    kit: str = ""
    kit_count: int = 0


ROWS = (
    Row("tocml_buf_1", "Y = A", ("swing_buf",), "standby_buf", "tail_ua", "buf_ghz", "buf", "sg13g2_buf_1", 1),
    Row("tocml_tie_1", "Y = 1", ("swing_tie",), "standby_tie", "tie_tail_ua"),
    Row("tocml_carry2_1", "W = B0 ? A1 : B1, V = A0 ? A1 : B1", ("swing_carry2_w", "swing_carry2_v"), "standby_carry2",
        "carry2_tail_ua", "carry2_ghz", "carry2", "sg13g2_a21o_1", 2),
    Row("tocml_dlat_1", "Q = D while CLK = 1", ("swing_dlat",), "standby_dlat", "dlat_tail_ua", "dlat_ghz", "dlat",
        "sg13g2_dlhq_1", 1),
    Row("tocml_and2_1", "Y = A B", ("swing_and2",), "standby_and2", "and2_tail_ua", "and2_ghz", "and2", "sg13g2_and2_1", 1),
    Row("tocml_xor2_1", "Y = A xor B", ("swing_xor2",), "standby_xor2", "xor2_tail_ua", "xor2_ghz", "xor2",
        "sg13g2_xor2_1", 1),
    Row("tocml_mux2_1", "Y = S ? A1 : A0", ("swing_mux2",), "standby_mux2", "mux2_tail_ua", "mux2_ghz", "mux2",
        "sg13g2_mux2_1", 1),
)
BIAS = "tocml_bias_1"
BIAS_ROWS = ("bias_overshoot", "bias_wake", "bias_swing")

DRIVER = "tocml_drv_1"
TERMINATION = "tocml_term_1"
LINE_SWING = "swing_line"
LINE_STANDBY = "standby_term"


@dataclass(frozen=True)
class Converter:
    """A converter's row: its printed supply current, its spec rows and, for a CMOS output, its printed
    low and high levels in V."""
    cell: str
    function: str
    current: str
    standby: str
    swing: str = ""
    levels: tuple = ()


CONVERTERS = (
    Converter("tocml_cmos2cml_1", "Y = A, A at CMOS levels", "cmos2cml_tail_ua", "standby_cmos2cml",
              swing="swing_cmos2cml"),
    Converter("tocml_cml2cmos_1", "Y = A, Y at CMOS levels", "cml2cmos_ua", "standby_cml2cmos",
              levels=("cml2cmos_low_v", "cml2cmos_high_v")),
)


# the run

def load_report(path):
    """report.json of a whole run: every check run, and a verdict of PASS or OPEN."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"there is no report of a signoff run: {error}") from error
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from error
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} does not hold a report")
    for key, kind in (("version", str), ("verdict", str), ("not_run", list), ("checks", dict), ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path} has no {key}")
    if report["not_run"]:
        raise DatasheetError(f"{path} is not of a whole run: {', '.join(map(str, report['not_run']))} did not run")
    if report["verdict"] not in WHOLE:
        raise DatasheetError(f"{path} ends with SIGNOFF {report['verdict']}, not {' or '.join(WHOLE)}")
    items = report["checks"].get("spec", {}).get("items") if isinstance(report["checks"].get("spec"), dict) else None
    if not isinstance(items, list) or not all(isinstance(item, dict) and "name" in item for item in items):
        raise DatasheetError(f"{path} has no items of the spec check")
    return report


def spec_status(report):
    return {item["name"]: item.get("status") for item in report["checks"]["spec"]["items"]}


def load_values(path):
    """{(row, where): (value, unit)} of spec/values.csv, measured on the layout."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"the run has no values of the specification: {error}") from error
    reader = csv.reader(lines)
    heading = next(reader, None)
    if heading != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} does not begin with row,where,value,unit,netlist")
    found = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path} line {number} has {len(fields)} fields, not 5")
        row, where, value, unit, netlist = fields
        try:
            value = float(value)
        except ValueError as error:
            raise DatasheetError(f"{path} line {number}: {value!r} is not a number") from error
        if (row, where) in found:
            raise DatasheetError(f"{path} holds {row} at {where} twice")
        if netlist == "layout":
            found[(row, where)] = (value, unit)
    return found


def figure(value, what):
    """A figure must be a positive number: a blank or a zero in the page means that something is missing."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DatasheetError(f"{what} is {value!r}, not a positive number")
    return float(value)


def spec_value(values, row, where, unit):
    if (row, where) not in values:
        raise DatasheetError(f"the run has no value of {row} at {where} on the layout")
    value, given = values[(row, where)]
    if given != unit:
        raise DatasheetError(f"{row} at {where} is in {given}, not {unit}")
    return figure(value, f"{row} at {where}")


def printed(path, names, signed=()):
    """Figures that a bench printed once each as 'name = number' in a log of the run; those named in signed
    may be any finite number, such as a level that sits on a rail."""
    path = Path(path)
    try:
        log = path.read_text()
    except OSError as error:
        raise DatasheetError(f"the run has no log {path}: {error}") from error
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", log)
        if len(lines) != 1:
            raise DatasheetError(f"{path} prints {name} {len(lines)} times, not once")
        if not PRINTED.fullmatch(lines[0]):
            raise DatasheetError(f"{path}: {name} is not a number: {lines[0]!r}")
        value = float(lines[0])
        if name in signed:
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {name} is {value!r}, not a finite number")
            found[name] = value
        else:
            found[name] = figure(value, f"{name} in {path}")
    return found


def corners(path=LIMITS):
    try:
        entries = tomllib.loads(Path(path).read_text())["corner"]
        found = {entry["name"]: (float(entry["vdd"]), float(entry["temp"])) for entry in entries}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the corners of {path}: {error}") from error
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise DatasheetError(f"{path} has no corner {', '.join(missing)}")
    return {name: found[name] for name in CORNERS}


# views

def signed_off(report, path, root=ROOT):
    """The file's text, which must be what the run read."""
    path = Path(path)
    key = path.resolve().relative_to(Path(root).resolve()).as_posix() if path.is_absolute() else path.as_posix()
    try:
        data = path.read_bytes()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if key not in report["inputs"]:
        raise DatasheetError(f"the run did not read {key}")
    if hashlib.sha256(data).hexdigest() != report["inputs"][key]:
        raise DatasheetError(f"{key} differs from the file that the run read")
    return data.decode()


def libraries(report, folder=LIB, root=ROOT):
    """{corner: (path, parsed Liberty)} of the committed files that the run read."""
    found = {}
    for corner in CORNERS:
        path = Path(folder) / f"tocml_{corner}.lib"
        try:
            found[corner] = path, liberty.parse_text(signed_off(report, path, root), str(path))
        except liberty.LibertyError as error:
            raise DatasheetError(str(error)) from error
    return found


def liberty_areas(trees):
    """{cell: area in um2}, which every corner's Liberty must give alike."""
    found = {}
    for path, tree in trees.values():
        for group in tree.all("cell"):
            if "area" not in group.attributes:
                continue
            try:
                area = float(group.attributes["area"])
            except ValueError as error:
                raise DatasheetError(f"{path}: the area of {group.name} is not a number") from error
            if found.setdefault(group.name, area) != area:
                raise DatasheetError(f"{path} gives {group.name} an area of {area}, another Liberty {found[group.name]}")
    return found


def picoseconds(tree, path):
    unit = re.fullmatch(r"\s*(1|10|100)\s*(ps|ns)\s*", tree.attributes.get("time_unit", ""))
    if not unit:
        raise DatasheetError(f"{path} has no time_unit of 1, 10 or 100 ps or ns")
    return int(unit.group(1)) * (1000 if unit.group(2) == "ns" else 1)


def femtofarads(tree, path):
    stated = tree.attributes.get("capacitive_load_unit")
    scale = {"ff": 1, "pf": 1000}
    try:
        (size, unit), = stated
        return float(size) * scale[unit.lower()]
    except (TypeError, ValueError, KeyError) as error:
        raise DatasheetError(f"{path} has no capacitive_load_unit in ff or pf") from error


def microwatts(tree, path):
    unit = re.fullmatch(r"\s*(1|10|100)\s*(pW|nW|uW|mW)\s*", tree.attributes.get("leakage_power_unit", ""))
    if not unit:
        raise DatasheetError(f"{path} has no leakage_power_unit of 1, 10 or 100 pW, nW, uW or mW")
    return int(unit.group(1)) * {"pW": 1e-6, "nW": 1e-3, "uW": 1.0, "mW": 1e3}[unit.group(2)]


def liberty_cell(tree, cell, path):
    group = tree.first("cell", cell)
    if group is None:
        raise DatasheetError(f"{path} has no cell {cell}")
    return group


def number(value, what):
    try:
        return float(value)
    except (TypeError, ValueError) as error:
        raise DatasheetError(f"{what} is {value!r}, not a number") from error


def largest_pin_figure(tree, cell, pins, attribute, path):
    """The largest value of attribute, a capacitance, over the named pins of the cell, in fF."""
    group = liberty_cell(tree, cell, path)
    if not pins:
        raise DatasheetError(f"{cell} has no pins to read {attribute} from")
    scale = femtofarads(tree, path)
    found = []
    for name in pins:
        matches = [pin for pin in group.all("pin") if name in pin.names]
        if len(matches) != 1:
            raise DatasheetError(f"{path} gives {cell} {len(matches)} pins {name}, not one")
        if attribute not in matches[0].attributes:
            raise DatasheetError(f"{path}: pin {name} of {cell} has no {attribute}")
        what = f"the {attribute} of {cell} pin {name} in {path}"
        found.append(figure(scale * number(matches[0].attributes[attribute], what), what))
    return max(found)


def leakage(tree, cell, path):
    """The largest leakage power of the cell's states in uW, or its cell_leakage_power where it gives no state."""
    group = liberty_cell(tree, cell, path)
    scale = microwatts(tree, path)
    states = group.all("leakage_power")
    found = []
    for state in states:
        when = state.attributes.get("when", "")
        # every figure of the page is with PDN high, and a state that names PDN may be the power-down one
        if "PDN" in re.findall(r"\w+", when):
            raise DatasheetError(f"{path}: a leakage state of {cell} names PDN ({when!r})")
        what = f"the leakage power of {cell} when {when or 'always'} in {path}"
        found.append(figure(scale * number(state.attributes.get("value"), what), what))
    if not states:
        if "cell_leakage_power" not in group.attributes:
            raise DatasheetError(f"{path} gives {cell} no leakage power")
        what = f"the cell_leakage_power of {cell} in {path}"
        found.append(figure(scale * number(group.attributes["cell_leakage_power"], what), what))
    return max(found)


def worst_delay(tree, cell, path, slew=DELAY_SLEW_PS, load=DELAY_LOAD_FF):
    """(delay in ps, slew in ps, load in fF) of the greatest entry at the given input slew and load of any
    cell_rise or cell_fall table of the cell."""
    group = liberty_cell(tree, cell, path)
    scale, farads = picoseconds(tree, path), femtofarads(tree, path)
    found = []
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            for table in timing.all("cell_rise") + timing.all("cell_fall"):
                where = f"{path}: {cell} {pin.name} from {timing.attributes.get('related_pin', '?')}, {table.kind}"
                try:
                    slews, loads, rows = liberty.table(tree, table, where)
                except liberty.LibertyError as error:
                    raise DatasheetError(str(error)) from error
                at = [index for index, value in enumerate(slews) if math.isclose(scale * value, slew, rel_tol=1e-6)]
                on = [index for index, value in enumerate(loads) if math.isclose(farads * value, load, rel_tol=1e-6)]
                if not at or not on:
                    raise DatasheetError(f"{where}: the table has no entry at {slew:g} ps and {load:g} fF")
                found.append((scale * rows[at[0]][on[0]], slew, load))
    if not found:
        raise DatasheetError(f"{path} has no cell_rise or cell_fall table of {cell}")
    delay, slew, load = max(found)
    return figure(delay, f"the delay of {cell} in {path}"), slew, load


def lef_area(report, path, cell, root=ROOT):
    text = signed_off(report, path, root)
    size = re.search(rf"(?ms)^MACRO\s+{re.escape(cell)}\s*$.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text)
    if not size:
        raise DatasheetError(f"{path} has no SIZE of {cell}")
    try:
        return float(size.group(1)) * float(size.group(2))
    except ValueError as error:
        raise DatasheetError(f"{path}: the SIZE of {cell} is not a number") from error


# figures

def point(corner, temp):
    return f"{corner} temp={temp:g}", f"{corner}_temp_{temp:g}"


def cell_figures(row, run, values, areas, conditions):
    found = {"area": figure(areas.get(row.cell), f"the area of {row.cell} in the Liberty")}
    for name in ("tail", "swing", "standby", "delay", "toggle"):
        found[name] = {}
    for corner, (vdd, temp) in conditions.items():
        where, folder = point(corner, temp)
        found["tail"][corner] = printed(run / "spec" / "swing" / folder / "run.log", [row.tail])[row.tail]
        found["swing"][corner] = 2 * min(spec_value(values, name, where, "mV") for name in row.swing)
        found["standby"][corner] = spec_value(values, row.standby, f"{corner} temp={HOT}", "nA")
        if row.toggle:
            found["toggle"][corner] = printed(run / "spec" / "toggle" / corner / "command.log", [row.toggle])[row.toggle]
        if row.pair:
            found["delay"][corner] = printed(run / "spec" / "compare" / corner / "command.log", [f"{row.pair}_delay_ps"])[f"{row.pair}_delay_ps"]
    return found


def kit_figures(row, run, conditions):
    names = {key: f"{row.pair}_{key}" for key in ("kit_area_um2", "kit_delay_ps", "static_uw", "kit_energy_fj",
                                                    "kit_leakage_nw", "crossover_ghz")}
    found = {key: {} for key in names}
    for corner in conditions:
        given = printed(run / "spec" / "compare" / corner / "command.log", list(names.values()))
        for key, name in names.items():
            found[key][corner] = given[name]
    areas = set(found["kit_area_um2"].values())
    if len(areas) != 1:
        raise DatasheetError(f"the compare bench gives {row.kit} a different area at each corner")
    found["kit_area_um2"] = areas.pop()
    return found


def bias_figures(report, run, values, lef_folder, conditions, root=ROOT):
    status = spec_status(report)
    failed = [name for name in BIAS_ROWS if status.get(name) != "pass"]
    if failed:
        raise DatasheetError(f"the bias cell's rows {', '.join(failed)} did not pass, so it has no largest load")
    loads = {}
    for (row, where), _ in values.items():
        match = re.fullmatch(r"(\w+) tails=(\d+)", where)
        if row in BIAS_ROWS and match:
            loads.setdefault(int(match.group(2)), set()).add((row, match.group(1)))
    if not loads:
        raise DatasheetError(f"the run has no value of {', '.join(BIAS_ROWS)} at a number of tails")
    largest = max(loads)
    wanted = {(row, corner) for row in BIAS_ROWS for corner in conditions}
    if loads[largest] != wanted:
        raise DatasheetError(f"the bias rows at {largest} tails miss {sorted(wanted - loads[largest])}")
    found = {"area": lef_area(report, Path(lef_folder) / f"{BIAS}.lef", BIAS, root), "tails": largest,
             "current": {}, "wake": {}, "standby": {}, "standby_tails": {}, "static": {}}
    for corner, (vdd, temp) in conditions.items():
        _, folder = point(corner, temp)
        found["current"][corner] = printed(run / "spec" / "swing" / folder / "run.log", ["bias_ua"])["bias_ua"]
        found["static"][corner] = figure(vdd * found["current"][corner], f"the static power of {BIAS} at {corner}")
        found["wake"][corner] = spec_value(values, "bias_wake", f"{corner} tails={largest}", "ns")
        found["standby"][corner] = spec_value(values, "standby_bias", f"{corner} temp={HOT}", "nA")
        found["standby_tails"][corner] = spec_value(values, "standby_bias_tails", f"{corner} temp={HOT}", "uA")
    return found


def driver_figures(run, values, areas, conditions):
    """The driver into 500 um of line and a termination, from the line bench."""
    found = {"area": figure(areas.get(DRIVER), f"the area of {DRIVER} in the Liberty"), "tail": {}, "swing": {},
             "delay": {}}
    for corner, (vdd, temp) in conditions.items():
        where, folder = point(corner, temp)
        given = printed(run / "spec" / "line" / folder / "run.log", ["tail_ua", "delay_ps"])
        found["tail"][corner] = given["tail_ua"]
        found["delay"][corner] = given["delay_ps"]
        found["swing"][corner] = 2 * spec_value(values, LINE_SWING, where, "mV")
    return found


def termination_ohm(cell):
    """The description's load, which must hang from VDD on both nets of its input pair."""
    loads = [device for device in cell.devices if device.role == "load"]
    sides = sorted(net for device in loads for net in device.nets[:2] if net != "VDD")
    pair = sorted(name for pin in cell.inputs for name in (pin.name, pin.complement) if name)
    if len(loads) != 2 or sides != pair or not all("VDD" in device.nets[:2] for device in loads):
        raise DatasheetError(f"{cell.name} has no load from VDD to each of {' and '.join(pair) or 'its pins'}")
    return figure(cell.load, f"the load of {cell.name}"), pair


def termination_figures(report, run, values, lef_folder, conditions, root=ROOT):
    ohm, pair = termination_ohm(library.get(TERMINATION))
    found = {"area": lef_area(report, Path(lef_folder) / f"{TERMINATION}.lef", TERMINATION, root), "ohm": ohm,
             "pair": pair, "standby": {}, "static": {}}
    for corner, (vdd, temp) in conditions.items():
        found["standby"][corner] = spec_value(values, LINE_STANDBY, f"{corner} temp={HOT}", "nA")
        # the driver has open drains, so its whole tail current enters from VDD through the termination
        _, folder = point(corner, temp)
        tail = printed(run / "spec" / "line" / folder / "run.log", ["tail_ua"])["tail_ua"]
        found["static"][corner] = figure(vdd * tail, f"the static power of {TERMINATION} at {corner}")
    return found


def load_figures(cell, trees, conditions):
    """The largest input capacitance and max_capacitance in fF and the static power in uW of a cell with a
    Liberty view at each corner. A cell without inputs has no input capacitance (None)."""
    inputs = [name for pin in cell.inputs for name in (pin.name, pin.complement) if name]
    outputs = [name for pin in cell.outputs for name in (pin.name, pin.complement) if name]
    found = {"input": {}, "max": {}, "static": {}}
    for corner in conditions:
        path, tree = trees[corner]
        found["input"][corner] = largest_pin_figure(tree, cell.name, inputs, "capacitance", path) if inputs else None
        # a constant output has no delay tables, so no load bounds it
        timed = outputs if cell.inputs else []
        found["max"][corner] = largest_pin_figure(tree, cell.name, timed, "max_capacitance", path) if timed else None
        found["static"][corner] = leakage(tree, cell.name, path)
    return found


def converter_figures(row, run, values, areas, trees, conditions):
    found = {"area": figure(areas.get(row.cell), f"the area of {row.cell} in the Liberty"), "current": {},
             "swing": {}, "low": {}, "high": {}, "rails": {}, "delay": {}, "point": set(), "standby": {}}
    for corner, (vdd, temp) in conditions.items():
        where, folder = point(corner, temp)
        given = printed(run / "spec" / "swing" / folder / "run.log", [row.current, *row.levels], signed=row.levels)
        found["current"][corner] = given[row.current]
        if row.swing:
            found["swing"][corner] = 2 * spec_value(values, row.swing, where, "mV")
        if row.levels:
            found["low"][corner], found["high"][corner] = (given[name] for name in row.levels)
            found["rails"][corner] = figure(found["high"][corner] - found["low"][corner],
                                            f"the output swing of {row.cell} at {corner}")
        path, tree = trees[corner]
        found["delay"][corner], *entry = worst_delay(tree, row.cell, path)
        found["point"].add(tuple(entry))
        found["standby"][corner] = spec_value(values, row.standby, f"{corner} temp={HOT}", "nA")
    return found


def revision(root=ROOT):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        # a run rewrites the reports and the page itself, which are not sources of the run
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!reports",
                                  ":!doc/datasheet.rst"], cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot tell the commit of {root}: {error}") from error
    return f"{commit} with changes" if changed else commit


def gather(run=RUN, lib=LIB, lef=LEF, limits=LIMITS, root=ROOT, cells=None):
    run = Path(run)
    report = load_report(run / "report.json")
    values = load_values(run / "spec" / "values.csv")
    conditions = corners(limits)
    described = {cell.name: cell for cell in library.cells()}
    names = [name for name, cell in described.items() if cell.kind not in ("tap", "fill")] if cells is None else cells
    known = [row.cell for row in ROWS] + [DRIVER, TERMINATION] + [row.cell for row in CONVERTERS] + [BIAS]
    strange = [name for name in names if name not in known]
    if strange:
        raise DatasheetError(f"the datasheet has no row for {', '.join(strange)}")
    rows = [row for row in ROWS if row.cell in names]
    converters = [row for row in CONVERTERS if row.cell in names]
    trees = libraries(report, lib, root)
    areas = liberty_areas(trees)
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    found = {
        "run": f"signoff {report['version']}, SIGNOFF {report['verdict']}, report.json of {stamp:%Y-%m-%d %H:%M} UTC, "
               f"commit {revision()}",
        "conditions": conditions,
        "rows": rows,
        "cells": {row.cell: cell_figures(row, run, values, areas, conditions) for row in rows},
        "kit": {row.cell: kit_figures(row, run, conditions) for row in rows if row.pair},
        "bias": bias_figures(report, run, values, lef, conditions, root) if BIAS in names else None,
        "driver": driver_figures(run, values, areas, conditions) if DRIVER in names else None,
        "termination": termination_figures(report, run, values, lef, conditions, root) if TERMINATION in names else None,
        "converters": converters,
        "converted": {row.cell: converter_figures(row, run, values, areas, trees, conditions) for row in converters},
        "loads": {},
    }

    # the bias cell and the termination have no Liberty view
    for name in (name for name in known if name in names):
        if name in (BIAS, TERMINATION):
            own = found["bias"] if name == BIAS else found["termination"]
            found["loads"][name] = {"input": dict.fromkeys(conditions), "max": dict.fromkeys(conditions),
                                    "static": own["static"]}
        else:
            found["loads"][name] = load_figures(described[name], trees, conditions)
    return found


# the page

def shown(value):
    """Four significant figures, so that rounding costs at most 0.05 % of the 1 % that the check allows."""
    # a CMOS output's low level is a leakage drop far under a millivolt, which reads better with an exponent
    if abs(value) < 1e-3:
        return f"{value:.3e}"
    places = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def both(values):
    return " / ".join(shown(values[corner]) for corner in CORNERS)


def table(heading, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [heading] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def page(found):
    conditions = " and ".join(f"{corner} ({vdd:.2f} V, {temp:g} C)" for corner, (vdd, temp) in found["conditions"].items())
    lines = [
        "tocml datasheet",
        "===============",
        "",
        "Generated by ``python -m tocml.datasheet`` from the last whole ``signoff run signoff/tocml.toml``. Do not edit.",
        "",
        f"Run: {found['run']}.",
        "",
        "The figures are those of that run (its report, ``spec/values.csv`` and the logs of its benches), on the "
        "extracted cells, and the areas are those of the committed Liberty (the LEF for the bias cell and the "
        "termination) that it read. "
        f"Each is given as tt / ss, at {conditions}, except standby, which is given at {HOT} C at both corners, "
        "where it is highest. CML inputs are driven between VDD - 0.25 V and VDD. Input capacitances, load "
        "limits and static power come from the same Liberty where a cell has one, and the static power is the "
        "largest leakage power over the cell's input states, with PDN high.",
        "",
        "Cells",
        "-----",
        "",
    ]
    rows = []
    for row in found["rows"]:
        cell = found["cells"][row.cell]
        timed = [both(cell["delay"]), both(cell["toggle"])] if row.pair else ["none", "none"]
        rows.append([f"``{row.cell}``", row.function, shown(cell["area"]), both(cell["tail"]), both(cell["swing"]),
                     *timed, both(cell["standby"])])
    lines += table(["Cell", "Function", "Area, um2", "Tail current, uA", "Differential swing, mV", "Delay, ps",
                    "Toggle rate, GHz", "Standby, nA"], rows, (16, 20, 8, 11, 12, 10, 11, 12))
    lines += [
        "The differential swing is peak to peak, twice the least single-ended swing of the outputs over every "
        "input state. The delay is the slowest arc in the compare bench, with 10 fF on each output and 30 ps input "
        "edges (20 to 80 %). A binate input (A and B of the XOR2, S of the MUX2) is moved at each level of the other "
        "inputs, so the delay covers Y rising and falling at each of its edges. "
        "The toggle rate is the highest rate of a square wave at which the fourth cell of a chain of five, each "
        "driving the next and 10 fF on each output, still swings 250 mV. The carry cell is chained through B1, its "
        "slowest input in a chain, with A1 = 1 and A0 = B0 = 0, and the latch from D to Q with CLK = 1. The AND2 and "
        "the XOR2 are chained through their lower input B, with A = 1 and A = 0, and the MUX2 through S, with A1 = 1 and "
        "A0 = 0. The tie has no input, and so no delay or toggle rate.",
        "",
    ]
    lines += line_and_converters(found)
    lines += [
        "Beside sg13g2_stdcell",
        "---------------------",
        "",
    ]
    rows = []
    for row in found["rows"]:
        if not row.pair:
            continue
        kit = found["kit"][row.cell]
        name = f"``{row.kit}``" if row.kit_count == 1 else f"{row.kit_count} ``{row.kit}``"
        rows.append([f"``{row.cell}``", name, shown(kit["kit_area_um2"]), both(kit["kit_delay_ps"]),
                     both(kit["kit_energy_fj"]), both(kit["kit_leakage_nw"]), both(kit["static_uw"]),
                     both(kit["crossover_ghz"])])
    lines += table(["Cell", "Kit cells", "Kit area, um2", "Kit delay, ps", "Kit energy, fJ", "Kit leakage, nW",
                    "CML power, uW", "Equal power, GHz"], rows, (16, 20, 9, 11, 11, 11, 11, 11))
    lines += [
        "Both cells of a row are simulated in one deck with the same loads and input edges, CMOS inputs from rail "
        "to rail. The kit's energy is that of one output transition, and the CML power is the cell's static "
        "supply current times VDD. At the equal-power rate, with every output making one transition a bit, the "
        "kit cells draw as much as the CML cell.",
        "",
    ]
    bias = found["bias"]
    if bias is not None:
        lines += ["Bias cell", "---------", ""]
        lines += table(["Cell", "Area, um2", "Supply current, uA", "Largest load, unit tails",
                        "Wake at largest load, ns", "Standby, nA", "Standby with largest load, uA"],
                       [[f"``{BIAS}``", shown(bias["area"]), both(bias["current"]), str(bias["tails"]),
                         both(bias["wake"]), both(bias["standby"]), both(bias["standby_tails"])]],
                       (16, 10, 12, 12, 12, 12, 14))
        lines += [
            "One bias cell sets VBN for at most the largest load. Its supply current is its own, without the "
            f"tails that it biases. The largest load is {bias['tails']} bare unit tail devices with their drains "
            f"held 0.4 V under VDD. A load of {bias['tails']} cells wakes later and draws more current in standby "
            "than these figures. The wake time runs from PDN rising until every output swing is within 10 % of "
            "its final value.",
            "",
        ]
    lines += loads_and_power(found)
    return "\n".join(lines)


def both_or_none(values):
    return "none" if any(value is None for value in values.values()) else both(values)


def loads_and_power(found):
    if not found["loads"]:
        return []
    rows = [[f"``{cell}``", both_or_none(figures["input"]), both_or_none(figures["max"]), both(figures["static"])]
            for cell, figures in found["loads"].items()]
    lines = ["Loads and power", "---------------", ""]
    lines += table(["Cell", "Input capacitance, fF", "Max capacitance, fF", "Static power, uW"], rows, (22, 26, 26, 26))
    text = [
        "The input capacitance is the largest ``capacitance`` of the cell's input pins and the max capacitance the "
        "largest ``max_capacitance`` of its outputs, both from the Liberty of each corner. The static power of a cell "
        "with a Liberty view is the largest ``leakage_power`` over its states there, or its ``cell_leakage_power`` "
        "where it gives no state, as for the tie, which has no input."]
    if BIAS in found["loads"]:
        text.append("The bias cell's static power is its supply current in the swing deck times VDD.")
    if TERMINATION in found["loads"]:
        text.append(
            "The termination's static power is the driver's tail current in the line bench times VDD, because the "
            "driver's open drains draw that current from VDD through the termination. The driver's Liberty is "
            "characterised with a termination on its outputs, so its own figure holds the same current, and a driver "
            "with its termination draws the driver's figure, not the sum of both.")
    if BIAS in found["loads"] or TERMINATION in found["loads"]:
        text.append("The bias cell and the termination have no Liberty view, and the datasheet gives no capacitance "
                    "for either.")
    return lines + [" ".join(text), ""]


def line_and_converters(found):
    driver, termination, converters = found["driver"], found["termination"], found["converters"]
    if driver is None and termination is None and not converters:
        return []
    rows = []
    if driver is not None:
        rows.append([f"``{DRIVER}``", "Y = A, open drains", shown(driver["area"]), both(driver["tail"]),
                     both(driver["swing"]), "none", both(driver["delay"]), "none"])
    if termination is not None:
        first, second = termination["pair"]
        value = f"{shown(termination['ohm'] / 1000)} kOhm from {first} and from {second} to VDD"
        rows.append([f"``{TERMINATION}``", value, shown(termination["area"]), "none", "none", "none", "none",
                     both(termination["standby"])])
    for row in converters:
        cell = found["converted"][row.cell]
        swing = both(cell["swing"]) if row.swing else "none"
        rails = both(cell["rails"]) if row.levels else "none"
        rows.append([f"``{row.cell}``", row.function, shown(cell["area"]), both(cell["current"]), swing, rails,
                     both(cell["delay"]), both(cell["standby"])])
    lines = ["Line and converters", "-------------------", ""]
    lines += table(["Cell", "Function", "Area, um2", "Current, uA", "Differential swing, mV", "CMOS output swing, V",
                    "Delay, ps", "Standby, nA"], rows, (16, 18, 8, 10, 12, 12, 9, 10))
    text = []
    if driver is not None:
        text.append(
            "The driver's figures come from the line bench, in which it drives a pair of 500 um Metal3 lines "
            f"into a ``{TERMINATION}`` and a ``tocml_buf_1`` with 10 fF on each output. Its current is its tail "
            "current, its swing is the differential swing at the far end, and its delay runs from the driver's "
            "input to the buffer's input, the slower of both nets and both edges. The driver's Liberty gives its "
            "delay into a termination at its own outputs, without the line.")
    if termination is not None:
        text.append(
            "The termination's standby current is that of its supply, which also carries the leakage of the "
            "driver's tail.")
    if converters:
        points = sorted({point for row in converters for point in found["converted"][row.cell]["point"]})
        text.append(
            "The converters' figures come from the swing and standby decks and from the Liberty. A CMOS input "
            "is driven from rail to rail. The current of the CMOS-to-CML converter is its tail current and that "
            "of the CML-to-CMOS converter its whole supply current. Its CMOS output swing is the high level of Y "
            "less its low level, at operating points with no load on Y, and the logic check of ``signoff`` holds "
            "both levels within 10 % of the rails at both corners. A converter's delay is its slowest cell_rise or cell_fall "
            "in the Liberty at an input slew and load of its tables ("
            + " or ".join(f"{slew:g} ps and {load:g} fF" for slew, load in points) + ").")
    return lines + [" ".join(text), ""]


# the check against the committed page

def tables(text):
    """The cells of each list-table of a page, row by row."""
    found, current = [], None
    for line in text.splitlines():
        if line.strip().startswith(".. list-table::"):
            current = []
            found.append(current)
        elif current is not None and re.match(r"^\s*\* - ", line):
            current.append([line.split("* - ", 1)[1].strip()])
        elif current is not None and current and re.match(r"^\s+- ", line):
            current[-1].append(line.split("- ", 1)[1].strip())
        elif current is not None and current and line.strip() and not line.startswith(" "):
            current = None
    return found


def differences(committed, fresh, tolerance=TOLERANCE):
    """Where the fresh page's tables differ from the committed page's: any text, or a figure by more than
    tolerance of the committed figure."""
    old, new = tables(committed), tables(fresh)
    if not old:
        raise DatasheetError("the committed page has no table")
    if [len(rows) for rows in old] != [len(rows) for rows in new]:
        return [f"the tables have {[len(rows) for rows in new]} rows, the committed page {[len(rows) for rows in old]}"]
    found = []
    for number, (old_rows, new_rows) in enumerate(zip(old, new), start=1):
        heading = old_rows[0]
        for old_row, new_row in zip(old_rows, new_rows):
            if len(old_row) != len(new_row):
                found.append(f"table {number}, {old_row[0]}: {len(new_row)} columns, the committed page {len(old_row)}")
                continue
            for column, (was, now) in enumerate(zip(old_row, new_row)):
                where = f"table {number}, {old_row[0]}, {heading[column] if column < len(heading) else column}"
                if NUMBER.sub("#", was) != NUMBER.sub("#", now):
                    found.append(f"{where}: {now!r}, the committed page {was!r}")
                    continue
                for before, after in zip(NUMBER.findall(was), NUMBER.findall(now)):
                    before, after = float(before), float(after)
                    if abs(after - before) > tolerance * abs(before):
                        change = f"{100 * (after - before) / before:+.2f} %" if before else "from zero"
                        found.append(f"{where}: {after:g}, the committed page {before:g} ({change})")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet from the last whole signoff run")
    parser.add_argument("--run", default=str(RUN), help="the run's folder, which holds report.json")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--against", metavar="PAGE", help="fail where a figure differs from PAGE by more than 1 %%")
    parser.add_argument("--root", default=str(ROOT), help="the tree whose views/lib and views/lef the run read")
    parser.add_argument("--cells", nargs="+", metavar="CELL", help="these cells instead of the library's")
    args = parser.parse_args(argv)
    try:
        root = Path(args.root)
        text = page(gather(args.run, root / "views" / "lib", root / "views" / "lef", root=root, cells=args.cells))
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(f"datasheet: wrote {out}")
        if args.against:
            try:
                committed = Path(args.against).read_text()
            except OSError as error:
                raise DatasheetError(f"there is no committed page to compare: {error}") from error
            found = differences(committed, text)
            for line in found:
                print(f"datasheet: {line}")
            if found:
                print(f"datasheet: {out} differs from {args.against}; write it again with python -m tocml.datasheet "
                      "after a whole signoff run and commit it")
                return 1
            print(f"datasheet: every figure is within {100 * TOLERANCE:g} % of {args.against}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
