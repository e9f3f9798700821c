"""Output loads of a block netlist against the max_capacitance of the library's Liberty files, and the
buffers that split a net whose load is too large."""

from dataclasses import dataclass, field
from pathlib import Path

from tocml import liberty

CORNERS = ("tt", "ss")
BUFFER = "tocml_buf_1"
# the characteriser writes Liberty views for these kinds only. A termination is part of its line
# driver's tables, and the bias cell drives only VBN, so neither adds a pin load here.
TIMED_KINDS = ("logic", "tie")
UNITS = {"ff": 1.0, "pf": 1e3}
# sums of pin capacitances are compared with this much slack, in fF
ROUNDING = 1e-9


class LoadError(ValueError):
    def __init__(self, lines):
        self.lines = [lines] if isinstance(lines, str) else list(lines)
        super().__init__("\n".join(self.lines))


@dataclass
class Limits:
    """Pin capacitance (the larger of the corners') and max_capacitance (the smaller) in fF, by (cell,
    pin). An output whose max_capacitance is None drives a constant and has no limit."""

    capacitance: dict = field(default_factory=dict)
    max_capacitance: dict = field(default_factory=dict)
    cells: set = field(default_factory=set)
    files: tuple = ()


def paths(folder, corners=CORNERS):
    return [Path(folder) / f"tocml_{corner}.lib" for corner in corners]


def _unit(library, where):
    stated = library.attributes.get("capacitive_load_unit")
    if not stated or len(stated[0]) != 2:
        raise LoadError(f"{where}: no capacitive_load_unit")
    scale, unit = stated[0]
    try:
        return float(scale) * UNITS[unit.lower()]
    except (ValueError, KeyError):
        raise LoadError(f"{where}: cannot read capacitive_load_unit ({scale}, {unit})") from None


def _value(group, name, scale, where):
    text = group.attributes.get(name)
    if text is None:
        return None
    try:
        return float(text) * scale
    except ValueError:
        raise LoadError(f"{where}: {name} {text!r} is not a number") from None


def _corner(path):
    library = liberty.read(path)
    where = str(path)
    scale = _unit(library, where)
    capacitance, maximum = {}, {}
    for cell in library.all("cell"):
        for group in cell.all("pin"):
            for pin in group.names:
                at = f"{where}: {cell.name}/{pin}"
                direction = group.attributes.get("direction")
                if direction == "input":
                    value = _value(group, "capacitance", scale, at)
                    if value is not None:
                        capacitance[(cell.name, pin)] = value
                elif direction == "output":
                    value = _value(group, "max_capacitance", scale, at)
                    constant = group.attributes.get("function", "").strip() in ("0", "1")
                    if value is None and not (constant and not group.all("timing")):
                        raise LoadError(f"{at}: the output has no max_capacitance")
                    maximum[(cell.name, pin)] = value
                else:
                    raise LoadError(f"{at}: direction {direction!r}")
    return {cell.name for cell in library.all("cell")}, capacitance, maximum


def read(files):
    """The limits of every corner's Liberty file together; a cell or a pin that one file leaves out fails."""
    files = [Path(path) for path in files]
    corners = [_corner(path) for path in files]
    limits = Limits(files=tuple(str(path) for path in files))
    for path, (cells, capacitance, maximum) in zip(files, corners):
        for other, (other_cells, other_capacitance, other_maximum) in zip(files, corners):
            missing = sorted(other_cells - cells)
            if missing:
                raise LoadError(f"{path}: no cell {missing[0]}, which {other} has")
            missing = sorted(set(other_capacitance) - set(capacitance))
            if missing:
                raise LoadError(f"{path}: {'/'.join(missing[0])} has no capacitance, which {other} gives")
            missing = sorted(set(other_maximum) - set(maximum))
            if missing:
                raise LoadError(f"{path}: no output {'/'.join(missing[0])}, which {other} has")
        limits.cells |= cells
        for key, value in capacitance.items():
            limits.capacitance[key] = max(value, limits.capacitance.get(key, value))
        for key, value in maximum.items():
            known = [limit for limit in (value, limits.max_capacitance.get(key)) if limit is not None]
            limits.max_capacitance[key] = min(known) if known else None
    return limits


# loads of a netlist

@dataclass
class Unit:
    """A load that can move behind a buffer: a sink's input pair, or a buffer with the units it drives.
    load is in fF on the pair's true and complement nets, wire included."""

    load: tuple
    order: int
    instance: str = ""
    pins: tuple = ()
    connections: dict = None
    units: list = field(default_factory=list)


def _add(*vectors):
    return tuple(sum(values) for values in zip(*vectors))


def _bound(limit):
    return float("inf") if limit is None else limit


def _fits(load, room):
    return all(value <= limit + ROUNDING for value, limit in zip(load, room))


