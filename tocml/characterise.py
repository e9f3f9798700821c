"""Characterisation: ngspice decks around a cell's netlist, measured into non-linear delay tables."""

import argparse
import ast
import itertools
import math
import operator
import re
import sys
import threading
import time
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tocml import ROOT, cdl, library, liberty, ngspice
from tocml import template as template_module
from tocml.cell import STATE, SUPPLIES
from tocml.devices import DescriptionError

CONFIG = ROOT / "signoff" / "tocml.toml"
NETLIST = "build/extracted/{cell}.spice"
WORK = ROOT / "build" / "characterise"

# the loads reach 160 fF, a fan-out of three carry-cell data inputs, and the slews reach the
# output slew of a cell at about that load
SLEWS = (20e-12, 60e-12, 200e-12, 800e-12)
LOADS = (2e-15, 10e-15, 20e-15, 40e-15, 80e-15, 160e-15)

# the arcs check starts every edge from an operating point, so each edge here waits at least
# SETTLE, and SETTLE_TAU time constants of the library's load resistor on the heaviest load, after
# the one before
LEAD = 50e-12
SETTLE = 2.5e-9
SETTLE_TAU = 8
LOAD_OHMS = 3000.0
GUARD = 20e-12
# a latch is brought to the value that it holds by its inputs, each edge QUIET after the one before;
# its delays from the enable moved by 1.2 ps at most against 1.5 ns
QUIET = 0.5e-9
# the largest time step; ngspice takes finer steps on its own through every edge. Against 4 ps, the
# carry cell's B0 arcs at 20 ps moved by at most 0.73 ps (0.54 %) in delay and 0.88 ps in slew, at
# under a third of the run time
STEP = 20e-12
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


# A device drawn as single-finger transistors is extracted as one kit device a finger, and a deck
# spends most of its time in their models. Fingers on the same four nets with the same sizes are
# therefore simulated as one device with m, which the kit's subcircuit hands to the model as its
# multiplier, so the circuit is the same. A finger whose drain and source are the other way round
# joins them with its drain and source sizes exchanged, since the model is symmetric.
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SYMMETRIC = {"w", "l", "ng", "ad", "as", "pd", "ps", "pre_layout"}


def merge_fingers(text):
    """The netlist with parallel fingers of one size joined into one device each."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    kept, groups = [], {}
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xX" or not MOS.match(words[5]) or any("=" in word for word in words[1:6]):
            kept.append(line)
            continue
        try:
            sizes = dict(word.split("=", 1) for word in words[6:])
        except ValueError:
            raise CharacterisationError(f"cannot read the device line {line!r}") from None
        count = float(sizes.pop("m", "1"))
        drain, gate, source, body = words[1:5]
        if set(sizes) <= SYMMETRIC:
            turned = {SWAPPED.get(key, key): value for key, value in sizes.items()}
            if (source, sorted(turned.items())) < (drain, sorted(sizes.items())):
                drain, source, sizes = source, drain, turned
        key = (words[5].lower(), drain, gate, source, body, tuple(sorted(sizes.items())))
        if key not in groups:
            groups[key] = [words[0], 0.0, len(kept)]
            kept.append(None)
        groups[key][1] += count
    for (model, drain, gate, source, body, sizes), (name, count, at) in groups.items():
        kept[at] = " ".join([name, drain, gate, source, body, model, *(f"{key}={value}" for key, value in sizes), f"m={count:g}"])
    return "\n".join(kept) + "\n"


def merged(path, folder):
    """A copy of a netlist in folder with its parallel fingers joined."""
    path = Path(path)
    if not path.exists():
        raise CharacterisationError(f"the netlist {path} does not exist")
    target = Path(folder) / path.name
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {shown(path)} with its parallel fingers joined by tocml.characterise\n" + merge_fingers(path.read_text()))
    return target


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
    latch: dict = field(default_factory=dict)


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
    latch = dict(cell.latch)
    if latch and (set(latch) != {"enable", "data_in"} or not set(latch.values()) <= set(inputs) or len(inputs) != 2):
        raise CharacterisationError(f"{cell.name}: a latch is characterised with its enable and data_in as its only inputs")
    state = set(STATE) if latch else set()
    trees = {}
    for output in outputs:
        tree = liberty.parse(cell.function[output])
        strangers = liberty.names(tree) - set(inputs) - state
        if strangers:
            raise CharacterisationError(f"{cell.name}: the function of {output} names {', '.join(sorted(strangers))}, which is no input")
        trees[output] = tree
    return Plan(cell, ports, inputs, outputs, complements, trees, legal_tree, latch)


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


def outputs_of(plan, vector, held=0):
    """Every output pin's level for a vector; a closed latch shows the value it holds."""
    levels = dict(zip(plan.inputs, vector))
    if plan.latch:
        stored = levels[plan.latch["data_in"]] if levels[plan.latch["enable"]] else held
        levels |= {STATE[0]: stored, STATE[1]: 1 - stored}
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
    """For each input, the side states in which it switches an output, both ends legal.
    A latch's enable is left to the clock decks."""
    vectors = set(legal_vectors(plan))
    found = []
    for related in plan.inputs:
        if plan.latch and related == plan.latch["enable"]:
            continue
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


def elements(fixture):
    """(words, node count) of each element of a fixture."""
    found = []
    for line in fixture.splitlines():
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
        found.append((words, count))
    return found


