"""Delay, power and area of each tocml cell beside its nearest sg13g2_stdcell cell, both extracted and
simulated in the same deck, one deck a pair at one corner. With --report it writes reports/compare.md
from the figures of both corners instead."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from benches import runner
from tocml import ROOT, characterise, liberty, library, ngspice

CONFIG = ROOT / "signoff" / "tocml.toml"
EXTRACTED = ROOT / "build" / "extracted"
FIGURES = ROOT / "build" / "compare"
REPORT = ROOT / "reports" / "compare.md"
LEF = ROOT / "views" / "lef"
KIT_LEF = ngspice.KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
BIAS = "tocml_bias_1"
CORNERS = ("tt", "ss")

LOAD = 10e-15
SLEW = 30e-12
# against steps of 0.2 ps (signoff sim at commit c493baf, both corners) no delay moved by more than 0.02 ps
# and no energy by more than 0.01 %
STEP = 2e-12
# a CMOS output has switched once it has passed 10 and 90 % of the supply
CMOS_BOUNDS = (0.1, 0.9)


class CompareError(RuntimeError):
    pass


# stimulus

@dataclass(frozen=True)
class Wave:
    """A logic signal: its level at time 0 and the start of each ramp to the other level."""
    start: int
    edges: tuple = ()

    def level(self, at):
        return self.start ^ (sum(edge <= at for edge in self.edges) % 2)


@dataclass(frozen=True)
class Copy:
    """One instance of a cell. Each input is named by its true pin (A drives A_N too in a CML cell),
    and the outputs are timed at each of the timed edges of the moving input."""
    name: str
    cell: str
    inputs: dict
    moving: str
    timed: tuple
    outputs: tuple

    @property
    def cml(self):
        return self.cell.startswith("tocml_")


@dataclass(frozen=True)
class Pair:
    """A tocml cell and the count of kit cells that stand in for it. At activity 1 each bit costs the
    kit side `transitions` times its energy a transition, and the energy is taken from `energy_copies`
    over each of the windows. The kit cell's leakage is the mean over its input `states`."""
    name: str
    cell: str
    kit: str
    count: int
    transitions: int
    copies: tuple
    windows: tuple
    stop: float
    energy_copies: tuple
    states: tuple
    figure: str


PS = 1e-12
HIGH, LOW = Wave(1), Wave(0)
DATA = Wave(0, (300 * PS, 800 * PS))
EDGE_WINDOWS = ((250 * PS, 750 * PS), (750 * PS, 1250 * PS))
EDGE_STOP = 1300 * PS

# the latch opens at 500 and 1500 ps, each time onto a D that changed while it was closed; it starts
# transparent, so that its first state is D's
CLOCK = Wave(1, (100 * PS, 500 * PS, 850 * PS, 1500 * PS, 1850 * PS))
EARLY = Wave(0, (300 * PS, 1300 * PS))
OPENING = (500 * PS, 1500 * PS)
THROUGH = Wave(0, OPENING)
CYCLE_WINDOWS = ((200 * PS, 1200 * PS), (1200 * PS, 2200 * PS))
CYCLE_STOP = 2200 * PS

CARRY_OUTPUTS = ("W", "W_N", "V", "V_N")

