"""Rail check of a routed block: the current in every supply segment and via cut
against half the rated limits at 125 C, and the VSS difference between the bias
cell and every tail.

    python blocks/rails.py build/rowtest/rowtest.def
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

SUPPLIES = ("VDD", "VSS")

# process specification, section 2.15: rated for 11 years at 105 C
RATED = {
    "Metal1": (0.36e-3, 1.0e-3, 0.36),
    "Metal2": (0.6e-3, 2.0e-3, 0.30),
    "Metal3": (0.6e-3, 2.0e-3, 0.30),
    "Metal4": (0.6e-3, 2.0e-3, 0.30),
    "Metal5": (0.6e-3, 2.0e-3, 0.30),
}
RATED_CUT = {"Via1": 0.4e-3, "Via2": 0.4e-3, "Via3": 0.4e-3, "Via4": 0.4e-3}
# the budget takes half of each rating at 125 C
DERATING = 0.5

# process specification, section 2.13: largest sheet resistance in Ohm per square
# and its first temperature coefficient; section 2.14: largest resistance of one cut
SHEET = {
    "Metal1": (0.135, 3400e-6),
    "Metal2": (0.103, 3500e-6),
    "Metal3": (0.103, 3500e-6),
    "Metal4": (0.103, 3500e-6),
    "Metal5": (0.103, 3500e-6),
}
CUT_OHMS = 20.0
TEMPERATURE = 125.0
REFERENCE_TEMPERATURE = 25.0

VSS_DIFFERENCE = 3e-3
# the bias cell's own current: replica, divider and amplifier together, which an
# operating point of its extracted netlist puts at 0.240 mA at tt and 25 C, and 0.233 mA at 125 C
BIAS_CURRENT = 0.25e-3


class RailError(Exception):
    """An input that the check cannot read."""


@dataclass
class Wire:
    net: str
    layer: str
    width: float
    start: tuple
    end: tuple

    @property
    def horizontal(self):
        return self.start[1] == self.end[1]

    def holds(self, point):
        (x0, y0), (x1, y1), half = self.start, self.end, self.width / 2
        x, y = point
        if self.horizontal:
            return min(x0, x1) - 1e-9 <= x <= max(x0, x1) + 1e-9 and abs(y - y0) <= half + 1e-9
        return min(y0, y1) - 1e-9 <= y <= max(y0, y1) + 1e-9 and abs(x - x0) <= half + 1e-9

    def along(self, point):
        # rounded to the DEF's grid, so that one place is one node
        return round(point[0] if self.horizontal else point[1], 4)


@dataclass
class Via:
    net: str
    below: str
    cut: str
    above: str
    cuts: int
    point: tuple


@dataclass
class Design:
    name: str
    die: tuple
    wires: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    pins: list = field(default_factory=list)  # (net, layer, box)
    cells: list = field(default_factory=list)  # (name, master, x, y, orient)


# reading the DEF

def section(text, name):
    found = re.search(rf"^\s*{name}\s+\d+\s*;(.*?)^\s*END {name}\b", text, re.M | re.S)
    return found[1] if found else None


def numbers(words, scale):
    try:
        return [float(word) / scale for word in words]
    except ValueError:
        raise RailError(f"not a number in {' '.join(words)}") from None


def read_def(path):
    path = Path(path)
    if not path.is_file():
        raise RailError(f"{path} is missing")
    text = path.read_text(errors="replace")
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    units = re.search(r"^\s*UNITS DISTANCE MICRONS\s+(\d+)\s*;", text, re.M)
    die = re.search(r"^\s*DIEAREA\s+\(\s*(\S+)\s+(\S+)\s*\)\s*\(\s*(\S+)\s+(\S+)\s*\)\s*;", text, re.M)
    if not design or not units or not die or not re.search(r"^\s*END DESIGN\b", text, re.M):
        raise RailError(f"{path} is not a whole DEF (DESIGN, UNITS, DIEAREA or END DESIGN missing)")
    scale = float(units[1])
    block = Design(design[1], tuple(numbers(die.groups(), scale)))

    vias = read_vias(section(text, "VIAS") or "")
    components = section(text, "COMPONENTS")
    if components is None:
        raise RailError(f"{path} has no COMPONENTS section")
    for entry in split_entries(components):
        found = re.match(r"-\s+(\S+)\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(\S+)\s+(\S+)\s*\)\s+(\w+)", entry, re.S)
        if not found:
            raise RailError(f"unreadable component: {entry[:80]}")
        x, y = numbers(found.group(3, 4), scale)
        block.cells.append((found[1], found[2], x, y, found[5]))

    special = section(text, "SPECIALNETS")
    if special is None:
        raise RailError(f"{path} has no SPECIALNETS section")
    for entry in split_entries(special):
        net = re.match(r"-\s+(\S+)", entry)
        if net and net[1] in SUPPLIES:
            read_routing(block, net[1], entry, vias, scale)

    pins = section(text, "PINS")
    if pins is None:
        raise RailError(f"{path} has no PINS section")
    for entry in split_entries(pins):
        net = re.search(r"\+\s+NET\s+(\S+)", entry)
        if not net or net[1] not in SUPPLIES:
            continue
        for port in re.split(r"\+\s+PORT\b", entry)[1:] or [entry]:
            place = re.search(r"\+\s+(?:PLACED|FIXED|COVER)\s+\(\s*(\S+)\s+(\S+)\s*\)\s+(\w+)", port)
            if not place:
                raise RailError(f"pin {net[1]} is not placed")
            if place[3] != "N":
                raise RailError(f"pin {net[1]} has orientation {place[3]}, and only N is read")
            x, y = numbers(place.group(1, 2), scale)
            for layer, *corners in re.findall(r"\+\s+LAYER\s+(\S+)\s+\(\s*(\S+)\s+(\S+)\s*\)\s*\(\s*(\S+)\s+(\S+)\s*\)", port):
                x0, y0, x1, y1 = numbers(corners, scale)
                block.pins.append((net[1], layer, (x + x0, y + y0, x + x1, y + y1)))

    for net in SUPPLIES:
        if not any(wire.net == net for wire in block.wires):
            raise RailError(f"{path} has no routing of {net}")
        if not any(pin[0] == net for pin in block.pins):
            raise RailError(f"{path} has no pin of {net}")
    return block


def split_entries(body):
    return [entry.strip() for entry in body.split(";") if entry.strip()]


def read_vias(body):
    """Cut layer, layers and cut count of each generated via."""
    vias = {}
    for entry in split_entries(body):
        name = re.match(r"-\s+(\S+)", entry)
        layers = re.search(r"\+\s+LAYERS\s+(\S+)\s+(\S+)\s+(\S+)", entry)
        if not name or not layers:
            raise RailError(f"unreadable via: {entry[:80]}")
        grid = re.search(r"\+\s+ROWCOL\s+(\d+)\s+(\d+)", entry)
        cuts = int(grid[1]) * int(grid[2]) if grid else 1
        vias[name[1]] = (layers[1], layers[2], layers[3], cuts)
    return vias


def read_routing(block, net, entry, vias, scale):
    body = entry.partition("+ ROUTED")[2]
    if not body:
        raise RailError(f"{net} has no routing")
    for piece in re.split(r"\bNEW\b", body):
        piece = piece.strip()
        head = re.match(r"(\S+)\s+(\S+)", piece)
        if not head:
            raise RailError(f"unreadable routing of {net}: {piece[:80]}")
        layer = head[1]
        width = numbers([head[2]], scale)[0]
        points = []
        for x, y in re.findall(r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)", piece):
            px = points[-1][0] if x == "*" else numbers([x], scale)[0]
            py = points[-1][1] if y == "*" else numbers([y], scale)[0]
            points.append((px, py))
        tail = re.search(r"\)\s*(\w+)\s*$", piece)
        via = tail[1] if tail else None
        if via and via not in ("", "N", "S", "E", "W"):
            if via not in vias:
                raise RailError(f"{net} uses via {via}, which the DEF does not define")
            below, cut, above, cuts = vias[via]
            if not points:
                raise RailError(f"via {via} of {net} has no place")
            block.vias.append(Via(net, below, cut, above, cuts, points[-1]))
            continue
        if len(points) < 2:
            raise RailError(f"a wire of {net} on {layer} has {len(points)} points")
        if layer not in SHEET:
            raise RailError(f"{net} has a wire on {layer}, which has no sheet resistance here")
        for start, end in zip(points, points[1:]):
            if start[0] != end[0] and start[1] != end[1]:
                raise RailError(f"a wire of {net} on {layer} is neither horizontal nor vertical")
            block.wires.append(Wire(net, layer, width, start, end))


# the resistor network of one supply

def sheet(layer):
    ohms, coefficient = SHEET[layer]
    return ohms * (1 + coefficient * (TEMPERATURE - REFERENCE_TEMPERATURE))


def wire_limit(wire):
    narrow, density, above = RATED[wire.layer]
    return DERATING * (density * wire.width if wire.width > above else narrow)


def supply_currents(cell, tail_current, bias_current=BIAS_CURRENT):
    """{net: current} that a cell draws from each rail. A line driver's tail current leaves by its own VSS but
    enters by VDD at the termination at the line's far end, so a cell with no device on VDD draws nothing
    there, and a termination draws one tail's current from VDD and nothing from VSS."""
    if cell.kind == "bias":
        return {"VDD": bias_current, "VSS": bias_current}
    if cell.kind == "term":
        return {"VDD": tail_current, "VSS": 0.0}
    on_vdd = any("VDD" in device.nets for device in cell.devices if device.kind not in ("ptap1", "ntap1"))
    return {"VDD": cell.tails * tail_current if on_vdd else 0.0, "VSS": cell.tails * tail_current}