def held(setup, ports, bias_cells):
    """The setup whose fixture lacks its instances of bias_cells, for decks in which sources hold the
    ports that those cells drive. An element left with a net of its own that no other element
    reaches goes too, such as the source that fed a bias cell's supply."""
    kept = [(words, count) for words, count in elements(setup.fixture) if not (words[0][0].lower() == "x" and words[count + 1] in bias_cells)]
    names = {port.lower() for port in ports} | {"0"}
    while True:
        nets = [{word.lower() for word in words[1 : count + 1]} - names for words, count in kept]
        reached = Counter(net for own in nets for net in own)
        lonely = {index for index, own in enumerate(nets) if any(reached[net] == 1 for net in own)}
        if not lonely:
            break
        kept = [element for index, element in enumerate(kept) if index not in lonely]
    fixture = "\n".join(" ".join(words) for words, _ in kept)
    return Setup(setup.corners, setup.levels, setup.bias, fixture, setup.legal, setup.cells)


def fixture_lines(setup, ports, copy):
    """The configured fixture for one copy: its element names and nodes get the copy's suffix.

    Port nets take the copy's port names, and the fixture's own nets a suffix of their own,
    so that copies in one deck share nothing but ground."""
    names = {port.lower() for port in ports}
    lines = []
    for words, count in elements(setup.fixture):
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


def settling(loads):
    return max(SETTLE, SETTLE_TAU * LOAD_OHMS * max(loads, default=0.0))


def load_groups(loads):
    """The loads in decks of their own: those that settle within SETTLE, and the heavier ones, whose
    longer runs the light copies need not share."""
    light = tuple(load for load in sorted(loads) if settling([load]) == SETTLE)
    heavy = tuple(load for load in sorted(loads) if settling([load]) > SETTLE)
    return tuple(group for group in (light, heavy) if group)


def timeline(slew, loads=(0.0,)):
    ramp = liberty.ramp_length(slew)
    settle = settling(loads)
    first = LEAD
    second = first + ramp + settle
    return Timeline(slew, ramp, (first, second), whole(second + ramp + settle))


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


def copy_lines(setup, plan, corner, copy, waves, load, bias=None):
    """One copy of the cell with its own sources and fixture, so that each copy's charges can be told
    apart. waves maps each signal input to its PWL points. Given bias, {port: volts} of the ports that
    the fixture's bias cell drives, sources hold those ports, and setup is the one that held() gives."""
    vdd = corner.vdd
    lines = [f"xdut_{copy} {' '.join(node(port, copy) for port in plan.ports)} {plan.cell.name}"]
    for port, value in {**fixed_sources(setup, plan, vdd), **(bias or {})}.items():
        lines.append(f"v{node(port, copy)} {node(port, copy)} 0 {value:.6g}")
    for pin, points in waves.items():
        lines.append(f"v{node(pin, copy)} {node(pin, copy)} 0 {pwl(points)}")
    for output in plan.outputs:
        for pin in (output, plan.complements.get(output)):
            if pin:
                lines.append(f"c{node(pin, copy)} {node(pin, copy)} 0 {load:.6g}")
    return lines + fixture_lines(setup, plan.ports, copy)


def open_ports(setup, plan):
    """Ports that no source holds, which the fixture drives."""
    signals = {*plan.inputs, *plan.outputs, *plan.complements.values()}
    return [port for port in plan.ports if port not in signals and port not in SUPPLIES and str(setup.bias.get(port)).lower() == "open"]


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


def row_deck(setup, plan, corner, netlist, stimulus, slew, loads, stem, others=(), bias=None):
    line = timeline(slew, loads)
    waves = input_waves(setup, plan, stimulus, line, corner.vdd)
    lines = [f"* {plan.cell.name} at {corner.name}, {stimulus.label}, slew {slew * 1e12:g} ps"]
    lines += header(corner, netlist, others)
    for copy, load in enumerate(loads):
        lines += copy_lines(setup, plan, corner, copy, waves, load, bias)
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


def static_deck(setup, plan, corner, netlist, vectors, others=(), held=None, bias=None):
    """The deck, each copy's {current name: volts of its source}, and the end of its run. held gives,
    copy by copy, the value that a closed latch holds, or None. An operating point cannot be trusted to
    find a held value, so a latch is brought to it by its inputs in a short run, whose last values stand
    for the operating point; every other deck is an operating point, and its end None."""
    lines = [f"* {plan.cell.name} at {corner.name}, static power"]
    lines += header(corner, netlist, others)
    currents = []
    held = held or [None] * len(vectors)
    end = None
    if any(value is not None for value in held):
        ramp = liberty.ramp_length(SLEWS[0])
        closing, moving = LEAD + ramp / 2, LEAD + 1.5 * ramp + QUIET
        end = whole(moving + ramp / 2 + SETTLE)
    for copy, vector in enumerate(vectors):
        levels = levels_of(plan, vector)
        shares = {name: [(0.0, level), (end or 1e-9, level)] for name, level in zip(plan.inputs, vector)}
        if held[copy] is not None:
            enable, data_in = plan.latch["enable"], plan.latch["data_in"]
            data = dict(zip(plan.inputs, vector))[data_in]
            shares[enable] = logic_points(1, [(closing, 0)], ramp, end)
            if data != held[copy]:
                shares[data_in] = logic_points(held[copy], [(moving, data)], ramp, end)
        waves = pin_waves(setup, plan, shares, corner.vdd)
        lines += copy_lines(setup, plan, corner, copy, waves, 0.0, bias)
        sources = {**fixed_sources(setup, plan, corner.vdd), **{pin: waves[pin][-1][1] for pin in levels}}
        currents.append({f"i(v{node(port, copy)})": value for port, value in sources.items()})
    names = [name for found in currents for name in found]
    names += [f"v({node(pin, copy)})" for copy in range(len(vectors)) for pin in output_pins(plan)]
    if end is not None:
        lines += run_lines(end, "static", names)
    else:
        lines += [f".option {OPTIONS}", ".control", "option numdgt=10", "op"]
        lines += [f"print {name}" for name in names]
        lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", currents, end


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