PAIRS = (
    Pair(
        name="buf", cell="tocml_buf_1", kit="sg13g2_buf_1", count=1, transitions=1,
        copies=(
            Copy("cml", "tocml_buf_1", {"A": DATA}, "A", DATA.edges, ("Y", "Y_N")),
            Copy("kit", "sg13g2_buf_1", {"A": DATA}, "A", DATA.edges, ("X",)),
        ),
        windows=EDGE_WINDOWS, stop=EDGE_STOP, energy_copies=("kit",),
        states=({"A": 0}, {"A": 1}), figure="buf_over_kit",
    ),
    # W = B0 ? A1 : B1 and V = A0 ? A1 : B1, which are a21o(A1, B0, B1) and a21o(A1, A0, B1) wherever B1
    # implies A1. each copy of the carry cell toggles one input with the others at levels that pass it,
    # and each a21o copy is the one that the same toggle moves.
    Pair(
        name="carry2", cell="tocml_carry2_1", kit="sg13g2_a21o_1", count=2, transitions=2,
        copies=(
            Copy("cml_a1", "tocml_carry2_1", {"A1": DATA, "B1": LOW, "A0": HIGH, "B0": HIGH}, "A1", DATA.edges, CARRY_OUTPUTS),
            Copy("cml_b1", "tocml_carry2_1", {"A1": HIGH, "B1": DATA, "A0": LOW, "B0": LOW}, "B1", DATA.edges, CARRY_OUTPUTS),
            Copy("cml_b0", "tocml_carry2_1", {"A1": HIGH, "B1": LOW, "A0": HIGH, "B0": DATA}, "B0", DATA.edges, ("W", "W_N")),
            Copy("cml_a0", "tocml_carry2_1", {"A1": HIGH, "B1": LOW, "A0": DATA, "B0": LOW}, "A0", DATA.edges, ("V", "V_N")),
            Copy("kit_a1", "sg13g2_a21o_1", {"A1": DATA, "A2": HIGH, "B1": LOW}, "A1", DATA.edges, ("X",)),
            Copy("kit_b1", "sg13g2_a21o_1", {"A1": HIGH, "A2": LOW, "B1": DATA}, "B1", DATA.edges, ("X",)),
            Copy("kit_a2", "sg13g2_a21o_1", {"A1": HIGH, "A2": DATA, "B1": LOW}, "A2", DATA.edges, ("X",)),
        ),
        windows=EDGE_WINDOWS, stop=EDGE_STOP, energy_copies=("kit_a1", "kit_b1", "kit_a2"),
        states=({"A1": 0, "A2": 1, "B1": 0}, {"A1": 1, "A2": 1, "B1": 0}, {"A1": 1, "A2": 0, "B1": 0}, {"A1": 1, "A2": 0, "B1": 1}),
        figure="carry2_over_a21o",
    ),
    Pair(
        name="dlat", cell="tocml_dlat_1", kit="sg13g2_dlhq_1", count=1, transitions=1,
        copies=(
            Copy("cml_clk", "tocml_dlat_1", {"D": EARLY, "CLK": CLOCK}, "CLK", OPENING, ("Q", "Q_N")),
            Copy("cml_d", "tocml_dlat_1", {"D": THROUGH, "CLK": HIGH}, "D", OPENING, ("Q", "Q_N")),
            Copy("kit_clk", "sg13g2_dlhq_1", {"D": EARLY, "GATE": CLOCK}, "GATE", OPENING, ("Q",)),
            Copy("kit_d", "sg13g2_dlhq_1", {"D": THROUGH, "GATE": HIGH}, "D", OPENING, ("Q",)),
        ),
        windows=CYCLE_WINDOWS, stop=CYCLE_STOP, energy_copies=("kit_clk",),
        # an operating point of a closed latch may settle in either state or none, so only open ones
        states=({"D": 0, "GATE": 1}, {"D": 1, "GATE": 1}), figure="dlat_over_kit",
    ),
    Pair(
        name="and2", cell="tocml_and2_1", kit="sg13g2_and2_1", count=1, transitions=1,
        copies=(
            Copy("cml_a", "tocml_and2_1", {"A": DATA, "B": HIGH}, "A", DATA.edges, ("Y", "Y_N")),
            Copy("cml_b", "tocml_and2_1", {"A": HIGH, "B": DATA}, "B", DATA.edges, ("Y", "Y_N")),
            Copy("kit_a", "sg13g2_and2_1", {"A": DATA, "B": HIGH}, "A", DATA.edges, ("X",)),
            Copy("kit_b", "sg13g2_and2_1", {"A": HIGH, "B": DATA}, "B", DATA.edges, ("X",)),
        ),
        windows=EDGE_WINDOWS, stop=EDGE_STOP, energy_copies=("kit_a", "kit_b"),
        states=tuple({"A": a, "B": b} for a in (0, 1) for b in (0, 1)), figure="and2_over_kit",
    ),
    # a binate input (A and B of the XOR2, S of the MUX2) moves Y up or down by the levels of the other
    # inputs, through another branch each way, so it moves in one copy at each such level and the slowest
    # arc covers both directions of Y at every edge
    Pair(
        name="xor2", cell="tocml_xor2_1", kit="sg13g2_xor2_1", count=1, transitions=1,
        copies=(
            Copy("cml_a0", "tocml_xor2_1", {"A": DATA, "B": LOW}, "A", DATA.edges, ("Y", "Y_N")),
            Copy("cml_a1", "tocml_xor2_1", {"A": DATA, "B": HIGH}, "A", DATA.edges, ("Y", "Y_N")),
            Copy("cml_b0", "tocml_xor2_1", {"A": LOW, "B": DATA}, "B", DATA.edges, ("Y", "Y_N")),
            Copy("cml_b1", "tocml_xor2_1", {"A": HIGH, "B": DATA}, "B", DATA.edges, ("Y", "Y_N")),
            Copy("kit_a0", "sg13g2_xor2_1", {"A": DATA, "B": LOW}, "A", DATA.edges, ("X",)),
            Copy("kit_a1", "sg13g2_xor2_1", {"A": DATA, "B": HIGH}, "A", DATA.edges, ("X",)),
            Copy("kit_b0", "sg13g2_xor2_1", {"A": LOW, "B": DATA}, "B", DATA.edges, ("X",)),
            Copy("kit_b1", "sg13g2_xor2_1", {"A": HIGH, "B": DATA}, "B", DATA.edges, ("X",)),
        ),
        windows=EDGE_WINDOWS, stop=EDGE_STOP, energy_copies=("kit_a0", "kit_a1", "kit_b0", "kit_b1"),
        states=tuple({"A": a, "B": b} for a in (0, 1) for b in (0, 1)), figure="xor2_over_kit",
    ),
    # S moves Y up where A1 = 1 and A0 = 0 and down where A1 = 0 and A0 = 1
    Pair(
        name="mux2", cell="tocml_mux2_1", kit="sg13g2_mux2_1", count=1, transitions=1,
        copies=(
            Copy("cml_a0", "tocml_mux2_1", {"A0": DATA, "A1": LOW, "S": LOW}, "A0", DATA.edges, ("Y", "Y_N")),
            Copy("cml_a1", "tocml_mux2_1", {"A0": LOW, "A1": DATA, "S": HIGH}, "A1", DATA.edges, ("Y", "Y_N")),
            Copy("cml_s01", "tocml_mux2_1", {"A0": LOW, "A1": HIGH, "S": DATA}, "S", DATA.edges, ("Y", "Y_N")),
            Copy("cml_s10", "tocml_mux2_1", {"A0": HIGH, "A1": LOW, "S": DATA}, "S", DATA.edges, ("Y", "Y_N")),
            Copy("kit_a0", "sg13g2_mux2_1", {"A0": DATA, "A1": LOW, "S": LOW}, "A0", DATA.edges, ("X",)),
            Copy("kit_a1", "sg13g2_mux2_1", {"A0": LOW, "A1": DATA, "S": HIGH}, "A1", DATA.edges, ("X",)),
            Copy("kit_s01", "sg13g2_mux2_1", {"A0": LOW, "A1": HIGH, "S": DATA}, "S", DATA.edges, ("X",)),
            Copy("kit_s10", "sg13g2_mux2_1", {"A0": HIGH, "A1": LOW, "S": DATA}, "S", DATA.edges, ("X",)),
        ),
        windows=EDGE_WINDOWS, stop=EDGE_STOP, energy_copies=("kit_a0", "kit_a1", "kit_s01", "kit_s10"),
        states=tuple({"A0": a0, "A1": a1, "S": s} for a0 in (0, 1) for a1 in (0, 1) for s in (0, 1)),
        figure="mux2_over_kit",
    ),
)