class Model:
    """The loads of a netlist: instances are (master, name, {pin: net}), outputs the block's output nets,
    cells {name: Cell}. Each sink adds its pin capacitance and wire fF, and an output port adds
    port fF and wire fF."""

    def __init__(self, instances, outputs, cells, limits, wire, port):
        self.instances, self.outputs = instances, set(outputs)
        self.cells, self.limits, self.wire, self.port = cells, limits, wire, port

    def timed(self, master):
        if self.cells[master].kind not in TIMED_KINDS:
            return False
        if master not in self.limits.cells:
            raise LoadError(f"{master} is in none of {', '.join(self.limits.files)}")
        return True

    def capacitance(self, master, name, pin):
        if not self.timed(master):
            return 0.0
        value = self.limits.capacitance.get((master, pin))
        if value is None:
            raise LoadError(f"{name}/{pin}: {master} has no capacitance on {pin} in {', '.join(self.limits.files)}")
        return value

    def limit(self, master, name, pin):
        """max_capacitance of an output, or None where nothing bounds it."""
        if not self.timed(master):
            return None
        if (master, pin) not in self.limits.max_capacitance:
            raise LoadError(f"{name}/{pin}: {master} has no output {pin} in {', '.join(self.limits.files)}")
        return self.limits.max_capacitance[(master, pin)]

    def sinks(self, net):
        found = []
        for master, name, pins in self.instances:
            for pin in self.cells[master].inputs:
                for port in (pin.name, pin.complement):
                    if port and pins.get(port) == net:
                        found.append((master, name, port))
        return found

    def load(self, net):
        total = 0.0
        for master, name, port in self.sinks(net):
            total += self.capacitance(master, name, port) + self.wire
        if net in self.outputs:
            total += self.port + self.wire
        return total

    def drivers(self):
        """(master, name, pin, pins) of every output of the netlist, a pair as one pin."""
        for master, name, pins in self.instances:
            for pin in self.cells[master].outputs:
                if pin.name in pins:
                    yield master, name, pin, pins

    def overloads(self):
        """(name, port, net, load, limit) of every output over its max_capacitance."""
        found = []
        for master, name, pin, pins in self.drivers():
            for port in (pin.name, pin.complement):
                if not port:
                    continue
                limit = self.limit(master, name, port)
                load = self.load(pins[port])
                if limit is not None and load > limit + ROUNDING:
                    found.append((name, port, pins[port], load, limit))
        return found

    def largest(self):
        """(name, port, load, limit) of the output with the largest load against a limit."""
        found = None
        for master, name, pin, pins in self.drivers():
            for port in (pin.name, pin.complement):
                if port and self.limit(master, name, port) is not None:
                    load = self.load(pins[port])
                    if found is None or load > found[2]:
                        found = (name, port, load, self.limit(master, name, port))
        return found


def _pack(units, rooms, grow=None):
    """First fit of the heaviest units into bins of the given rooms, opening bins of grow while a unit
    fits nowhere; None if a unit fits in no bin."""
    bins = [[] for _ in rooms]
    used = [(0.0, 0.0) for _ in rooms]
    rooms = list(rooms)
    for unit in sorted(units, key=lambda unit: (-max(unit.load), unit.order)):
        for at, room in enumerate(rooms):
            if _fits(_add(used[at], unit.load), room):
                bins[at].append(unit)
                used[at] = _add(used[at], unit.load)
                break
        else:
            if grow is None or not _fits(unit.load, grow):
                return None
            bins.append([unit])
            used.append(unit.load)
            rooms.append(grow)
    return bins