def pair(plan, pin):
    """A pin and its complement, where it has one."""
    return [pin, plan.complements[pin]] if pin in plan.complements else [pin]


def measure_edge(setup, plan, corner, data, copy, load, related, rising, window, old, new, label):
    """What one copy does through one edge of related: {(input, output, edge): (delay, slew, energy)} of
    every output that goes from old to new, timed from the crossing of related and from that of its
    complement, and {pin: capacitance} of related and its complement."""
    vdd = corner.vdd
    times = data["time"]
    start, stop = window
    sources = fixed_sources(setup, plan, vdd)
    switching = [pin for pin in new if new[pin] != old[pin]]
    crossed = {}
    for pin in pair(plan, related):
        low, high = rails(setup, pin, vdd)
        moves = rising if pin == related else not rising
        crossed[pin] = reference(times, data[f"v({node(pin, copy)})"], low, high, start, stop, moves, f"{pin} of copy {copy}")
    drawn = sum(value * charge(times, -data[f"i(v{node(port, copy)})"], start, stop) for port, value in sources.items())
    energy = (drawn - len(switching) * load * vdd**2 / 2) / max(1, len(switching))
    timing = {}
    for pin in switching:
        what = f"{pin} of copy {copy} ({plan.cell.name}, {corner.name}, {label})"
        found = edge(times, data[f"v({node(pin, copy)})"], start, stop, what)
        check_levels(setup, pin, found, new[pin], vdd, what)
        for source, at in crossed.items():
            timing[source, pin, "rise" if found.rising else "fall"] = (found.middle - at, found.slew, energy)
    capacitance = {}
    for pin in pair(plan, related):
        low, high = rails(setup, pin, vdd)
        capacitance[pin] = abs(charge(times, -data[f"i(v{node(pin, copy)})"], start, stop)) / (high - low)
    return timing, capacitance


def measure_row(setup, plan, corner, stimulus, line, loads, data):
    """{(input, output, edge): [(delay, slew, energy) for each load]} and {input pin: [capacitance]} from one row deck."""
    toggled = pair(plan, stimulus.related)
    before, after = ends(plan, stimulus)
    vectors = [before, after, before]
    timing, capacitance = {}, {pin: [] for pin in toggled}
    for index in range(2):
        old, new = outputs_of(plan, vectors[index]), outputs_of(plan, vectors[index + 1])
        for copy, load in enumerate(loads):
            found, charges = measure_edge(setup, plan, corner, data, copy, load, stimulus.related, index == 0,
                                          line.window(index), old, new, f"{stimulus.label}, slew {line.slew * 1e12:g} ps")
            for key, value in found.items():
                timing.setdefault(key, []).append(value)
            if load == min(loads):
                for pin in toggled:
                    capacitance[pin].append(charges[pin])
    return timing, capacitance


def readings(log, names):
    """{name: value} from the log of an operating point, or from the last row of a run's columns."""
    if isinstance(log, str):
        return ngspice.values(log, names)
    missing = [name for name in names if name not in log]
    if missing:
        raise MeasurementError(f"the run has no column {missing[0]}")
    return {name: float(log[name][-1]) for name in names}


def static_levels(setup, plan, corner, log, vectors, held=None):
    """Every output of each static copy must stand at the level that its function gives."""
    held = held or [None] * len(vectors)
    for copy, vector in enumerate(vectors):
        for pin, wanted in outputs_of(plan, vector, held[copy] or 0).items():
            name = f"v({node(pin, copy)})"
            volts = readings(log, [name])[name]
            highest_zero, lowest_one = output_bounds(setup, pin, corner.vdd)
            if (volts < lowest_one) if wanted else (volts > highest_zero):
                bound = f"a 1 at {lowest_one:.4g} V or higher" if wanted else f"a 0 at {highest_zero:.4g} V or lower"
                raise MeasurementError(
                    f"{pin} of {plan.cell.name} at {corner.name}, {when(plan, vector, held[copy])}, stands at {volts:.4g} V, "
                    f"and its function asks for {bound}"
                )


def static_power(log, currents):
    """Static power of each copy from every source, inputs included."""
    powers = []
    for sources in currents:
        found = readings(log, list(sources))
        powers.append(sum(-value * found[name] for name, value in sources.items()))
    return powers


# latches

# A latch's setup and hold are the real bounds of storage: setup is the least lead of the data's edge
# over the closing edge of the enable at which the latch holds the new value JUDGE after its last
# input edge, and hold the least lag at which it still holds the old one there; the pulse is the least
# high enable that stores the data. signoff simulates a figure and 30 % short of it, and the latch must
# work at one and fail at the other, so no push-out or glitch criterion is used: it would move the
# figure off the point where storage fails. Hold is then about minus setup, so it is negative.
JUDGE = 1e-9
# signoff's arcs check takes a latch as disturbed where an output that should stand moves by half of
# its swing, so a copy keeps the old value only if no output moved by more than 40 % of its swing
EXCURSION = 0.4
RESOLUTION = 1e-12
ROUNDS = 24
# a search that starts from the result of a neighbouring trial looks this far either side of it
NEAR = 20e-12
# offsets tried around the closing edge, beyond the half ramps of both inputs
EARLIEST, LATEST = -100e-12, 400e-12


def transparent(plan, tree):
    """A latch output's function while its enable is 1: the state is its data input."""
    if not plan.latch:
        return tree
    data = ("name", plan.latch["data_in"])

    def swap(part):
        if part[0] == "name" and part[1] in STATE:
            return data if part[1] == STATE[0] else ("not", data)
        if part[0] in ("name", "const"):
            return part
        return (part[0], *(swap(inner) for inner in part[1:]))

    return swap(tree)


