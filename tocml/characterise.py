"""Characterisation: ngspice decks around a cell's netlist, measured into non-linear delay tables."""

import argparse
import ast
import itertools
import operator
import re
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tocml import ROOT, cdl, library, liberty, ngspice
from tocml import template as template_module
from tocml.cell import SUPPLIES
from tocml.devices import DescriptionError

CONFIG = ROOT / "signoff" / "tocml.toml"
NETLIST = "build/extracted/{cell}.spice"
WORK = ROOT / "build" / "characterise"

SLEWS = (20e-12, 60e-12, 200e-12)
LOADS = (2e-15, 10e-15, 40e-15)

# the arcs check starts every edge from an operating point, so each edge here waits SETTLE,
# over ten time constants of the heaviest load, after the one before
LEAD = 50e-12
SETTLE = 2.5e-9
GUARD = 20e-12
# the largest time step; ngspice takes finer steps on its own through every edge, and a carry cell's
# delays and slews at 4 ps moved by at most 0.12 ps from those at 1 ps, at a third of the run time
STEP = 4e-12
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16"


class CharacterisationError(RuntimeError):
    pass


class MeasurementError(CharacterisationError):
    pass


# configuration

@dataclass
class Setup:
    corners: dict
    levels: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)
    fixture: str = ""
    legal: str = "1"
    cells: dict = field(default_factory=dict)

    def for_cell(self, name):
        own = self.cells.get(name, {})
        return Setup(
            self.corners,
            own.get("levels", self.levels),
            own.get("bias", self.bias),
            own.get("fixture", self.fixture),
            own.get("legal", self.legal),
        )


def _toml(path):
    path = Path(path)
    if not path.exists():
        raise CharacterisationError(f"{path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path} is not TOML: {error}") from error


def load_setup(path=CONFIG):
    path = Path(path)
    config = _toml(path)
    included = config.get("include", [])
    entries = list(config.get("corner", []))
    for name in [included] if isinstance(included, str) else included:
        entries = list(_toml(ROOT / name).get("corner", [])) + entries

    merged = {}
    for entry in entries:
        if "name" not in entry:
            raise CharacterisationError(f"{path}: a [[corner]] has no name")
        merged.setdefault(entry["name"], {}).update(entry)
    corners = {}
    for name, entry in merged.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharacterisationError(f"corner {name} has no {', '.join(missing)}")
        corners[name] = liberty.Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), entry.get("res", "typ"))
    if not corners:
        raise CharacterisationError(f"{path} and its includes name no corner")

    table = config.get("library", {})
    setup = Setup(corners, table.get("levels", {}), table.get("bias", {}), table.get("fixture", ""), table.get("legal", "1"))
    for entry in config.get("cell", []):
        setup.cells[entry.get("name", "")] = entry
    return setup


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def volts(given, vdd):
    """A level from the configuration: a number, or arithmetic on vdd."""
    if isinstance(given, (int, float)) and not isinstance(given, bool):
        return float(given)

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() == "vdd":
            return vdd
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        raise CharacterisationError(f"{given!r} is no level; give a number or arithmetic on vdd")

    try:
        return value(ast.parse(str(given), mode="eval"))
    except SyntaxError as error:
        raise CharacterisationError(f"{given!r} is no level; give a number or arithmetic on vdd") from error


# netlists

def schematic_netlist(cell):
    """The CDL as ngspice reads it: the kit's MOS devices are subcircuits, so M becomes XM."""
    lines = []
    for line in cdl.subckt(cell).splitlines():
        lines.append("X" + line if line[:1] in "Mm" else line)
    return "\n".join(lines) + "\n"


def ports_of(path, name):
    path = Path(path)
    if not path.exists():
        raise CharacterisationError(f"the netlist {path} does not exist")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CharacterisationError(f"{path} has no .subckt {name}")
    return [word for word in match.group(1).split() if "=" not in word]


# what a cell does

@dataclass
class Plan:
    cell: object
    ports: list
    inputs: list
    outputs: list
    complements: dict
    trees: dict
    legal: tuple


