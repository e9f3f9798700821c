"""Structural netlist of rowtest: buffer chains with fan-out, a small adder's first layer, carry ripple and sums, a
divide-by-two, and a terminated line between the two converters, on one bias cell."""

import argparse
import sys
from pathlib import Path

from tocml import ROOT, library, liberty, loads
from tocml import lines as line_rule
from tocml import template as template_module
from tocml.devices import DescriptionError

TOP = "rowtest"
# series stages, then the fan-out of each level, for every chain
CHAINS = [
    (3, (2, 2)),
    (4, (3,)),
    (2, (2, 3)),
    (5, (2,)),
]
TIE_STAGES = 2
# bits of the adder, least significant first
CARRY_BITS = 3
# wire of each sink in fF, rounded up from the routed rowtest at 3ec605b, where OpenRCX with the flow's
# ihp-sg13g2 rules found at most 8.2 fF a sink (out2_0, a buffer to its block pin) and 6.5 fF inside the
# block (k0_N)
WIRE_PER_SINK = 10.0
# every block output carries this in blocks/timing.tcl, in fF
OUTPUT_LOAD = 10.0


class Netlist:
    def __init__(self):
        self.inputs = []
        self.outputs = []
        # single nets at CMOS levels, through the converters
        self.cmos_inputs = []
        self.cmos_outputs = []
        self.wires = []
        self.instances = []
        self.count = {}

    def instance(self, master, pins):
        index = self.count.get(master, 0)
        self.count[master] = index + 1
        short = master.removeprefix("tocml_").removesuffix("_1")
        self.instances.append((master, f"{short}{index}", pins))

    def buffer(self, source, target):
        self.instance("tocml_buf_1", {"A": source, "A_N": source + "_N", "Y": target, "Y_N": target + "_N"})

    def carry(self, upper, lower, target):
        """Combine the not-kill and generate pairs of an upper and a lower group into target's pair."""
        pins = {}
        for index, (kill, generate) in ((1, upper), (0, lower)):
            pins |= {f"A{index}": kill, f"A{index}_N": kill + "_N", f"B{index}": generate, f"B{index}_N": generate + "_N"}
        kill, generate = target
        pins |= {"V": kill, "V_N": kill + "_N", "W": generate, "W_N": generate + "_N"}
        self.instance("tocml_carry2_1", pins)

    def gate(self, master, pins, target):
        """An AND2, XOR2 or MUX2; pins maps each input to its net, and a net given as NET_N, here or as the
        target, is the pair NET with its nets exchanged."""
        connections = {}
        for pin, net in (pins | {"Y": target}).items():
            base = net.removesuffix("_N")
            connections |= {pin: net, f"{pin}_N": base if net.endswith("_N") else base + "_N"}
        self.instance(master, connections)

    def latch(self, data, clock, target, inverted=False, falling=False):
        """A latch from data to target, open while clock is 1; an inversion exchanges a pair's nets."""
        d, d_n = (data + "_N", data) if inverted else (data, data + "_N")
        clk, clk_n = (clock + "_N", clock) if falling else (clock, clock + "_N")
        self.instance("tocml_dlat_1", {"D": d, "D_N": d_n, "CLK": clk, "CLK_N": clk_n, "Q": target, "Q_N": target + "_N"})