def latch_vector(plan, enable, data):
    levels = {plan.latch["enable"]: enable, plan.latch["data_in"]: data}
    return tuple(levels[name] for name in plan.inputs)


def logic_points(first, moves, length, end):
    """(time, share of the swing) of a signal that starts at first and takes straight ramps of the given
    length, each centred on the time that moves gives with its new level."""
    points, level = [(0.0, float(first))], float(first)
    for at, target in moves:
        start, stop = at - length / 2, at + length / 2
        if len(points) > 1 and start < points[-1][0]:
            # a pulse narrower than the ramp: the two ramps meet before the first one ends
            (begun, before), (ended, reached) = points[-2], points.pop()
            if at <= begun + length / 2 or target == reached:
                raise CharacterisationError(f"ramps centred at {begun + length / 2:.4g} and {at:.4g} s do not form a pulse")
            meet = (begun + stop) / 2
            points.append((meet, before + (reached - before) * (meet - begun) / length))
        elif start > points[-1][0]:
            points.append((start, level))
        points.append((stop, float(target)))
        level = float(target)
    if points[-1][0] > end:
        raise CharacterisationError(f"a ramp ends at {points[-1][0]:.4g} s, after the run's end at {end:.4g} s")
    return points + [(end, level)]


def pin_waves(setup, plan, shares, vdd):
    """PWL points of every input pin and its complement from their shares of the swing."""
    waves = {}
    for name, points in shares.items():
        for pin, inverted in ((name, False), (plan.complements.get(name), True)):
            if pin:
                low, high = rails(setup, pin, vdd)
                waves[pin] = [(at, low + ((1 - share) if inverted else share) * (high - low)) for at, share in points]
    return waves


def clock_deck(setup, plan, corner, netlist, slew, loads, bias, stem, others=()):
    """Copies whose enable rises while the latch holds the other value than its data: one for each value
    to store and each load, with bias on the ports that the fixture drives. Returns the deck, its
    timeline and each copy's (stored value, load)."""
    enable, data_in = plan.latch["enable"], plan.latch["data_in"]
    ramp = liberty.ramp_length(slew)
    closing, moving, opening = (LEAD + ramp / 2 + step * (ramp + QUIET) for step in range(3))
    line = Timeline(slew, ramp, (opening - ramp / 2,), whole(opening + ramp / 2 + settling(loads)))
    copies = [(stored, load) for stored in (1, 0) for load in loads]
    lines = [f"* {plan.cell.name} at {corner.name}, {enable} opening, slew {slew * 1e12:g} ps"] + header(corner, netlist, others)
    for copy, (stored, load) in enumerate(copies):
        shares = {
            enable: logic_points(1, [(closing, 0), (opening, 1)], ramp, line.end),
            data_in: logic_points(1 - stored, [(moving, stored)], ramp, line.end),
        }
        lines += copy_lines(setup, plan, corner, copy, pin_waves(setup, plan, shares, corner.vdd), load, bias)
    lines += run_lines(line.end, stem, probes(setup, plan, corner, len(copies)))
    return "\n".join(lines) + "\n", line, copies


def whole(end):
    """end rounded up to a whole picosecond, which the deck states exactly."""
    return math.ceil(round(end * 1e12, 6)) * 1e-12


def run_lines(end, stem, names):
    return [
        f".option {OPTIONS}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran {STEP / 4:.3g} {end:.6g} 0 {STEP:.3g}",
        f"wrdata {stem}.txt {' '.join(names)}",
        "quit",
        ".endc",
        ".end",
    ]


def measure_clock(setup, plan, corner, line, copies, data):
    """{(input, output, edge): [(delay, slew, energy) for each load]} and {enable pin: [capacitance]} of a clock deck."""
    enable = plan.latch["enable"]
    timing, capacitance = {}, {}
    lightest = min(load for _, load in copies)
    for copy, (stored, load) in enumerate(copies):
        old = outputs_of(plan, latch_vector(plan, 0, stored), 1 - stored)
        new = outputs_of(plan, latch_vector(plan, 1, stored))
        found, charges = measure_edge(setup, plan, corner, data, copy, load, enable, True, line.window(0), old, new,
                                      f"{enable} opening to store {stored}")
        for key, value in found.items():
            timing.setdefault(key, []).append(value)
        if load == lightest:
            for pin, value in charges.items():
                capacitance.setdefault(pin, []).append(value)
    return timing, capacitance


@dataclass(frozen=True)
class Trial:
    """capture: the data moves to stored before the enable falls; pulse: the enable is high for a while
    over data that is already stored. The latch holds the other value before either."""

    kind: str
    stored: int
    clock_slew: float
    data_slew: float = 0.0

    @property
    def label(self):
        slews = f"{self.clock_slew * 1e12:g}ps" + (f"_{self.data_slew * 1e12:g}ps" if self.kind == "capture" else "")
        return f"{self.kind}{self.stored}_{slews}"


def span(trial):
    """The values that a search of the trial starts from when it has no guess."""
    clock, data = liberty.ramp_length(trial.clock_slew), liberty.ramp_length(trial.data_slew)
    if trial.kind == "capture":
        return -(clock + data) / 2 + EARLIEST, (clock + data) / 2 + LATEST
    return 0.0, clock + LATEST


def assumed(trial):
    """Answers that a search of the trial knows without a run. A pulse of no width never opens the
    latch, so it keeps the old value. With slow clock edges a pulse of a picosecond can store, and
    the search then ends at its resolution above zero."""
    return {0.0: False} if trial.kind == "pulse" else {}