def plan(cell, ports, legal="1"):
    inputs = [pin.name for pin in cell.inputs]
    outputs = [pin.name for pin in cell.outputs]
    complements = {pin.name: pin.complement for pin in cell.pins if pin.complement}
    expected = set(cell.ports)
    if set(ports) != expected:
        raise CharacterisationError(
            f"{cell.name}: the netlist's ports {' '.join(ports)} are not the description's {' '.join(cell.ports)}"
        )
    signals = {*inputs, *(complements[name] for name in inputs if name in complements)}
    legal_tree = liberty.parse(legal)
    strangers = liberty.names(legal_tree) - signals
    if strangers:
        raise CharacterisationError(f"{cell.name}: legal names {', '.join(sorted(strangers))}, which is no input of the cell")
    trees = {}
    for output in outputs:
        tree = liberty.parse(cell.function[output])
        strangers = liberty.names(tree) - set(inputs)
        if strangers:
            raise CharacterisationError(f"{cell.name}: the function of {output} names {', '.join(sorted(strangers))}, which is no input")
        trees[output] = tree
    return Plan(cell, ports, inputs, outputs, complements, trees, legal_tree)


def levels_of(plan, vector):
    """Every signal pin's level for a vector of the true inputs."""
    levels = dict(zip(plan.inputs, vector))
    for name in plan.inputs:
        if name in plan.complements:
            levels[plan.complements[name]] = 1 - levels[name]
    return levels


def legal_vectors(plan):
    found = []
    for vector in itertools.product((0, 1), repeat=len(plan.inputs)):
        if liberty.evaluate(plan.legal, levels_of(plan, vector)):
            found.append(vector)
    if not found:
        raise CharacterisationError(f"{plan.cell.name}: no input vector is legal")
    return found


def outputs_of(plan, vector):
    levels = dict(zip(plan.inputs, vector))
    found = {}
    for output, tree in plan.trees.items():
        found[output] = liberty.evaluate(tree, levels)
        if output in plan.complements:
            found[plan.complements[output]] = 1 - found[output]
    return found


@dataclass(frozen=True)
class Stimulus:
    related: str
    side: tuple

    @property
    def label(self):
        return "_".join([self.related] + [f"{name}{level}" for name, level in self.side])


def ends(plan, stimulus):
    """The input vectors before and after the stimulus's input rises."""
    side = dict(stimulus.side)
    return tuple(tuple(level if name == stimulus.related else side[name] for name in plan.inputs) for level in (0, 1))


def stimuli(plan):
    """For each input, the side states in which it switches an output, both ends legal."""
    vectors = set(legal_vectors(plan))
    found = []
    for related in plan.inputs:
        at = plan.inputs.index(related)
        for vector in sorted(vectors):
            if vector[at] != 0:
                continue
            other = vector[:at] + (1,) + vector[at + 1 :]
            if other not in vectors or outputs_of(plan, vector) == outputs_of(plan, other):
                continue
            side = tuple((name, level) for name, level in zip(plan.inputs, vector) if name != related)
            found.append(Stimulus(related, side))
    return found


# decks

def rails(setup, pin, vdd):
    if pin in setup.levels:
        low, high = (volts(level, vdd) for level in setup.levels[pin])
        if low >= high:
            raise CharacterisationError(f"levels of {pin}: the low level {low} is not below the high one {high}")
        return low, high
    return 0.0, vdd


def output_bounds(setup, pin, vdd):
    """The highest 0 and the lowest 1 that an output may show."""
    if pin in setup.levels:
        return rails(setup, pin, vdd)
    return 0.1 * vdd, 0.9 * vdd


def node(port, copy):
    return f"{port.lower()}_{copy}"


NODES = {"v": 2, "i": 2, "r": 2, "c": 2, "l": 2, "d": 2, "e": 4, "g": 4, "f": 2, "h": 2, "m": 4, "q": 3}