# deck

def ports(netlist, cell):
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not match:
        raise CompareError(f"the netlist has no .subckt {cell}")
    return [word for word in match.group(1).split() if "=" not in word]


def node(copy, pin):
    return f"{copy.name}_{pin.lower()}"


def pwl(wave, low, high, ramp):
    points = [(0.0, wave.start)]
    state = wave.start
    for edge in wave.edges:
        points += [(edge, state), (edge + ramp, 1 - state)]
        state = 1 - state
    return "pwl(" + " ".join(f"{time:.6g} {low + state * (high - low):.6g}" for time, state in points) + ")"


def copy_lines(copy, order, vdd, drive, ramp, load=LOAD):
    """Supply, input sources, the instance and its loads. A CML copy takes VBN from the shared bias cell."""
    nodes = {"VDD": f"vdd_{copy.name}", "VSS": "0"}
    lines = [f"* {copy.name}: {copy.cell}, {copy.moving} moves", f"vsupply_{copy.name} vdd_{copy.name} 0 {vdd:.6g}"]
    low, high = drive if copy.cml else (0.0, vdd)
    for pin, wave in copy.inputs.items():
        nodes[pin] = node(copy, pin)
        lines.append(f"vin_{node(copy, pin)} {node(copy, pin)} 0 {pwl(wave, low, high, ramp)}")
        if copy.cml:
            inverse = Wave(1 - wave.start, wave.edges)
            nodes[f"{pin}_N"] = node(copy, f"{pin}_N")
            lines.append(f"vin_{node(copy, pin + '_N')} {node(copy, pin + '_N')} 0 {pwl(inverse, low, high, ramp)}")
    if copy.cml:
        nodes |= {"VBN": "vbn", "PDN": "pdn"}
    missing = [pin for pin in nodes if pin not in {port.upper() for port in order}]
    if missing:
        raise CompareError(f"{copy.cell} has no port {', '.join(missing)}")
    # every other port is an output, timed or not, and carries the load
    outputs = [pin for pin in order if pin.upper() not in nodes]
    if not set(copy.outputs) <= {pin.upper() for pin in outputs}:
        raise CompareError(f"{copy.cell} has outputs {' '.join(outputs)}, and the bench times {' '.join(copy.outputs)}")
    nodes |= {pin.upper(): node(copy, pin.upper()) for pin in outputs}
    lines.append(f"x_{copy.name} {' '.join(nodes[pin.upper()] for pin in order)} {copy.cell}")
    lines += [f"cload_{node(copy, pin)} {node(copy, pin)} 0 {load:.6g}" for pin in outputs]
    return lines