def trial_deck(setup, plan, corner, netlist, tries, load, bias, stem, others=()):
    """One copy for each (trial, value) in tries, with bias on the ports that the fixture drives.
    Returns the deck and the time at which each copy is judged, JUDGE after its last input edge."""
    enable, data_in = plan.latch["enable"], plan.latch["data_in"]
    waves, judged = [], []
    for trial, value in tries:
        clock = liberty.ramp_length(trial.clock_slew)
        if trial.kind == "capture":
            data = liberty.ramp_length(trial.data_slew)
            close = LEAD + max(clock / 2, data / 2 + value)
            last = max(close + clock / 2, close - value + data / 2)
            moves = {enable: (1, [(close, 0)], clock), data_in: (1 - trial.stored, [(close - value, trial.stored)], data)}
        elif trial.kind == "pulse":
            if value <= 0:
                raise CharacterisationError(f"a pulse of {value:.4g} s has no width")
            closing, moving, opening = (LEAD + clock / 2 + step * (clock + QUIET) for step in range(3))
            last = opening + value + clock / 2
            moves = {
                enable: (1, [(closing, 0), (opening, 1), (opening + value, 0)], clock),
                data_in: (1 - trial.stored, [(moving, trial.stored)], clock),
            }
        else:
            raise CharacterisationError(f"no trial of kind {trial.kind}")
        waves.append(moves)
        judged.append(last + JUDGE)
    end = whole(max(judged))
    lines = [f"* {plan.cell.name} at {corner.name}, {' '.join(trial.label for trial, _ in tries)}"] + header(corner, netlist, others)
    for copy, moves in enumerate(waves):
        shares = {name: logic_points(first, steps, length, end) for name, (first, steps, length) in moves.items()}
        lines += copy_lines(setup, plan, corner, copy, pin_waves(setup, plan, shares, corner.vdd), load, bias)
    lines += run_lines(end, stem, trial_probes(plan, len(tries)))
    return "\n".join(lines) + "\n", judged


def trial_probes(plan, copies):
    return [f"v({node(pin, copy)})" for copy in range(copies) for pin in output_pins(plan)]


def holds(setup, plan, corner, data, copy, at, stored):
    """True where a copy's outputs show that it holds stored at time at, False where they show the other
    value and never moved by more than EXCURSION of their swing on the way, and None otherwise."""
    times = data["time"]
    closed = latch_vector(plan, 0, 0)
    for value in (stored, 1 - stored):
        shown = True
        for pin, wanted in outputs_of(plan, closed, value).items():
            volts = value_at(times, data[f"v({node(pin, copy)})"], at)
            highest_zero, lowest_one = output_bounds(setup, pin, corner.vdd)
            shown &= volts >= lowest_one if wanted else volts <= highest_zero
        if shown:
            return True if value == stored else (False if steady(plan, data, copy, at) else None)
    return None


def steady(plan, data, copy, at):
    """Whether every output pair stayed within EXCURSION of its swing of where it started, up to at.
    The swing is taken between a pin and its complement at the start."""
    times = data["time"]
    inside = times <= at
    for pin in plan.outputs:
        own, other = (data[f"v({node(name, copy)})"] for name in pair(plan, pin))
        for wave, start, far in ((own, own[0], other[0]), (other, other[0], own[0])):
            if np.max(np.abs(wave[inside] - start)) > EXCURSION * abs(far - start):
                return False
    return True


class NoBoundary(MeasurementError):
    pass


def search(low, high, copies=1, resolution=RESOLUTION, rounds=ROUNDS, what="the trial", known=None):
    """Finds (kept, stored), the values at which a trial last keeps the old value and first stores the
    new one, each within resolution of the nearest other answer. A generator: it yields the values to
    try and is sent their answers, True (stored), False (kept) or None (neither). The ends low and high
    must answer differently, and the answers may change only once, through None. known holds answers
    that need no run."""
    if copies < 1 or not low < high:
        raise CharacterisationError(f"{what}: a search needs one copy or more and low below high")
    tried = {float(value): answer for value, answer in (known or {}).items() if low <= value <= high}
    values = [float(value) for value in np.linspace(low, high, copies + 1) if float(value) not in tried]
    for _ in range(rounds):
        answers = yield values
        if len(answers) != len(values):
            raise MeasurementError(f"{what}: {len(answers)} answers for {len(values)} values")
        tried.update(zip(values, answers))
        order = sorted(tried)
        marks = [tried[value] for value in order]
        shown = ", ".join(f"{value * 1e12:.4g} ps {mark}" for value, mark in zip(order, marks))
        if marks[0] is None or marks[-1] is None or marks[0] == marks[-1]:
            raise NoBoundary(f"{what}: no boundary between {low * 1e12:.4g} and {high * 1e12:.4g} ps ({shown})")
        first = marks[0]
        last_first = max(index for index, mark in enumerate(marks) if mark == first)
        first_other = min(index for index, mark in enumerate(marks) if mark == (not first))
        if last_first > first_other or None in marks[:last_first] or None in marks[first_other:]:
            raise MeasurementError(f"{what}: the answer changes more than once ({shown})")
        gaps = [(order[last_first], order[last_first + 1]), (order[first_other - 1], order[first_other])]
        wide = [gap for gap in gaps if gap[1] - gap[0] > resolution * (1 + 1e-9)]
        if not wide:
            near, far = order[last_first], order[first_other]
            return (near, far) if first is False else (far, near)
        # both edges of a span that answers neither are narrowed in the same round, since one deck
        # holds their copies at little more than the cost of one
        values = [float(value) for start, stop in dict.fromkeys(wide) for value in np.linspace(start, stop, copies + 2)[1:-1]]
    raise MeasurementError(f"{what}: no boundary within {resolution * 1e12:g} ps after {rounds} rounds")


def guided(guess, width, fallback, **options):
    """search() in guess +- width, then in four times that, each within fallback, and over fallback if
    the answer does not change in either."""
    low, high = fallback
    if guess is not None:
        for reach in (width, 4 * width):
            try:
                return (yield from search(max(low, guess - reach), min(high, guess + reach), **options))
            except NoBoundary:
                pass
    return (yield from search(low, high, **options))