def fixture_lines(setup, ports, copy):
    """The configured fixture for one copy: its element names and nodes get the copy's suffix.

    Port nets take the copy's port names, and the fixture's own nets a suffix of their own,
    so that copies in one deck share nothing but ground."""
    names = {port.lower() for port in ports}
    lines = []
    for line in setup.fixture.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in ".+":
            raise CharacterisationError(f"the fixture line {line!r} is not one element; write each element on a line of its own")
        letter = words[0][0].lower()
        if letter == "x":
            count = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 2
        elif letter in NODES:
            count = NODES[letter]
        else:
            raise CharacterisationError(f"the fixture line {line!r} has an element the characteriser does not know")
        renamed = [f"{words[0]}_{copy}"]
        for index, word in enumerate(words[1:], start=1):
            if index > count or word == "0":
                renamed.append(word)
            elif word.lower() in names:
                renamed.append(node(word, copy))
            else:
                renamed.append(f"{word.lower()}_{copy}")
        lines.append(" ".join(renamed))
    return lines


def fixture_cells(setup, names):
    """The cells of the library that the fixture instantiates, in the order it names them."""
    words = [word for line in setup.fixture.splitlines() for word in line.split()[1:]]
    return [word for word in dict.fromkeys(words) if word in names]


def fixture_netlists(setup, known, netlist_for):
    """Netlists of the own cells that the fixture instantiates; each must exist."""
    found = []
    for name in fixture_cells(setup, known):
        path = Path(netlist_for(known[name]))
        if not path.exists():
            raise CharacterisationError(f"the fixture's {name} has no netlist {shown(path)}")
        found.append(path)
    return tuple(found)


def pwl(points):
    return "pwl(" + " ".join(f"{at:.9g} {value:.9g}" for at, value in points) + ")"


@dataclass
class Timeline:
    slew: float
    ramp: float
    starts: tuple
    end: float

    def window(self, index):
        start = self.starts[index] - GUARD
        stop = self.starts[index + 1] - GUARD if index + 1 < len(self.starts) else self.end
        return start, stop


def timeline(slew):
    ramp = liberty.ramp_length(slew)
    first = LEAD
    second = first + ramp + SETTLE
    return Timeline(slew, ramp, (first, second), second + ramp + SETTLE)


def fixed_sources(setup, plan, vdd):
    """{port: volts} of every port held by a source: supplies and biased ports."""
    signals = {*plan.inputs, *plan.outputs, *plan.complements.values()}
    found = {}
    for port in plan.ports:
        if port in signals:
            continue
        if port in SUPPLIES:
            found[port] = vdd if port == "VDD" else 0.0
        elif port in setup.bias:
            if str(setup.bias[port]).lower() != "open":
                found[port] = volts(setup.bias[port], vdd)
        else:
            raise CharacterisationError(f"{plan.cell.name}: port {port} is no signal, supply or configured bias")
    return found


def copy_lines(setup, plan, corner, copy, waves, load):
    """One copy of the cell with its own sources, so that each copy's charges can be told apart.
    waves maps each signal input to its PWL points."""
    vdd = corner.vdd
    lines = [f"xdut_{copy} {' '.join(node(port, copy) for port in plan.ports)} {plan.cell.name}"]
    for port, value in fixed_sources(setup, plan, vdd).items():
        lines.append(f"v{node(port, copy)} {node(port, copy)} 0 {value:.6g}")
    for pin, points in waves.items():
        lines.append(f"v{node(pin, copy)} {node(pin, copy)} 0 {pwl(points)}")
    for output in plan.outputs:
        for pin in (output, plan.complements.get(output)):
            if pin:
                lines.append(f"c{node(pin, copy)} {node(pin, copy)} 0 {load:.6g}")
    return lines + fixture_lines(setup, plan.ports, copy)


def input_waves(setup, plan, stimulus, line, vdd):
    """PWL points of every input: the related one rises at the first start and falls at the second."""
    waves = {}
    side = dict(stimulus.side)
    for name in plan.inputs:
        for pin, inverted in ((name, False), (plan.complements.get(name), True)):
            if not pin:
                continue
            low, high = rails(setup, pin, vdd)
            if name == stimulus.related:
                first, second = (high, low) if inverted else (low, high)
                waves[pin] = [
                    (0.0, first),
                    (line.starts[0], first),
                    (line.starts[0] + line.ramp, second),
                    (line.starts[1], second),
                    (line.starts[1] + line.ramp, first),
                    (line.end, first),
                ]
            else:
                level = side[name] ^ inverted
                waves[pin] = [(0.0, high if level else low), (line.end, high if level else low)]
    return waves