class Splitter:
    def __init__(self, model, netlist):
        self.model, self.netlist = model, netlist
        self.cells = model.cells
        buffer = self.cells.get(BUFFER)
        if buffer is None:
            raise LoadError(f"no {BUFFER} in the library")
        (pin,) = buffer.inputs
        (out,) = buffer.outputs
        self.cost = tuple(model.capacitance(BUFFER, BUFFER, port) + model.wire for port in (pin.name, pin.complement))
        self.room = tuple(_bound(model.limit(BUFFER, BUFFER, port)) for port in (out.name, out.complement))
        self.order = 0
        self.taken = {net for _, _, pins in netlist.instances for net in pins.values()}
        self.taken |= {net for base in netlist.wires for net in (base, base + "_N")}

    def _buffer(self, units):
        self.order += 1
        return Unit(load=self.cost, order=self.order, units=units)

    def arrange(self, units, room, where):
        """The units that the source drives itself, some of them buffers of other units."""
        if _fits(_add((0.0, 0.0), *[unit.load for unit in units]), room):
            return units
        for count in range(1, len(units) + 1):
            rest = tuple(value - count * cost for value, cost in zip(room, self.cost))
            if not _fits((0.0, 0.0), rest):
                break
            bins = _pack(units, [rest] + [self.room] * count)
            if bins is not None:
                return bins[0] + [self._buffer(found) for found in bins[1:] if found]

        # a tree: every unit behind a buffer, and the buffers split again
        heavy = [unit for unit in units if not _fits(unit.load, self.room)]
        if heavy:
            raise LoadError([
                f"{where}: {f'{unit.instance}/{unit.pins[0]}' if unit.pins else f'the input of a {BUFFER}'} alone loads a net "
                f"with {max(unit.load):.1f} fF, pin and wire, over the {min(self.room):g} fF max_capacitance of {BUFFER}, "
                "so no buffer can take it"
                for unit in heavy
            ])
        bins = _pack(units, [], grow=self.room)
        if len(bins) >= len(units):
            raise LoadError(f"{where}: a {BUFFER} within its max_capacitance drives only one of the net's {len(units)} loads, so buffers cannot split it")
        return self.arrange([self._buffer(found) for found in bins], room, where)

    def _name(self, base):
        for index in range(len(self.taken) + 1):
            name = f"{base}_b{index}"
            if name not in self.taken and name + "_N" not in self.taken:
                self.taken |= {name, name + "_N"}
                return name
        raise LoadError(f"no free net name for a buffer of {base}")

    def connect(self, units, base):
        for unit in units:
            if unit.units:
                target = self._name(base)
                self.netlist.buffer(base, target)
                self.netlist.wires.append(target)
                self.connect(unit.units, target)
            else:
                unit.connections[unit.pins[0]] = base
                unit.connections[unit.pins[1]] = base + "_N"

    def split(self, master, name, pin, pins):
        """Move the sinks of an output pair behind buffers until every net is within its limit."""
        model = self.model
        nets = [pins[pin.name]] + ([pins[pin.complement]] if pin.complement else [])
        limits = [model.limit(master, name, port) for port in (pin.name, pin.complement) if port]
        loads = [model.load(net) for net in nets]
        if all(limit is None or load <= limit + ROUNDING for load, limit in zip(loads, limits)):
            return
        where = f"{name}/{pin.name} ({nets[0]})"
        if len(nets) != 2:
            raise LoadError(f"{where}: {loads[0]:.1f} fF over its max_capacitance {limits[0]:g} fF, and a single net has no buffer")
        base = nets[0].removesuffix("_N")
        if set(nets) != {base, base + "_N"}:
            raise LoadError(f"{where}: the pair {nets[0]} and {nets[1]} is not a net and its _N, so it cannot be buffered")
        truth = nets.index(base)
        room = (_bound(limits[truth]), _bound(limits[1 - truth]))

        # the sinks that move as pairs, and the fixed load of ports and of sinks that cannot move
        units, fixed = [], [0.0, 0.0]
        for side, net in enumerate((base, base + "_N")):
            if net in model.outputs:
                fixed[side] += model.port + model.wire
        for order, (sink_master, sink, sink_pins) in enumerate(model.instances):
            for sink_pin in self.cells[sink_master].inputs:
                ports = [port for port in (sink_pin.name, sink_pin.complement) if port]
                on = [sink_pins.get(port) for port in ports]
                if not set(on) & {base, base + "_N"}:
                    continue
                load = [model.capacitance(sink_master, sink, port) + model.wire for port in ports]
                if len(ports) == 2 and set(on) == {base, base + "_N"} and model.timed(sink_master):
                    first = on.index(base)
                    units.append(Unit(load=(load[first], load[1 - first]), order=order, instance=sink,
                                      pins=(ports[first], ports[1 - first]), connections=sink_pins))
                else:
                    for port, net, value in zip(ports, on, load):
                        if net in (base, base + "_N"):
                            fixed[(base, base + "_N").index(net)] += value
        room = tuple(limit - value for limit, value in zip(room, fixed))
        if not _fits((0.0, 0.0), room):
            raise LoadError(f"{where}: ports and sinks that cannot move alone load it over its max_capacitance")
        self.order = len(model.instances)
        direct = self.arrange(units, room, where)
        self.connect([unit for unit in direct if unit.units], base)


def fit(netlist, cells, limits, wire, port):
    """Split every net whose load exceeds its driver's max_capacitance with buffers of BUFFER, pairs kept
    as pairs and every sink on the same polarity, so the block's function does not change.

    netlist has instances, outputs and cmos_outputs, wires and buffer(source, target) as in the block
    generators. Every failure is one line naming the instance and pin, all raised together."""
    outputs = [net for base in netlist.outputs for net in (base, base + "_N")] + list(netlist.cmos_outputs)
    model = Model(netlist.instances, outputs, cells, limits, wire, port)
    splitter = Splitter(model, netlist)
    failures = []
    for master, name, pin, pins in list(model.drivers()):
        try:
            splitter.split(master, name, pin, pins)
        except LoadError as error:
            failures += error.lines
    if failures:
        raise LoadError(failures)
    left = model.overloads()
    if left:
        raise LoadError([f"{name}/{port} ({net}): {load:.1f} fF over its max_capacitance {limit:g} fF after splitting"
                         for name, port, net, load, limit in left])
    return model