def leakage_names(pair):
    return [f"i(vsupply_leak{index})" for index in range(len(pair.states))]


def leakage_lines(pair, order, vdd):
    """A kit cell held in each of the leakage states, with a supply of its own."""
    lines = []
    for index, state in enumerate(pair.states):
        nodes = {"VDD": f"vdd_leak{index}", "VSS": "0"}
        lines.append(f"vsupply_leak{index} vdd_leak{index} 0 {vdd:.6g}")
        for pin, level in state.items():
            nodes[pin] = f"leak{index}_{pin.lower()}"
            lines.append(f"vin_leak{index}_{pin.lower()} leak{index}_{pin.lower()} 0 {level * vdd:.6g}")
        known = {port.upper() for port in order}
        if not set(nodes) <= known:
            raise CompareError(f"{pair.kit} has no port {', '.join(sorted(set(nodes) - known))}")
        nodes |= {port.upper(): f"leak{index}_{port.lower()}" for port in order if port.upper() not in nodes}
        lines.append(f"x_leak{index} {' '.join(nodes[port.upper()] for port in order)} {pair.kit}")
    return lines


def samples(pair, copy):
    """Times at which the outputs and supply current of a copy are read, settled: just before each timed
    edge and just before the end."""
    return [edge - 1 * PS for edge in copy.timed] + [pair.stop - 1 * PS]


def names(pair, copy):
    """The measures of a copy."""
    found = []
    for output in copy.outputs:
        found += [f"{node(copy, output)}_l{index}" for index in range(len(copy.timed) + 1)]
        found += [f"{node(copy, output)}_t{index}" for index in range(len(copy.timed))]
    if copy.cml:
        found += [f"{copy.name}_i{index}" for index in range(len(copy.timed))]
    if copy.name in pair.energy_copies:
        found += [f"{copy.name}_q{index}" for index in range(len(pair.windows))]
    return found


def measures(pair, copy):
    lines = []
    times = samples(pair, copy)
    for output in copy.outputs:
        net = node(copy, output)
        lines += [f"meas tran {net}_l{index} find v({net}) at={at:.6g}" for index, at in enumerate(times)]
        for index, edge in enumerate(copy.timed):
            lines.append(f"let {net}_m{index} = ({net}_l{index} + {net}_l{index + 1}) / 2")
            lines.append(f"meas tran {net}_t{index} when v({net})=$&{net}_m{index} td={edge:.6g} cross=1")
    if copy.cml:
        lines += [f"meas tran {copy.name}_i{index} find i(vsupply_{copy.name}) at={at:.6g}" for index, at in enumerate(times[:-1])]
    if copy.name in pair.energy_copies:
        lines += [f"meas tran {copy.name}_q{index} integ i(vsupply_{copy.name}) from={start:.6g} to={end:.6g}"
                  for index, (start, end) in enumerate(pair.windows)]
    return lines