def build():
    netlist = Netlist()
    netlist.instance("tocml_bias_1", {})

    for chain, (stages, fanout) in enumerate(CHAINS):
        source = f"in{chain}"
        netlist.inputs.append(source)
        for stage in range(stages):
            target = f"c{chain}_s{stage}"
            netlist.buffer(source, target)
            netlist.wires.append(target)
            source = target

        # each level splits every net of the level before
        level = [source]
        for depth, branches in enumerate(fanout):
            nets = []
            for parent, net in enumerate(level):
                for branch in range(branches):
                    target = f"c{chain}_f{depth}_{parent * branches + branch}"
                    netlist.buffer(net, target)
                    nets.append(target)
            level = nets

        for leaf, net in enumerate(level):
            output = f"out{chain}_{leaf}"
            netlist.buffer(net, output)
            netlist.outputs.append(output)
        netlist.wires += [net for net in level if net != source]

    # each bit's not-kill a + b (the AND2 with every net exchanged), generate a b and propagate a xor b
    groups, propagates = [], []
    for bit in range(CARRY_BITS):
        a, b = f"a{bit}", f"b{bit}"
        netlist.inputs += [a, b]
        netlist.gate("tocml_and2_1", {"A": f"{a}_N", "B": f"{b}_N"}, f"k{bit}_N")
        netlist.gate("tocml_and2_1", {"A": a, "B": b}, f"g{bit}")
        netlist.gate("tocml_xor2_1", {"A": a, "B": b}, f"p{bit}")
        netlist.wires += [f"k{bit}", f"g{bit}", f"p{bit}"]
        groups.append((f"k{bit}", f"g{bit}"))
        propagates.append(f"p{bit}")

    # a ripple of carry cells, whose result leaves through two buffers; each carry into a bit selects
    # its sum as p or p inverted, and the sums leave through buffers
    carries = [None, groups[0][1]]
    combined = groups[0]
    for bit in range(1, CARRY_BITS):
        target = (f"k{bit}_0", f"g{bit}_0")
        netlist.carry(groups[bit], combined, target)
        netlist.wires += list(target)
        combined = target
        carries.append(target[1])
    for term, net in zip(("k", "g"), combined):
        netlist.buffer(net, f"out_{term}")
        netlist.outputs.append(f"out_{term}")
    netlist.buffer(propagates[0], "out_s0")
    netlist.outputs.append("out_s0")
    for bit in range(1, CARRY_BITS):
        netlist.gate("tocml_mux2_1", {"A0": propagates[bit], "A1": f"{propagates[bit]}_N", "S": carries[bit]}, f"s{bit}")
        netlist.wires.append(f"s{bit}")
        netlist.buffer(f"s{bit}", f"out_s{bit}")
        netlist.outputs.append(f"out_s{bit}")

    # a divide-by-two of two latches on a buffered clock, whose output leaves through a buffer
    netlist.inputs.append("clk")
    netlist.buffer("clk", "clk_b")
    netlist.latch("div", "clk_b", "div_m", inverted=True)
    netlist.latch("div_m", "clk_b", "div", falling=True)
    netlist.buffer("div", "out_div")
    netlist.wires += ["clk_b", "div_m", "div"]
    netlist.outputs.append("out_div")

    # a CMOS input through tocml_cmos2cml_1 to a line driver, whose line ends in its termination and a
    # buffer, and back out through tocml_cml2cmos_1
    netlist.cmos_inputs.append("cin")
    netlist.instance("tocml_cmos2cml_1", {"A": "cin", "Y": "cin_c", "Y_N": "cin_c_N"})
    netlist.instance("tocml_drv_1", {"A": "cin_c", "A_N": "cin_c_N", "Y": "line", "Y_N": "line_N"})
    netlist.instance("tocml_term_1", {"A": "line", "A_N": "line_N"})
    netlist.buffer("line", "line_b")
    netlist.instance("tocml_cml2cmos_1", {"A": "line_b", "A_N": "line_b_N", "Y": "cout"})
    netlist.wires += ["cin_c", "line", "line_b"]
    netlist.cmos_outputs.append("cout")

    netlist.instance("tocml_tie_1", {"Y": "tie", "Y_N": "tie_N"})
    netlist.wires.append("tie")
    source = "tie"
    for stage in range(TIE_STAGES):
        target = f"tie_s{stage}" if stage < TIE_STAGES - 1 else "out_tie"
        netlist.buffer(source, target)
        if target != "out_tie":
            netlist.wires.append(target)
        source = target
    netlist.outputs.append("out_tie")
    return netlist


def pairs(names):
    return [name for base in names for name in (base, base + "_N")]