def lockstep(searches, run):
    """Runs searches, {key: search()}, together. Each round, run({key: values}) is given the values of
    every unfinished search and returns {key: answers}, so that one deck serves the round. Returns
    {key: result}."""
    results, pending = {}, {}
    for key, found in searches.items():
        pending[key] = next(found)
    while pending:
        answers = run(dict(pending))
        if set(answers) != set(pending):
            raise MeasurementError(f"answers for {len(answers)} searches, {len(pending)} asked")
        for key, answer in answers.items():
            try:
                pending[key] = searches[key].send(answer)
            except StopIteration as stop:
                results[key] = stop.value
                del pending[key]
    return results


@dataclass
class TrialTask:
    """Groups of trials, one group after the other, each group's trials searched in lockstep. A trial
    starts near the result of the trial in the same place of the group before."""

    setup: Setup
    plan: Plan
    corner: object
    netlist: Path
    groups: tuple
    load: float
    bias: dict
    others: tuple = ()

    def __call__(self, folder):
        results, before = {}, None
        for group in self.groups:
            stem = f"{self.plan.cell.name}_{self.corner.name}_{group[0].label}"

            def run(batches):
                tries = [(trial, value) for trial, values in batches.items() for value in values]
                deck, judged = trial_deck(self.setup, self.plan, self.corner, self.netlist, tries, self.load, self.bias, stem,
                                          self.others)
                (folder / f"{stem}.txt").unlink(missing_ok=True)
                ngspice.run(deck, folder)
                data = read_waves(folder / f"{stem}.txt", trial_probes(self.plan, len(tries)), max(judged))
                answers = {trial: [] for trial in batches}
                for copy, ((trial, _), at) in enumerate(zip(tries, judged)):
                    answers[trial].append(holds(self.setup, self.plan, self.corner, data, copy, at, trial.stored))
                return answers

            searches = {}
            for place, trial in enumerate(group):
                guess = None if before is None else sum(results[before[place]]) / 2
                what = f"{self.plan.cell.name} at {self.corner.name}, {trial.label}"
                searches[trial] = guided(guess, NEAR, span(trial), what=what, known=assumed(trial))
            for trial, (kept, stored) in lockstep(searches, run).items():
                if stored < kept:
                    raise MeasurementError(f"{self.plan.cell.name} at {self.corner.name}, {trial.label}: the latch stores "
                                           f"{trial.stored} when given less time than when it keeps the other value")
                results[trial] = (kept, stored)
            before = group
        return results


@dataclass
class ClockTask:
    setup: Setup
    plan: Plan
    corner: object
    netlist: Path
    slew: float
    loads: tuple
    bias: dict
    others: tuple = ()

    def __call__(self, folder):
        stem = f"{self.plan.cell.name}_{self.corner.name}_{self.plan.latch['enable']}_{self.slew * 1e12:g}ps"
        deck, line, copies = clock_deck(self.setup, self.plan, self.corner, self.netlist, self.slew, self.loads, self.bias, stem,
                                        self.others)
        (folder / f"{stem}.txt").unlink(missing_ok=True)
        ngspice.run(deck, folder)
        data = read_waves(folder / f"{stem}.txt", probes(self.setup, self.plan, self.corner, len(copies)), line.end)
        return measure_clock(self.setup, self.plan, self.corner, line, copies, data)


def bias_point(setup, plan, corner, netlist, others, folder):
    """{port: volts} that the fixture sets on the ports it drives, from an operating point of one copy
    in a state that holds nothing."""
    ports = open_ports(setup, plan)
    if not ports:
        return {}
    vector = next(vector for vector, held in static_states(plan) if held is None)
    waves = {}
    for pin, level in levels_of(plan, vector).items():
        volts = rails(setup, pin, corner.vdd)[level]
        waves[pin] = [(0.0, volts), (1e-9, volts)]
    lines = [f"* {plan.cell.name} at {corner.name}, bias point"] + header(corner, netlist, others)
    lines += copy_lines(setup, plan, corner, 0, waves, 0.0)
    names = [f"v({node(port, 0)})" for port in ports]
    lines += [f".option {OPTIONS}", ".control", "option numdgt=10", "op", *(f"print {name}" for name in names), "quit", ".endc", ".end"]
    found = ngspice.values(ngspice.run("\n".join(lines) + "\n", folder), names)
    return {port: found[name] for port, name in zip(ports, names)}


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
    bias: dict = None

    def __call__(self, folder):
        stem = f"{self.plan.cell.name}_{self.corner.name}_{self.stimulus.label}_{self.slew * 1e12:g}ps"
        deck, line = row_deck(self.setup, self.plan, self.corner, self.netlist, self.stimulus, self.slew, self.loads, stem, self.others,
                              self.bias)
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
    held: list = None
    bias: dict = None

    def __call__(self, folder):
        deck, currents, end = static_deck(self.setup, self.plan, self.corner, self.netlist, self.vectors, self.others, self.held, self.bias)
        (folder / "static.txt").unlink(missing_ok=True)
        log = ngspice.run(deck, folder)
        if end is not None:
            names = [name for found in currents for name in found]
            names += [f"v({node(pin, copy)})" for copy in range(len(self.vectors)) for pin in output_pins(self.plan)]
            log = read_waves(folder / "static.txt", names, end)
        static_levels(self.setup, self.plan, self.corner, log, self.vectors, self.held)
        return static_power(log, currents)


def switched(plan, stimulus):
    """The output pins that change when the stimulus's input changes."""
    old, new = (outputs_of(plan, vector) for vector in ends(plan, stimulus))
    return {pin for pin in new if new[pin] != old[pin]}