def deck(pair, netlist, vdd, drive, ramp, load=LOAD):
    lines = [
        f"compare: {pair.cell} beside {pair.count} {pair.kit}, {load * 1e15:g} fF on each output",
        # Newton's first attempt at the bias cell's operating point never converges and costs 100
        # iterations, so every operating point starts with gmin stepping
        ".option noopiter",
    ]
    if any(copy.cml for copy in pair.copies):
        bias = {"VBN": "vbn", "PDN": "pdn", "VDD": "vdd_bias", "VSS": "0"}
        lines += [
            f"vpdn pdn 0 {vdd:.6g}",
            "* the bias cell has a supply of its own, so that no copy's current is the bias cell's",
            f"vsupply_bias vdd_bias 0 {vdd:.6g}",
            f"xbias {' '.join(bias[pin.upper()] for pin in ports(netlist, BIAS))} {BIAS}",
        ]
    for copy in pair.copies:
        lines += copy_lines(copy, ports(netlist, copy.cell), vdd, drive, ramp, load)
    lines += leakage_lines(pair, ports(netlist, pair.kit), vdd)
    # the kit cells' leakage comes from an operating point, because after a transition an inner node
    # of a21o and dlhq decays for nanoseconds with a current of up to a thousand times the leakage
    lines += [".control", "op", f"print {' '.join(leakage_names(pair))}", f"tran {STEP:.6g} {pair.stop:.6g}"]
    for copy in pair.copies:
        lines += measures(pair, copy)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def readings(log, wanted):
    """The value of each measure, which ngspice prints once as 'name = number', an integral with its
    bounds after it. A missing, repeated or garbled value fails."""
    found = {}
    for name in wanted:
        lines = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", log)
        if not lines:
            raise CompareError(f"the simulator printed no value for {name}")
        if len(lines) > 1:
            raise CompareError(f"the simulator printed {name} {len(lines)} times")
        match = re.fullmatch(rf"({runner.NUMBER})(?:\s+from=\s*\S+\s+to=\s*\S+)?", lines[0])
        if not match:
            raise CompareError(f"{name} is not a number: {lines[0]!r}")
        found[name] = float(match.group(1))
    return found


# figures

def switched(before, after, bounds):
    low, high = bounds
    return (before <= low and after >= high) or (before >= high and after <= low)


def delays(pair, copy, values, bounds, ramp):
    """{arc: delay in s} of a copy, from the crossing times and settled levels that its deck printed."""
    found = {}
    for output in copy.outputs:
        net = node(copy, output)
        for index, edge in enumerate(copy.timed):
            before, after = values[f"{net}_l{index}"], values[f"{net}_l{index + 1}"]
            if not switched(before, after, bounds):
                raise CompareError(f"{copy.name}: {output} went from {before:.4g} V to {after:.4g} V at the "
                                   f"edge of {copy.moving} at {edge / PS:g} ps, which is no full transition")
            sense = "rise" if copy.inputs[copy.moving].level(edge + ramp) else "fall"
            result = "rise" if after > before else "fall"
            found[f"{copy.name}: {copy.moving} {sense} to {output} {result}"] = values[f"{net}_t{index}"] - (edge + ramp / 2)
    return found


def worst(found):
    """The arc with the greatest delay, and that delay."""
    if not found:
        raise CompareError("no arc was measured")
    for arc, value in found.items():
        if not math.isfinite(value) or value <= 0:
            raise CompareError(f"the delay of {arc} is {value!r}, not a time after its input's edge")
    arc = max(found, key=found.get)
    return arc, found[arc]


def supply_current(copy, values):
    """Mean current that a CML copy draws at its settled samples, in A (ngspice's source current is negative)."""
    currents = [-values[f"{copy.name}_i{index}"] for index in range(len(copy.timed))]
    if any(not math.isfinite(current) for current in currents):
        raise CompareError(f"{copy.name}: a supply current is not a number")
    return sum(currents) / len(currents)


def energy(pair, copy, values, vdd, leakage):
    """Mean energy over the windows that the copy draws from its supply, less its leakage current, in J."""
    found = []
    for index, (start, end) in enumerate(pair.windows):
        drawn = -values[f"{copy.name}_q{index}"] * vdd - leakage * vdd * (end - start)
        if not math.isfinite(drawn):
            raise CompareError(f"{copy.name}: the energy of window {index} is {drawn!r}")
        found.append(drawn)
    # in a window where the output falls, the supply can take back charge that the input's edge pushes
    # through the gates of PMOS devices on VDD (0.7 fC of the 5.8 fC that A rising gives sg13g2_xor2_1
    # at tt with B = 1), so only the mean over a rising and a falling output must be positive
    mean = sum(found) / len(found) if found else math.nan
    if not mean > 0:
        raise CompareError(f"{copy.name}: the energy over its windows is {found!r}, no positive mean")
    return mean