def cell_loads(block, library_cells, tail_current, bias_current=BIAS_CURRENT):
    """(instance, {net: current}, point on VDD, point on VSS) of every cell that draws current."""
    loads = []
    for name, master, x, y, orient in block.cells:
        if master not in library_cells:
            raise RailError(f"{name} is a {master}, which the library does not describe")
        cell, width, height = library_cells[master]
        current = supply_currents(cell, tail_current, bias_current)
        if not any(current.values()):
            continue
        if orient in ("N", "FN"):
            bottom, top = "VSS", "VDD"
        elif orient in ("S", "FS"):
            bottom, top = "VDD", "VSS"
        else:
            raise RailError(f"{name} has orientation {orient}, which no row gives")
        centre = x + width / 2
        points = {bottom: (centre, y), top: (centre, y + height)}
        loads.append((name, cell, current, points))
    return loads


def solve(block, net, loads):
    """Node potentials above the pins, currents of wire segments and via cuts."""
    nodes = {}

    def node(key):
        return nodes.setdefault(key, len(nodes))

    wires = [wire for wire in block.wires if wire.net == net]
    stops = {index: set() for index in range(len(wires))}

    def attach(layer, point, direction=None):
        found = [index for index, wire in enumerate(wires)
                 if wire.layer == layer and wire.holds(point) and direction in (None, wire.horizontal)]
        for index in found:
            stops[index].add(wires[index].along(point))
        return found

    links = []  # (node a, node b, ohms, kind, detail)
    for via in (via for via in block.vias if via.net == net):
        ends = []
        for layer in (via.below, via.above):
            pad = node((layer, "pad", via.point))
            for index in attach(layer, via.point):
                links.append((pad, node(("wire", index, wires[index].along(via.point))), 0.0, "join", None))
            ends.append(pad)
        links.append((ends[0], ends[1], CUT_OHMS / via.cuts, "via", via))

    injected = {}
    for name, cell, current, points in loads:
        found = attach("Metal1", points[net])
        if not found:
            raise RailError(f"{name} has no Metal1 {net} rail under its edge at {points[net]}")
        key = ("wire", found[0], wires[found[0]].along(points[net]))
        injected[name] = (node(key), current[net])

    fixed = set()
    x0, y0, x1, y1 = block.die
    for pin_net, layer, (px0, py0, px1, py1) in block.pins:
        if pin_net != net:
            continue
        # the supply enters where a pin meets the die's edge, along a wire that runs to that edge
        for point, touches, horizontal in (
            (((px0 + px1) / 2, py0), abs(py0 - y0) < 1e-6, False),
            (((px0 + px1) / 2, py1), abs(py1 - y1) < 1e-6, False),
            ((px0, (py0 + py1) / 2), abs(px0 - x0) < 1e-6, True),
            ((px1, (py0 + py1) / 2), abs(px1 - x1) < 1e-6, True),
        ):
            if touches:
                for index in attach(layer, point, horizontal):
                    fixed.add(node(("wire", index, wires[index].along(point))))
    if not fixed:
        raise RailError(f"no pin of {net} meets the die's edge on a wire of {net}")

    for index, wire in enumerate(wires):
        ends = [wire.along(wire.start), wire.along(wire.end)]
        places = sorted(stops[index] | set(ends))
        for a, b in zip(places, places[1:]):
            ohms = sheet(wire.layer) * (b - a) / wire.width
            links.append((node(("wire", index, a)), node(("wire", index, b)), ohms, "wire", (wire, a, b)))

    # joins and coincident nodes are merged before the solve
    parent = list(range(len(nodes)))

    def find(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    for a, b, ohms, kind, _ in links:
        if kind == "join":
            parent[find(a)] = find(b)
    groups = sorted({find(item) for item in range(len(nodes))})
    place = {group: index for index, group in enumerate(groups)}
    size = len(groups)
    conductance = numpy.zeros((size, size))
    for a, b, ohms, kind, _ in links:
        if kind == "join":
            continue
        i, j = place[find(a)], place[find(b)]
        if i == j:
            continue
        if ohms <= 0:
            raise RailError(f"a {kind} of {net} has no resistance")
        g = 1.0 / ohms
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g
    source = numpy.zeros(size)
    for name, (index, current) in injected.items():
        source[place[find(index)]] += current
    grounded = sorted({place[find(item)] for item in fixed})

    reached = reach(conductance, grounded)
    for name, (index, _) in injected.items():
        if place[find(index)] not in reached:
            raise RailError(f"{name} has no path on {net} to a pin")
    free = [index for index in sorted(reached) if index not in set(grounded)]
    potential = numpy.zeros(size)
    if free:
        potential[free] = numpy.linalg.solve(conductance[numpy.ix_(free, free)], source[free])

    def volts(item):
        return potential[place[find(item)]]

    segments, cuts = [], []
    for a, b, ohms, kind, detail in links:
        if kind == "wire":
            wire, start, end = detail
            segments.append((abs(volts(a) - volts(b)) / ohms, wire, start, end))
        elif kind == "via":
            cuts.append((abs(volts(a) - volts(b)) / ohms / detail.cuts, detail))
    cells = {name: volts(index) for name, (index, _) in injected.items()}
    return segments, cuts, cells


def reach(conductance, grounded):
    seen, todo = set(grounded), list(grounded)
    while todo:
        item = todo.pop()
        for other in numpy.nonzero(conductance[item])[0]:
            if other not in seen:
                seen.add(int(other))
                todo.append(int(other))
    return seen


# the check

def describe(wire, start, end):
    if wire.horizontal:
        return f"{wire.layer} at y {wire.start[1]:.2f}, x {start:.2f} to {end:.2f}"
    return f"{wire.layer} at x {wire.start[0]:.2f}, y {start:.2f} to {end:.2f}"


def check(block, library_cells, tail_current, bias_current=BIAS_CURRENT):
    """(lines of figures, list of violations, figures by name in A and V)."""
    loads = cell_loads(block, library_cells, tail_current, bias_current)
    if not any(cell.kind == "bias" for _, cell, _, _ in loads):
        raise RailError(f"{block.name} has no bias cell")
    if not any(cell.kind != "bias" for _, cell, _, _ in loads):
        raise RailError(f"{block.name} has no tail apart from the bias cell")
    lines, faults, figures = [], [], {}
    total = sum(current["VSS"] for _, _, current, _ in loads)
    lines.append(f"{block.name}: {len(loads)} cells draw {total * 1e3:.3f} mA at {TEMPERATURE:.0f} C")
    drop = {}
    for net in SUPPLIES:
        segments, cuts, cells = solve(block, net, loads)
        drop[net] = cells

        # wire segments, worst by their share of the limit
        worst = {}
        for current, wire, start, end in segments:
            limit = wire_limit(wire)
            if wire.layer not in worst or current / limit > worst[wire.layer][0] / worst[wire.layer][1]:
                worst[wire.layer] = (current, limit, describe(wire, start, end))
            if current > limit:
                faults.append(f"{net} {describe(wire, start, end)}: {current * 1e3:.4f} mA over {limit * 1e3:.4f} mA")
        for layer, (current, limit, where) in sorted(worst.items()):
            figures[f"{net} {layer}"] = current
            lines.append(f"{net} {layer}: worst segment {current * 1e3:.4f} mA of {limit * 1e3:.4f} mA, {where}")

        # via cuts
        worst = {}
        for current, via in cuts:
            limit = DERATING * RATED_CUT[via.cut]
            if via.cut not in worst or current > worst[via.cut][0]:
                worst[via.cut] = (current, limit, via)
            if current > limit:
                faults.append(f"{net} {via.cut} at ({via.point[0]:.2f}, {via.point[1]:.2f}): "
                              f"{current * 1e3:.4f} mA a cut over {limit * 1e3:.4f} mA")
        for cut, (current, limit, via) in sorted(worst.items()):
            figures[f"{net} {cut}"] = current
            lines.append(f"{net} {cut}: worst cut {current * 1e3:.4f} mA of {limit * 1e3:.4f} mA, "
                         f"{via.cuts} cuts at ({via.point[0]:.2f}, {via.point[1]:.2f})")
        if not cuts:
            faults.append(f"{net} has no via")
        figures[f"{net} drop"] = max(cells.values())
        lines.append(f"{net}: largest drop {figures[f'{net} drop'] * 1e3:.4f} mV")

    # VSS of the bias cell against every tail
    bias = [name for name, cell, _, _ in loads if cell.kind == "bias"]
    tails = [name for name, cell, _, _ in loads if cell.kind != "bias" and cell.tails]
    difference, pair = -1.0, None
    for reference in bias:
        for name in tails:
            value = abs(drop["VSS"][name] - drop["VSS"][reference])
            if value > difference:
                difference, pair = value, (reference, name)
    figures["VSS difference"] = difference
    lines.append(f"VSS difference: {difference * 1e3:.4f} mV of {VSS_DIFFERENCE * 1e3:.1f} mV, between {pair[0]} and {pair[1]}")
    if difference > VSS_DIFFERENCE:
        faults.append(f"VSS difference {difference * 1e3:.4f} mV between {pair[0]} and {pair[1]} over {VSS_DIFFERENCE * 1e3:.1f} mV")
    return lines, faults, figures


def library_sizes():
    from tocml import library
    from tocml import template as template_module
    from tocml.devices import DescriptionError

    try:
        template = template_module.load()
        found = library.cells(template)
    except (DescriptionError, template_module.TemplateError) as error:
        raise RailError(str(error)) from error
    sizes = {cell.name: (cell, cell.width(template), template["site"]["height"]) for cell in found}
    return sizes, template["bias_point"]["tail_current"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("def_path", type=Path, help="the routed DEF")
    arguments = parser.parse_args(argv)
    try:
        sizes, tail_current = library_sizes()
        lines, faults, _ = check(read_def(arguments.def_path), sizes, tail_current)
    except RailError as error:
        print(f"rails: cannot check {arguments.def_path}: {error}")
        return 2
    for line in lines:
        print(f"rails: {line}")
    for fault in faults:
        print(f"rails: FAIL {fault}")
    print(f"rails: {'FAIL' if faults else 'PASS'}, {len(faults)} violations")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