def when(plan, vector, held=None):
    terms = [name if level else f"!{name}" for name, level in zip(plan.inputs, vector)]
    if held is not None:
        pin = plan.outputs[0]
        terms.append(pin if outputs_of(plan, vector, held)[pin] else f"!{pin}")
    return " & ".join(terms) or "1"


def static_states(plan):
    """(vector, held) of every legal state: a closed latch holds either value, and held is None elsewhere."""
    found = []
    for vector in legal_vectors(plan):
        if plan.latch and not dict(zip(plan.inputs, vector))[plan.latch["enable"]]:
            found += [(vector, 0), (vector, 1)]
        else:
            found.append((vector, None))
    return found


OPPOSITE = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "non_unate"}


def arc_of(pin, source, sense, tables, timing_type="combinational"):
    """An arc from tables of (delay, slew, energy), one table for each edge of the output."""
    def part(kind, index):
        return [[value[index] for value in row] for row in tables[kind]]

    return liberty.Arc(
        pin,
        source,
        sense,
        cell_rise=part("rise", 0),
        cell_fall=part("fall", 0),
        rise_transition=part("rise", 1),
        fall_transition=part("fall", 1),
        rise_energy=part("rise", 2),
        fall_energy=part("fall", 2),
        timing_type=timing_type,
    )


def collect(plan, stimuli_found, rows, capacitances, slews, loads):
    """Tables of each arc, taking the slowest side state at each point. An input with a complement
    gives an arc from each of its pins, timed from that pin's own crossing in the same runs, and the
    complement's arc has the opposite sense."""
    arcs = []
    pins = [*plan.outputs, *[plan.complements[pin] for pin in plan.outputs if pin in plan.complements]]
    for pin in pins:
        true = next(output for output in plan.outputs if pin in (output, plan.complements.get(output)))
        function = transparent(plan, plan.trees[true])
        tree = function if pin == true else ("not", function)
        for related in sorted(liberty.names(function), key=plan.inputs.index):
            # a non-unate input moves the output both ways, so each table takes the slower of the two input edges
            sense = liberty.sense(tree, related)
            passing = [found for found in stimuli_found if found.related == related and pin in switched(plan, found)]
            if not passing:
                raise CharacterisationError(f"{plan.cell.name}: no legal side state passes {related} to {pin}")
            for source in pair(plan, related):
                tables = {}
                for kind in ("rise", "fall"):
                    grid = [[None] * len(loads) for _ in slews]
                    for stimulus in passing:
                        for row, slew in enumerate(slews):
                            values = rows.get((stimulus, slew), {}).get((source, pin, kind))
                            if values is None or len(values) != len(loads):
                                raise CharacterisationError(
                                    f"{plan.cell.name}: no {kind} of {pin} from {source} ({stimulus.label}) at slew {slew:g}"
                                )
                            for column, value in enumerate(values):
                                if grid[row][column] is None or value[0] > grid[row][column][0]:
                                    grid[row][column] = value
                    tables[kind] = grid
                arcs.append(arc_of(pin, source, sense if source == related else OPPOSITE[sense], tables))
    pins_out = []
    for name in plan.inputs:
        for pin in (name, plan.complements.get(name)):
            if pin:
                values = capacitances.get(pin)
                if not values:
                    raise CharacterisationError(f"{plan.cell.name}: no capacitance was measured on {pin}")
                pins_out.append(liberty.Pin(pin, "input", capacitance=float(np.mean(values))))
    return arcs, pins_out


def clock_arcs(plan, rows, slews, loads):
    """A latch's edge arcs to each output, one row of each table from a clock deck: rising_edge from its
    enable and falling_edge from the enable's complement, which falls as the latch opens."""
    enable = plan.latch["enable"]
    arcs = []
    for pin in output_pins(plan):
        for source in pair(plan, enable):
            tables = {}
            for kind in ("rise", "fall"):
                grid = []
                for slew in slews:
                    values = rows.get(slew, {}).get((source, pin, kind))
                    if values is None or len(values) != len(loads):
                        raise CharacterisationError(f"{plan.cell.name}: no {kind} of {pin} from {source} as {enable} opens at slew {slew:g}")
                    grid.append(values)
                tables[kind] = grid
            arcs.append(arc_of(pin, source, "non_unate", tables, "rising_edge" if source == enable else "falling_edge"))
    return arcs


def trial_groups(slews):
    """Chains of trial groups: for each slew of the enable, the captures at every slew of the data, and
    the pulses at every slew of the enable, each group holding both values to store."""
    chains = [tuple((Trial("capture", 1, clock, data), Trial("capture", 0, clock, data)) for data in slews) for clock in slews]
    return chains + [tuple((Trial("pulse", 1, clock), Trial("pulse", 0, clock)) for clock in slews)]


def latch_checks(plan, results, slews):
    """Setup and hold of a latch's data and of its complement against the closing edges of its enable
    (falling) and of the enable's complement (rising), rows by the enable's slew and columns by the
    data's, and its least high pulse, from the bounds of its trials."""
    enable, data_in = plan.latch["enable"], plan.latch["data_in"]

    def bound(trial, side):
        if trial not in results:
            raise CharacterisationError(f"{plan.cell.name}: no result of {trial.label}")
        return results[trial][side]

    # each complement's ramp is centred where its pin's is, so at a 50 % threshold both cross at the
    # same instant and every bound holds against the complement as it stands
    if liberty.threshold("input_threshold_pct") != 0.5:
        raise CharacterisationError(f"{plan.cell.name}: the checks of the complements need an input threshold of 50 %")
    tables = {}
    for kind, side, sign in (("setup", 1, 1), ("hold", 0, -1)):
        tables[kind] = [
            [[sign * bound(Trial("capture", stored, clock, data), side) for data in slews] for clock in slews] for stored in (1, 0)
        ]
    checks = []
    for pin in pair(plan, data_in):
        for related in pair(plan, enable):
            closing = "falling" if related == enable else "rising"
            for kind, (rise, fall) in tables.items():
                # the data's complement rises where the data falls
                if pin != data_in:
                    rise, fall = fall, rise
                checks.append(liberty.Constraint(pin, related, f"{kind}_{closing}", rise, fall))
    pulse = max(bound(Trial("pulse", stored, clock), 1) for stored in (1, 0) for clock in slews)
    return checks, pulse