def crossover(static, leakage, energy_each, transitions=1):
    """Data rate in Hz at which the CMOS side, drawing `leakage` W and `energy_each` J a transition with
    `transitions` transitions a bit, draws the `static` W of the CML cell."""
    for name, value in (("static power", static), ("leakage", leakage), ("energy", energy_each)):
        if not math.isfinite(value) or value < 0:
            raise CompareError(f"the {name} is {value!r}")
    if energy_each <= 0 or transitions < 1:
        raise CompareError(f"no crossover without energy a bit ({energy_each!r} J, {transitions} transitions)")
    if static <= leakage:
        raise CompareError(f"the CML cell's {static:.4g} W is no more than the CMOS leakage of {leakage:.4g} W")
    return (static - leakage) / (transitions * energy_each)


def lef_area(path, cell):
    """Area in um2 from the SIZE of a MACRO in a LEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from error
    match = re.search(rf"(?ms)^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text)
    if not match:
        raise CompareError(f"{path} has no MACRO {cell}")
    size = re.search(rf"^\s*SIZE\s+({runner.NUMBER})\s+BY\s+({runner.NUMBER})\s*;", match.group(1), re.M)
    if not size:
        raise CompareError(f"MACRO {cell} in {path} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def pair_figures(pair, values, vdd, bounds, ramp, areas):
    """The figures of one pair from the values that its deck printed. bounds holds the highest 0 and
    lowest 1 of a CML output."""
    arcs = {"cml": {}, "kit": {}}
    for copy in pair.copies:
        limits = bounds if copy.cml else tuple(share * vdd for share in CMOS_BOUNDS)
        arcs["cml" if copy.cml else "kit"] |= delays(pair, copy, values, limits, ramp)
    arc, delay = worst(arcs["cml"])
    kit_arc, kit_delay = worst(arcs["kit"])

    cml_copies = [copy for copy in pair.copies if copy.cml]
    static = sum(supply_current(copy, values) for copy in cml_copies) / len(cml_copies)
    leakages = [-values[name] for name in leakage_names(pair)]
    if not leakages or any(not math.isfinite(value) or value <= 0 for value in leakages):
        raise CompareError(f"{pair.name}: the leakage of {pair.kit} is {leakages!r}")
    leakage = sum(leakages) / len(leakages)
    each = [energy(pair, copy, values, vdd, leakage) for copy in pair.copies if copy.name in pair.energy_copies]
    if not each:
        raise CompareError(f"{pair.name}: no copy measures the kit cell's energy")
    energy_each = sum(each) / len(each)
    rate = crossover(static * vdd, pair.count * leakage * vdd, energy_each, pair.transitions)
    return {
        "cell": pair.cell,
        "kit": pair.kit,
        "kit_count": pair.count,
        "transitions": pair.transitions,
        "delay_ps": delay / PS,
        "delay_arc": arc,
        "kit_delay_ps": kit_delay / PS,
        "kit_delay_arc": kit_arc,
        "ratio": delay / kit_delay,
        "area_um2": areas[pair.cell],
        "kit_area_um2": pair.count * areas[pair.kit],
        "static_ua": static * 1e6,
        "static_uw": static * vdd * 1e6,
        "kit_leakage_nw": pair.count * leakage * vdd * 1e9,
        "kit_energy_fj": energy_each * 1e15,
        "crossover_ghz": rate / 1e9,
        "arcs_ps": {name: value / PS for name, value in arcs["cml"].items()},
        "kit_arcs_ps": {name: value / PS for name, value in arcs["kit"].items()},
    }


# runs

def built(cells):
    """The pairs whose tocml cell is in the library."""
    return [pair for pair in PAIRS if pair.cell in cells]


def extracted(cell, folder=EXTRACTED):
    path = Path(folder) / f"{cell}.spice"
    if not path.exists():
        raise CompareError(f"there is no extracted netlist of {cell} at {path}; run signoff extract first")
    return path.read_text()


def conditions(corner, folder, pairs):
    """Header, netlist, vdd, temperature and run folder. Under signoff the tocml cells are signoff's own
    netlists; the kit cells come from build/extracted/ either way."""
    kit = "\n".join(extracted(cell) for cell in dict.fromkeys(pair.kit for pair in pairs))
    if "SIGNOFF_DIR" in os.environ:
        header, netlist, vdd, run_folder = runner.conditions("compare", corner, folder, ())
        try:
            temp = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise CompareError(f"signoff gave no temperature: {error}") from error
        return header, netlist + "\n" + kit, vdd, temp, run_folder, "signoff"
    found = runner.corners()
    if corner not in found:
        raise CompareError(f"no corner {corner} in {runner.LIMITS}")
    settings = found[corner]
    header = runner.header(settings["process"], settings["vdd"], settings["temp"], settings["res"])
    cells = dict.fromkeys([BIAS] + [pair.cell for pair in pairs])
    netlist = "\n".join(extracted(cell) for cell in cells) + "\n" + kit
    return header, netlist, settings["vdd"], settings["temp"], Path(folder or ROOT / "build" / "compare" / corner), "build/extracted"


def areas(pairs, lef=LEF, kit_lef=KIT_LEF):
    found = {}
    for pair in pairs:
        found[pair.cell] = lef_area(Path(lef) / f"{pair.cell}.lef", pair.cell)
        found[pair.kit] = lef_area(kit_lef, pair.kit)
    return found


def measure(pairs, header, netlist, vdd, folder, simulate=None, config=CONFIG):
    simulate = simulate or ngspice.run
    setup = characterise.load_setup(config)
    drive = characterise.rails(setup, "A", vdd)
    bounds = characterise.output_bounds(setup, "Y", vdd)
    ramp = liberty.ramp_length(SLEW)
    sizes = areas(pairs)
    found = {}
    for pair in pairs:
        text = runner.compose(deck(pair, netlist, vdd, drive, ramp), netlist, header, {"vdd": vdd})
        log = simulate(text, Path(folder) / pair.name)
        values = readings(log, [name for copy in pair.copies for name in names(pair, copy)] + leakage_names(pair))
        found[pair.name] = pair_figures(pair, values, vdd, bounds, ramp, sizes)
    return found


def revision():
    """The commit that the run was made from, marked when the work tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{commit} with changes" if changed else commit