def header(corner, netlist, others=()):
    return [
        ngspice.header(corner.process, f"res_{corner.res}"),
        *(f'.include "{Path(path).resolve()}"' for path in (netlist, *others)),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]


def row_deck(setup, plan, corner, netlist, stimulus, slew, loads, stem, others=()):
    line = timeline(slew)
    waves = input_waves(setup, plan, stimulus, line, corner.vdd)
    lines = [f"* {plan.cell.name} at {corner.name}, {stimulus.label}, slew {slew * 1e12:g} ps"]
    lines += header(corner, netlist, others)
    for copy, load in enumerate(loads):
        lines += copy_lines(setup, plan, corner, copy, waves, load)
    lines += [
        f".option {OPTIONS}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran {STEP / 4:.3g} {line.end:.6g} 0 {STEP:.3g}",
        f"wrdata {stem}.txt {' '.join(probes(setup, plan, corner, len(loads)))}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", line


def probes(setup, plan, corner, copies):
    found = []
    signals = [*plan.inputs, *[plan.complements[pin] for pin in plan.inputs if pin in plan.complements]]
    outputs = [*plan.outputs, *[plan.complements[pin] for pin in plan.outputs if pin in plan.complements]]
    for copy in range(copies):
        found += [f"v({node(pin, copy)})" for pin in signals + outputs]
        found += [f"i(v{node(port, copy)})" for port in fixed_sources(setup, plan, corner.vdd)]
        found += [f"i(v{node(pin, copy)})" for pin in signals]
    return found


def output_pins(plan):
    return [*plan.outputs, *[plan.complements[pin] for pin in plan.outputs if pin in plan.complements]]


def static_deck(setup, plan, corner, netlist, vectors, others=()):
    lines = [f"* {plan.cell.name} at {corner.name}, static power"]
    lines += header(corner, netlist, others)
    currents = []
    for copy, vector in enumerate(vectors):
        levels = levels_of(plan, vector)
        waves = {}
        for pin, level in levels.items():
            low, high = rails(setup, pin, corner.vdd)
            waves[pin] = [(0.0, high if level else low), (1e-9, high if level else low)]
        lines += copy_lines(setup, plan, corner, copy, waves, 0.0)
        sources = {**fixed_sources(setup, plan, corner.vdd), **{pin: waves[pin][0][1] for pin in levels}}
        currents.append({f"i(v{node(port, copy)})": value for port, value in sources.items()})
    names = [name for found in currents for name in found]
    names += [f"v({node(pin, copy)})" for copy in range(len(vectors)) for pin in output_pins(plan)]
    lines += [f".option {OPTIONS}", ".control", "option numdgt=10", "op"]
    lines += [f"print {name}" for name in names]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", currents


# measurement

def read_waves(path, names, end):
    """Columns of a wrdata file by name; a missing, short or garbled file raises."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"the simulator wrote no {path.name}")
    rows = path.read_text().split("\n")
    heading = rows[0].split() if rows else []
    if not heading or heading[0] != "time":
        raise MeasurementError(f"{path.name} has no heading line")
    missing = [name for name in names if name not in heading]
    if missing:
        raise MeasurementError(f"{path.name} has no column {missing[0]}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        words = row.split()
        if not words:
            continue
        if len(words) != len(heading):
            raise MeasurementError(f"{path.name}, line {number}: {len(words)} values for {len(heading)} columns")
        try:
            values.append([float(word) for word in words])
        except ValueError as error:
            raise MeasurementError(f"{path.name}, line {number}: {error}") from error
    data = np.array(values)
    if len(values) < 2:
        raise MeasurementError(f"{path.name} holds fewer than two time points")
    if not np.isfinite(data).all():
        raise MeasurementError(f"{path.name} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path.name}: time does not rise")
    if data[-1, 0] < end * (1 - 1e-6):
        raise MeasurementError(f"{path.name} stops at {data[-1, 0]:.4g} s, before {end:.4g} s")
    return {name: data[:, heading.index(name)] for name in ["time", *names]}


def crossings(times, values, level, rising):
    """Every time at which values pass level in one direction, linearly interpolated."""
    above = (values - level) if rising else (level - values)
    at = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0))
    share = above[at] / (above[at] - above[at + 1])
    return list(times[at] + (times[at + 1] - times[at]) * share)


def first_crossing(times, values, level, rising, start, stop, what):
    inside = (times >= start) & (times <= stop)
    found = crossings(times[inside], values[inside], level, rising)
    if not found:
        raise MeasurementError(f"{what} never {'rises' if rising else 'falls'} through {level:.4g} V")
    return found[0]


def value_at(times, values, at):
    slack = 1e-6 * abs(times[-1])
    if not times[0] - slack <= at <= times[-1] + slack:
        raise MeasurementError(f"no value at {at:.4g} s")
    return float(np.interp(at, times, values))


@dataclass
class Edge:
    rising: bool
    low: float
    high: float
    middle: float
    slew: float


def edge(times, values, start, stop, what):
    """An output edge between two steady levels, measured at the library's thresholds of its own swing."""
    before, after = value_at(times, values, start), value_at(times, values, stop)
    rising = after > before
    low, high = sorted((before, after))
    if high - low <= 0:
        raise MeasurementError(f"{what} does not move")

    def level(name):
        return low + liberty.threshold(name) * (high - low)

    middle = first_crossing(times, values, level("output_threshold_pct"), rising, start, stop, what)
    lower = first_crossing(times, values, level("slew_lower_threshold_pct"), rising, start, stop, what)
    upper = first_crossing(times, values, level("slew_upper_threshold_pct"), rising, start, stop, what)
    return Edge(rising, low, high, middle, abs(upper - lower) / liberty.SLEW_DERATE)


def reference(times, values, low, high, start, stop, rising, what):
    """When an input passes the input threshold of its stated levels."""
    level = low + liberty.threshold("input_threshold_pct") * (high - low)
    return first_crossing(times, values, level, rising, start, stop, what)


def charge(times, amperes, start, stop):
    """What a source delivered between start and stop beyond its current at stop."""
    inside = (times >= start) & (times <= stop)
    spans, flows = times[inside], amperes[inside]
    if len(spans) < 2:
        raise MeasurementError("too few time points to integrate")
    standing = value_at(times, amperes, stop)
    return float(np.trapezoid(flows - standing, spans))


def check_levels(setup, pin, found, wanted, vdd, what):
    highest_zero, lowest_one = output_bounds(setup, pin, vdd)
    if found.rising != bool(wanted):
        raise MeasurementError(f"{what} {'rises' if found.rising else 'falls'}, and its function says it {'rises' if wanted else 'falls'}")
    if found.low > highest_zero or found.high < lowest_one:
        raise MeasurementError(
            f"{what} swings from {found.low:.4g} to {found.high:.4g} V, short of a 0 at {highest_zero:.4g} V or lower "
            f"and a 1 at {lowest_one:.4g} V or higher"
        )


def measure_row(setup, plan, corner, stimulus, line, loads, data):
    """{(output, edge): [(delay, slew, energy) for each load]} and {input pin: [capacitance]} from one row deck."""
    vdd = corner.vdd
    sources = fixed_sources(setup, plan, vdd)
    toggled = [stimulus.related] + [plan.complements[stimulus.related]] * (stimulus.related in plan.complements)
    before, after = ends(plan, stimulus)
    vectors = [before, after, before]
    times = data["time"]
    timing, capacitance = {}, {pin: [] for pin in toggled}
    for index in range(2):
        start, stop = line.window(index)
        old, new = outputs_of(plan, vectors[index]), outputs_of(plan, vectors[index + 1])
        switching = [pin for pin in new if new[pin] != old[pin]]
        rising_input = index == 0
        for copy, load in enumerate(loads):
            low, high = rails(setup, stimulus.related, vdd)
            at = reference(times, data[f"v({node(stimulus.related, copy)})"], low, high, start, stop, rising_input,
                           f"{stimulus.related} of copy {copy}")
            drawn = sum(value * charge(times, -data[f"i(v{node(port, copy)})"], start, stop) for port, value in sources.items())
            energy = (drawn - len(switching) * load * vdd**2 / 2) / max(1, len(switching))
            for pin in switching:
                what = f"{pin} of copy {copy} ({plan.cell.name}, {corner.name}, {stimulus.label})"
                found = edge(times, data[f"v({node(pin, copy)})"], start, stop, what)
                check_levels(setup, pin, found, new[pin], vdd, what)
                kind = "rise" if found.rising else "fall"
                timing.setdefault((pin, kind), []).append((found.middle - at, found.slew, energy))
            if load == min(loads):
                for pin in toggled:
                    low, high = rails(setup, pin, vdd)
                    delivered = charge(times, -data[f"i(v{node(pin, copy)})"], start, stop)
                    capacitance[pin].append(abs(delivered) / (high - low))
    return timing, capacitance


def static_levels(setup, plan, corner, log, vectors):
    """Every output of each static copy must stand at the level that its function gives."""
    for copy, vector in enumerate(vectors):
        for pin, wanted in outputs_of(plan, vector).items():
            name = f"v({node(pin, copy)})"
            volts = ngspice.values(log, [name])[name]
            highest_zero, lowest_one = output_bounds(setup, pin, corner.vdd)
            if (volts < lowest_one) if wanted else (volts > highest_zero):
                bound = f"a 1 at {lowest_one:.4g} V or higher" if wanted else f"a 0 at {highest_zero:.4g} V or lower"
                raise MeasurementError(
                    f"{pin} of {plan.cell.name} at {corner.name}, {when(plan, vector)}, stands at {volts:.4g} V, "
                    f"and its function asks for {bound}"
                )


def static_power(log, currents):
    """Static power of each copy from every source, inputs included."""
    powers = []
    for sources in currents:
        found = ngspice.values(log, list(sources))
        powers.append(sum(-value * found[name] for name, value in sources.items()))
    return powers


# runs

class Workers:
    """A pool in which each thread keeps one run folder."""

    def __init__(self, jobs, folder):
        self.jobs, self.folder = max(1, jobs), Path(folder)
        self.local, self.lock, self.count, self.seconds = threading.local(), threading.Lock(), 0, {}

    def own(self):
        if not hasattr(self.local, "folder"):
            with self.lock:
                self.local.folder = self.folder / f"worker{self.count}"
                self.count += 1
        return self.local.folder

    def run(self, task):
        folder = self.own()
        started = time.monotonic()
        result = task(folder)
        with self.lock:
            name = task.corner.name
            self.seconds[name] = self.seconds.get(name, 0.0) + time.monotonic() - started
        return result


@dataclass
class RowTask:
    setup: Setup
    plan: Plan
    corner: object
    netlist: Path
    stimulus: Stimulus
    slew: float
    loads: tuple
    others: tuple = ()

    def __call__(self, folder):
        stem = f"{self.plan.cell.name}_{self.corner.name}_{self.stimulus.label}_{self.slew * 1e12:g}ps"
        deck, line = row_deck(self.setup, self.plan, self.corner, self.netlist, self.stimulus, self.slew, self.loads, stem, self.others)
        (folder / f"{stem}.txt").unlink(missing_ok=True)
        ngspice.run(deck, folder)
        names = probes(self.setup, self.plan, self.corner, len(self.loads))
        data = read_waves(folder / f"{stem}.txt", names, line.end)
        return measure_row(self.setup, self.plan, self.corner, self.stimulus, line, self.loads, data)


@dataclass
class StaticTask:
    setup: Setup
    plan: Plan
    corner: object
    netlist: Path
    vectors: list
    others: tuple = ()

    def __call__(self, folder):
        deck, currents = static_deck(self.setup, self.plan, self.corner, self.netlist, self.vectors, self.others)
        log = ngspice.run(deck, folder)
        static_levels(self.setup, self.plan, self.corner, log, self.vectors)
        return static_power(log, currents)


def switched(plan, stimulus):
    """The output pins that change when the stimulus's input changes."""
    old, new = (outputs_of(plan, vector) for vector in ends(plan, stimulus))
    return {pin for pin in new if new[pin] != old[pin]}


def when(plan, vector):
    return " & ".join(name if level else f"!{name}" for name, level in zip(plan.inputs, vector)) or "1"


def collect(plan, stimuli_found, rows, capacitances, slews, loads):
    """Tables of each arc, taking the slowest side state at each point."""
    arcs = []
    pins = [*plan.outputs, *[plan.complements[pin] for pin in plan.outputs if pin in plan.complements]]
    for pin in pins:
        true = next(output for output in plan.outputs if pin in (output, plan.complements.get(output)))
        tree = plan.trees[true] if pin == true else ("not", plan.trees[true])
        for related in sorted(liberty.names(plan.trees[true]), key=plan.inputs.index):
            sense = liberty.sense(tree, related)
            if sense == "non_unate":
                raise CharacterisationError(f"{plan.cell.name}: {pin} is not unate in {related}, which is not characterised yet")
            tables = {}
            passing = [found for found in stimuli_found if found.related == related and pin in switched(plan, found)]
            if not passing:
                raise CharacterisationError(f"{plan.cell.name}: no legal side state passes {related} to {pin}")
            for kind in ("rise", "fall"):
                grid = [[None] * len(loads) for _ in slews]
                for stimulus in passing:
                    for row, slew in enumerate(slews):
                        values = rows.get((stimulus, slew), {}).get((pin, kind))
                        if values is None or len(values) != len(loads):
                            raise CharacterisationError(f"{plan.cell.name}: no {kind} of {pin} from {stimulus.label} at slew {slew:g}")
                        for column, value in enumerate(values):
                            if grid[row][column] is None or value[0] > grid[row][column][0]:
                                grid[row][column] = value
                tables[kind] = grid
            arcs.append(
                liberty.Arc(
                    pin,
                    related,
                    sense,
                    cell_rise=[[value[0] for value in row] for row in tables["rise"]],
                    cell_fall=[[value[0] for value in row] for row in tables["fall"]],
                    rise_transition=[[value[1] for value in row] for row in tables["rise"]],
                    fall_transition=[[value[1] for value in row] for row in tables["fall"]],
                    rise_energy=[[value[2] for value in row] for row in tables["rise"]],
                    fall_energy=[[value[2] for value in row] for row in tables["fall"]],
                )
            )
    pins_out = []
    for name in plan.inputs:
        for pin in (name, plan.complements.get(name)):
            if pin:
                values = capacitances.get(pin)
                if not values:
                    raise CharacterisationError(f"{plan.cell.name}: no capacitance was measured on {pin}")
                pins_out.append(liberty.Pin(pin, "input", capacitance=float(np.mean(values))))
    return arcs, pins_out


def characterise(corners, cells, netlist_for, jobs, setup, template, slews=SLEWS, loads=LOADS, work=WORK):
    """{corner name: (liberty.Library, seconds in ngspice)}."""
    workers = Workers(jobs, work)
    tasks, plans, others = [], {}, {}
    known = {cell.name: cell for cell in library.cells(template)}
    for cell in cells:
        own = setup.for_cell(cell.name)
        netlist = netlist_for(cell)
        others[cell.name] = fixture_netlists(own, known, netlist_for)
        plans[cell.name] = (own, plan(cell, ports_of(netlist, cell.name), own.legal), netlist)
    for corner in corners:
        for name, (own, found, netlist) in plans.items():
            for stimulus in stimuli(found):
                for slew in slews:
                    task = RowTask(own, found, corner, netlist, stimulus, slew, tuple(loads), others[name])
                    tasks.append(("row", corner.name, name, (stimulus, slew), task))
            task = StaticTask(own, found, corner, netlist, legal_vectors(found), others[name])
            tasks.append(("static", corner.name, name, None, task))
    with ThreadPoolExecutor(max_workers=workers.jobs) as pool:
        futures = [(task, pool.submit(workers.run, task[-1])) for task in tasks]
        results = [(task, future.result()) for task, future in futures]

    libraries = {}
    for corner in corners:
        views = []
        for cell in cells:
            own, found, netlist = plans[cell.name]
            rows, capacitances, leakage = {}, {}, {}
            for (kind, corner_name, name, key, _), result in results:
                if corner_name != corner.name or name != cell.name:
                    continue
                if kind == "row":
                    timing, measured = result
                    rows[key] = timing
                    for pin, values in measured.items():
                        capacitances.setdefault(pin, []).extend(values)
                else:
                    leakage = {when(found, vector): watts for vector, watts in zip(legal_vectors(found), result)}
            arcs, inputs = collect(found, stimuli(found), rows, capacitances, slews, loads)
            pins = inputs + [liberty.Pin(port, "input") for port in ("VBN", "PDN") if port in found.ports]
            for output in found.outputs:
                pins.append(liberty.Pin(output, "output", cell.function[output]))
                if output in found.complements:
                    pins.append(liberty.Pin(found.complements[output], "output", liberty.complement(cell.function[output])))
            views.append(liberty.CellView(cell.name, cell.width(template) * template.height, pins, arcs, leakage))
        netlists = {shown(path) for cell in cells for path in (plans[cell.name][2], *others[cell.name])}
        source = "generated by tocml.characterise from " + ", ".join(sorted(netlists))
        source += f" at {corner.name} (mos_{corner.process}, res_{corner.res}, {corner.vdd:g} V, {corner.temp:g} C); do not edit"
        libraries[corner.name] = (
            liberty.Library(f"tocml_{corner.name}", corner, list(slews), list(loads), views, source),
            workers.seconds.get(corner.name, 0.0),
        )
    return libraries


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def logic_cells(template):
    return [cell for cell in library.cells(template) if cell.kind in ("logic", "tie") and cell.outputs]


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the tocml cells into Liberty")
    parser.add_argument("--out", required=True, help="folder for tocml_CORNER.lib")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--corner", action="append", help="a corner of the limits file (default: every one)")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--netlist", default=NETLIST, help="netlist of each cell, {cell} standing for its name")
    source.add_argument("--schematic", action="store_true", help="the flat netlist written from each description, with no parasitics")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--cells", nargs="*", help="only these cells")
    args = parser.parse_args(argv)

    try:
        setup = load_setup(args.config)
        template = template_module.load()
        cells = logic_cells(template)
    except (CharacterisationError, DescriptionError, template_module.TemplateError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    unknown = [name for name in args.corner or [] if name not in setup.corners]
    if unknown:
        parser.error(f"no corner {unknown[0]}; the configuration has {', '.join(setup.corners)}")
    chosen = [setup.corners[name] for name in args.corner] if args.corner else list(setup.corners.values())
    if args.cells:
        cells = [cell for cell in cells if cell.name in args.cells]
    if not cells:
        parser.error("no cell with logic to characterise")

    def netlist_for(cell):
        if args.schematic:
            path = WORK / "netlists" / f"{cell.name}.schematic.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"* written by tocml.characterise from the description of {cell.name}, no parasitics\n" + schematic_netlist(cell))
            return path
        return ROOT / args.netlist.format(cell=cell.name)

    started = time.monotonic()
    try:
        libraries = characterise(chosen, cells, netlist_for, args.jobs, setup, template)
    except (CharacterisationError, ngspice.SimulationError, liberty.LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    for name, (found, seconds) in libraries.items():
        path = liberty.write(out / f"tocml_{name}.lib", found)
        print(f"{path}: {len(found.cells)} cells, {seconds:.1f} s of ngspice")
    print(f"characterise: {time.monotonic() - started:.1f} s with {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
