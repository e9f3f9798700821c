"""Cell descriptions: devices, pins, function and template checks."""

import re
from dataclasses import dataclass, field

from tocml.devices import DescriptionError, Device, check

SUPPLIES = ("VDD", "VSS")
BIAS_PORTS = ("VBN", "PDN")
# a latch's state and its complement, as its Liberty names them
STATE = ("IQ", "IQN")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    complement: str = ""


@dataclass
class Cell:
    name: str
    sites: int
    devices: list
    pins: list
    function: dict = field(default_factory=dict)
    tails: int = 0
    load: float = 0.0
    kind: str = "logic"
    drives: tuple = ()
    layout: object = None
    source: str = ""
    # a latch: {"enable": pin, "data_in": pin}; its outputs' functions name the state IQ and IQN
    latch: dict = field(default_factory=dict)

    @property
    def ports(self):
        names = []
        for pin in self.pins:
            names.append(pin.name)
            if pin.complement:
                names.append(pin.complement)
        return names + list(BIAS_PORTS) + list(SUPPLIES)

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins if pin.direction == "output"]

    def width(self, template):
        return self.sites * template.site_width


def validate(cell, template):
    if not cell.name.startswith("tocml_"):
        raise DescriptionError(f"{cell.name}: cell names start with tocml_")
    if not isinstance(cell.sites, int) or cell.sites < 1:
        raise DescriptionError(f"{cell.name}: the width must be a whole number of sites, got {cell.sites!r}")
    names = set()
    for pin in cell.pins:
        if pin.direction not in ("input", "output"):
            raise DescriptionError(f"{cell.name}: pin {pin.name} has direction {pin.direction!r}")
        if pin.complement and pin.complement != pin.name + "_N":
            raise DescriptionError(f"{cell.name}: the complement of {pin.name} must be {pin.name}_N")
        for name in (pin.name, pin.complement):
            if name and name in names:
                raise DescriptionError(f"{cell.name}: pin {name} is listed twice")
            names.add(name)
    ports = set(cell.ports)
    seen = set()
    for device in cell.devices:
        if not isinstance(device, Device):
            raise DescriptionError(f"{cell.name}: {device!r} is not a device")
        if device.name in seen:
            raise DescriptionError(f"{cell.name}: device {device.name} is listed twice")
        seen.add(device.name)
        try:
            check(device, template.grid)
        except DescriptionError as error:
            raise DescriptionError(f"{cell.name}: {error}") from error
    nets = {net for device in cell.devices for net in device.nets}
    for port in cell.ports:
        if port in BIAS_PORTS or port in SUPPLIES:
            continue
        if port not in nets:
            raise DescriptionError(f"{cell.name}: pin {port} reaches no device")
    for output in cell.outputs:
        if output.name not in cell.function:
            raise DescriptionError(f"{cell.name}: output {output.name} has no function")
    inputs = {name for pin in cell.inputs for name in (pin.name, pin.complement) if name}
    if cell.latch:
        if set(cell.latch) != {"enable", "data_in"}:
            raise DescriptionError(f"{cell.name}: a latch names exactly its enable and data_in, got {', '.join(sorted(cell.latch))}")
        for role, pin in cell.latch.items():
            if pin not in {pin.name for pin in cell.inputs}:
                raise DescriptionError(f"{cell.name}: the latch's {role} {pin} is not an input")
        inputs |= set(STATE)
    for output, expression in cell.function.items():
        for name in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expression):
            if name not in inputs:
                raise DescriptionError(f"{cell.name}: the function of {output} names {name}, which is not an input")
    for net in nets:
        if net.isupper() and net not in ports and not net.startswith("N_"):
            raise DescriptionError(f"{cell.name}: net {net} looks like a port but is not one")
    for port in cell.drives:
        if port not in BIAS_PORTS:
            raise DescriptionError(f"{cell.name}: only VBN or PDN can be listed as driven, not {port}")
    if cell.tails < 0:
        raise DescriptionError(f"{cell.name}: tails must not be negative")
    bias = template["bias_point"]
    for device in cell.devices:
        if device.role == "tail" and (abs(device.w - bias["tail_w"]) > 1e-9 or abs(device.l - bias["tail_l"]) > 1e-9):
            raise DescriptionError(
                f"{cell.name}: tail {device.name} is W {device.w} L {device.l}, the template's unit tail is "
                f"W {bias['tail_w']} L {bias['tail_l']}"
            )
        for role, key, what in (
            ("pair", "pair_w", "pair"),
            ("stacked", "stacked_pair_w", "pair of a cell with two levels"),
            ("holding", "holding_pair_w", "holding pair of a latch"),
            ("and2", "and2_pair_w", "pair of the AND2"),
        ):
            if device.role == role and (abs(device.w - bias[key]) > 1e-9 or abs(device.l - bias["pair_l"]) > 1e-9):
                raise DescriptionError(
                    f"{cell.name}: pair device {device.name} is W {device.w} L {device.l}, the template's {what} is "
                    f"W {bias[key]} L {bias['pair_l']}"
                )
    roles = [device for device in cell.devices if device.role == "tail"]
    if len(roles) != cell.tails:
        raise DescriptionError(f"{cell.name}: {len(roles)} tail devices for {cell.tails} tail units")
    return cell