PRINTED = ("delay_ps", "kit_delay_ps", "area_um2", "kit_area_um2", "static_uw", "kit_leakage_nw", "kit_energy_fj", "crossover_ghz")


def printed(pairs, found):
    lines = []
    for pair in pairs:
        figures = found[pair.name]
        lines += [f"{pair.name}_{key} = {figures[key]:.6g}" for key in PRINTED]
        lines.append(f"{pair.figure} = {figures['ratio']:.6g}")
    return lines


def run(args):
    pairs = built({cell.name for cell in library.cells()})
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    header, netlist, vdd, temp, folder, netlists = conditions(corner, args.folder, pairs)
    found = measure(pairs, header, netlist, vdd, folder)
    record = {"corner": corner, "vdd": vdd, "temp": temp, "netlists": netlists, "revision": revision(),
              "pairs": found}
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{corner}.json").write_text(json.dumps(record, indent=1) + "\n")
    for pair in pairs:
        print(f"{pair.name}: slowest arcs {found[pair.name]['delay_arc']} and {found[pair.name]['kit_delay_arc']}")
    print("\n".join(printed(pairs, found)))


# report

REQUIRED = ("delay_ps", "kit_delay_ps", "ratio", "area_um2", "kit_area_um2", "static_uw", "kit_leakage_nw",
            "kit_energy_fj", "crossover_ghz")