def verilog(netlist):
    known = {cell.name: cell for cell in library.cells()}
    ports = pairs(netlist.inputs) + netlist.cmos_inputs + pairs(netlist.outputs) + netlist.cmos_outputs + ["PDN"]
    lines = [
        "// generated by blocks/rowtest/generate.py; do not edit",
        f"module {TOP} ({', '.join(ports)});",
    ]
    lines += [f"  input {name};" for name in pairs(netlist.inputs) + netlist.cmos_inputs]
    lines += ["  input PDN;"]
    lines += [f"  output {name};" for name in pairs(netlist.outputs) + netlist.cmos_outputs]
    lines += [f"  wire {name};" for name in pairs(sorted(set(netlist.wires))) + ["VBN"]]
    lines.append("")
    for master, name, pins in netlist.instances:
        cell = known[master]
        wanted = {port for port in cell.ports if port not in ("VDD", "VSS")}
        connections = dict(pins, VBN="VBN", PDN="PDN")
        if set(connections) != wanted:
            raise ValueError(f"{name}: pins {sorted(connections)} do not match {master}'s {sorted(wanted)}")
        joined = ", ".join(f".{port}({connections[port]})" for port in cell.ports if port in connections)
        lines.append(f"  {master} {name} ({joined});")
    line_rule.check(netlist.instances, pairs(netlist.inputs) + netlist.cmos_inputs, known)
    lines += ["endmodule", ""]
    return "\n".join(lines)


def settings(template):
    """Tcl variables of the template for the block flow."""
    known = {cell.name: cell for cell in library.cells(template)}
    tracks, rails = template["tracks"], template["rails"]
    values = {
        "site": template["site"]["name"],
        "site_width": template["site"]["width"],
        "row_height": template["site"]["height"],
        "pitch_x": tracks["pitch_x"],
        "offset_x": tracks["offset_x"],
        "pitch_y": tracks["pitch_y"],
        "offset_y": tracks["offset_y"],
        "track_layers": " ".join(tracks["layers"]),
        "rail_layer": rails["layer"],
        "rail_width": rails["width"],
        "tap": next(name for name, cell in known.items() if cell.kind == "tap"),
        "fill": " ".join(sorted((name for name, cell in known.items() if cell.kind == "fill"), key=lambda name: -known[name].sites)),
        "cells": " ".join(known),
    }
    lines = ["# generated by blocks/rowtest/generate.py from template.toml, cells/ and its OUTPUT_LOAD; do not edit"]
    lines += [f"set template({key}) {{{value}}}" for key, value in values.items()]
    lines.append(f"set output_load {OUTPUT_LOAD:g}")
    return "\n".join(lines) + "\n"


def fit(netlist, folder):
    """Check the line rule, then split the nets whose load exceeds max_capacitance in the Liberty files of folder."""
    known = {cell.name: cell for cell in library.cells()}
    line_rule.check(netlist.instances, pairs(netlist.inputs) + netlist.cmos_inputs, known)
    limits = loads.read(loads.paths(folder))
    return loads.fit(netlist, known, limits, WIRE_PER_SINK, OUTPUT_LOAD)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(__file__).with_name(f"{TOP}.v"))
    parser.add_argument("--settings", type=Path, help="also write the template's values for blocks/flow.tcl here")
    parser.add_argument("--lib", type=Path, default=ROOT / "views" / "lib", help="folder of tocml_tt.lib and tocml_ss.lib")
    arguments = parser.parse_args(argv)
    netlist = build()
    placed = len(netlist.instances)
    try:
        model = fit(netlist, arguments.lib)
        text = verilog(netlist)
        values = settings(template_module.load()) if arguments.settings else ""
    except (DescriptionError, template_module.TemplateError, line_rule.LineError, liberty.LibertyError) as error:
        print(f"generate: {error}", file=sys.stderr)
        return 1
    except loads.LoadError as error:
        for line in error.lines:
            print(f"generate: {line}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    if arguments.settings:
        arguments.settings.parent.mkdir(parents=True, exist_ok=True)
        arguments.settings.write_text(values)
    print(f"{arguments.out}: {len(netlist.instances)} cells, {dict(sorted(netlist.count.items()))}")
    print(f"{arguments.out}: {len(netlist.instances) - placed} buffers split nets")
    if model.largest():
        name, port, load, limit = model.largest()
        print(f"{arguments.out}: largest estimated load {load:.1f} fF at {name}/{port}, against {limit:g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