def latch_group(plan):
    """The enable and data_in of a latch group, each naming both pins of its pair, so that OpenSTA
    takes the complements' arcs for the latch's own and not for arcs through an open latch."""
    group = {}
    for role, pin in plan.latch.items():
        group[role] = f"{pin} & !{plan.complements[pin]}" if pin in plan.complements else pin
    return group


def characterise(corners, cells, netlist_for, jobs, setup, template, slews=SLEWS, loads=LOADS, work=WORK):
    """{corner name: (liberty.Library, seconds in ngspice)}."""
    workers = Workers(jobs, work)
    tasks, plans, others, sources = [], {}, {}, {}
    known = {cell.name: cell for cell in library.cells(template)}
    bias_cells = {cell.name for cell in known.values() if cell.kind == "bias"}

    def simulated(cell):
        sources[cell.name] = Path(netlist_for(cell))
        return merged(sources[cell.name], Path(work) / "netlists")

    for cell in cells:
        own = setup.for_cell(cell.name)
        netlist = simulated(cell)
        others[cell.name] = fixture_netlists(own, known, simulated)
        plans[cell.name] = (own, plan(cell, ports_of(netlist, cell.name), own.legal), netlist)
    for corner in corners:
        for name, (own, found, netlist) in plans.items():
            # Every deck holds VBN at the fixture's operating point instead of carrying a bias cell in
            # each copy, which took most of its time. Against a bias cell in each copy, the buffer's
            # delays moved by 0.07 ps at most and the latch's delays and setup by 0.1 ps.
            started = time.monotonic()
            bias = bias_point(own, found, corner, netlist, others[name], workers.folder / "bias")
            workers.seconds[corner.name] = workers.seconds.get(corner.name, 0.0) + time.monotonic() - started
            holding = held(own, found.ports, bias_cells) if bias else own
            rest = fixture_netlists(holding, known, simulated)
            if found.latch:
                for groups in trial_groups(slews):
                    tasks.append(("trials", corner.name, name, None, TrialTask(holding, found, corner, netlist, groups, min(loads), bias, rest)))
                for slew in slews:
                    for group in load_groups(loads):
                        tasks.append(("clock", corner.name, name, slew, ClockTask(holding, found, corner, netlist, slew, group, bias, rest)))
            for stimulus in stimuli(found):
                for slew in slews:
                    for group in load_groups(loads):
                        task = RowTask(holding, found, corner, netlist, stimulus, slew, group, rest, bias)
                        tasks.append(("row", corner.name, name, (stimulus, slew), task))
            states = static_states(found)
            task = StaticTask(holding, found, corner, netlist, [vector for vector, _ in states], rest, [held for _, held in states], bias)
            tasks.append(("static", corner.name, name, None, task))
    # a latch's searches are the longest tasks, so they start first
    tasks.sort(key=lambda task: task[0] != "trials")
    with ThreadPoolExecutor(max_workers=workers.jobs) as pool:
        futures = [(task, pool.submit(workers.run, task[-1])) for task in tasks]
        results = [(task, future.result()) for task, future in futures]

    libraries = {}
    for corner in corners:
        views = []
        for cell in cells:
            own, found, netlist = plans[cell.name]
            rows, clocks, bounds, capacitances, leakage = {}, {}, {}, {}, {}
            for (kind, corner_name, name, key, task), result in results:
                if corner_name != corner.name or name != cell.name:
                    continue
                if kind in ("row", "clock"):
                    timing, measured = result
                    found_rows = rows if kind == "row" else clocks
                    # the groups of a row come in the order of their loads, and each adds its columns
                    for part, values in timing.items():
                        found_rows.setdefault(key, {}).setdefault(part, []).extend(values)
                    if min(loads) in task.loads:
                        for pin, values in measured.items():
                            capacitances.setdefault(pin, []).extend(values)
                elif kind == "trials":
                    bounds.update(result)
                else:
                    leakage = {when(found, vector, held): watts for (vector, held), watts in zip(static_states(found), result)}
            arcs, inputs = collect(found, stimuli(found), rows, capacitances, slews, loads)
            checks = []
            if found.latch:
                arcs += clock_arcs(found, clocks, slews, loads)
                checks, pulse = latch_checks(found, bounds, slews)
                # the enable's complement is low for exactly as long as the enable is high
                for pin in inputs:
                    if pin.name == found.latch["enable"]:
                        pin.clock, pin.min_pulse_width_high = True, pulse
                    elif pin.name == found.complements.get(found.latch["enable"]):
                        pin.clock, pin.min_pulse_width_low = True, pulse
            pins = inputs + [liberty.Pin(port, "input") for port in ("VBN", "PDN") if port in found.ports]
            for output in found.outputs:
                pins.append(liberty.Pin(output, "output", cell.function[output]))
                if output in found.complements:
                    pins.append(liberty.Pin(found.complements[output], "output", liberty.complement(cell.function[output])))
            area = cell.width(template) * template.height
            views.append(liberty.CellView(cell.name, area, pins, arcs, leakage, checks, latch_group(found)))
        netlists = {shown(path) for path in sources.values()}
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