def load(path, corner):
    """The figures of one corner; a missing, garbled or incomplete file fails."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise CompareError(f"there are no figures of corner {corner}: {error}") from error
    except json.JSONDecodeError as error:
        raise CompareError(f"{path} is not JSON: {error}") from error
    if not isinstance(record, dict) or record.get("corner") != corner:
        raise CompareError(f"{path} does not hold the figures of corner {corner}")
    pairs = record.get("pairs")
    if not isinstance(pairs, dict) or not pairs:
        raise CompareError(f"{path} holds no pair")
    for name, figures in pairs.items():
        for key in REQUIRED:
            value = figures.get(key) if isinstance(figures, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise CompareError(f"{path}: {name} has no figure {key} ({value!r})")
        for key in ("cell", "kit", "delay_arc", "kit_delay_arc"):
            if not isinstance(figures.get(key), str) or not figures[key]:
                raise CompareError(f"{path}: {name} has no {key}")
        if not isinstance(figures.get("kit_count"), int) or figures["kit_count"] < 1:
            raise CompareError(f"{path}: {name} has no count of kit cells")
    for key in ("vdd", "temp"):
        if isinstance(record.get(key), bool) or not isinstance(record.get(key), (int, float)):
            raise CompareError(f"{path} has no {key}")
    return record


def kit_cells(figures):
    return figures["kit"] if figures["kit_count"] == 1 else f"{figures['kit_count']} {figures['kit']}"


def report(records):
    """Markdown of the comparison at every corner of records, a {corner: record} in order."""
    names = list(next(iter(records.values()))["pairs"])
    for corner, record in records.items():
        if list(record["pairs"]) != names:
            raise CompareError(f"corner {corner} compares {', '.join(record['pairs'])}, not {', '.join(names)}")
    revisions = sorted({record["revision"] for record in records.values()})
    netlists = sorted({record["netlists"] for record in records.values()})
    conditions = ", ".join(f"{corner} ({record['vdd']:g} V, {record['temp']:g} C)" for corner, record in records.items())
    lines = [
        "# Comparison with sg13g2_stdcell",
        "",
        f"Generated by `benches/compare.py --report` from the figures that the compare bench wrote at {conditions}, "
        f"with netlists from {' and '.join(netlists)}, at revision {' and '.join(revisions)}. Do not edit.",
        "",
        "Each tocml cell and its nearest kit cell are simulated in one ngspice deck, both extracted, with 10 fF on "
        "every output and input edges of 30 ps from 20 to 80 %. CML inputs swing between the library's levels "
        "(VDD - 0.25 V and VDD) and CMOS inputs from rail to rail. Every net is timed at the midpoint of its own settled "
        "levels, and the delay of a cell is its slowest arc over both input edges and every output. The carry cell "
        "is compared with two sg13g2_a21o_1, one for W and one for V, and the latch's D-to-Q and CLK-to-Q arcs with "
        "those of sg13g2_dlhq_1. A binate input (A and B of the XOR2, S of the MUX2) is moved at each level of the "
        "other inputs, on both sides, so the delay covers Y rising and falling at each of its edges.",
        "",
        "| Cell | Kit cells | Corner | Delay, ps | Kit delay, ps | Ratio | Area, um2 | Kit area, um2 | "
        "Static power, uW | Kit energy a transition, fJ | Kit leakage, nW | Equal power, GHz |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name in names:
        for corner, record in records.items():
            figures = record["pairs"][name]
            lines.append(
                f"| {figures['cell']} | {kit_cells(figures)} | {corner} | {figures['delay_ps']:.1f} | "
                f"{figures['kit_delay_ps']:.1f} | {figures['ratio']:.2f} | {figures['area_um2']:.2f} | "
                f"{figures['kit_area_um2']:.2f} | {figures['static_uw']:.1f} | {figures['kit_energy_fj']:.2f} | "
                f"{figures['kit_leakage_nw']:.3g} | {figures['crossover_ghz']:.1f} |"
            )
    lines += [
        "",
        "The static power is the supply current of the CML cell times VDD, with its VBN from a bias cell on a "
        "supply of its own. The bias cell's 0.24 mA serves up to 128 unit tails in a block and is not counted. "
        "The kit's energy a transition is the charge drawn from the kit cell's supply over a window around one "
        "output transition, times VDD, less its leakage over the window, averaged over rising and falling outputs "
        "and over the arcs. It includes the 10 fF load but not the charge of the cell's inputs, which the driving "
        "source supplies. For the latch it is the energy of one clock period in which Q follows a new D.",
        "",
        "The equal-power rate f is the data rate at activity 1, where every output makes one transition a bit, "
        "at which the kit side draws the CML cell's static power: P_CML = P_leakage + n E f, with n the outputs "
        "(two for the carry cell's two a21o, one otherwise). The CML cell's power does not depend on the rate, "
        "so below f the kit cells draw less.",
        "",
        "| Cell | Corner | Slowest arc | Slowest kit arc |",
        "|---|---|---|---|",
    ]
    for name in names:
        for corner, record in records.items():
            figures = record["pairs"][name]
            lines.append(f"| {figures['cell']} | {corner} | {figures['delay_arc']} | {figures['kit_delay_arc']} |")
    return "\n".join(lines) + "\n"


def write_report(path, folder, corners=CORNERS):
    records = {corner: load(Path(folder) / f"{corner}.json", corner) for corner in corners}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(report(records))


def main(argv=None):
    parser = argparse.ArgumentParser(description="tocml cells beside their nearest sg13g2_stdcell cells")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--out", default=str(FIGURES), help="folder of the figures of each corner")
    parser.add_argument("--report", metavar="FILE", nargs="?", const=str(REPORT),
                        help=f"write the report of both corners from --out instead of simulating (default {REPORT.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    try:
        if args.report:
            write_report(args.report, args.out)
            print(f"compare: wrote {args.report}")
        else:
            run(args)
    except (CompareError, ngspice.SimulationError, characterise.CharacterisationError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
