"""Truth table of tocml_carry2_1: every input code at one operating point, in one ngspice run."""

import argparse
import re
import sys

from benches import runner
from tocml import carry, characterise, ngspice

CELL = "tocml_carry2_1"
BIAS = "tocml_bias_1"
CONFIG = runner.ROOT / "signoff" / "tocml.toml"
INPUTS = ("A1", "B1", "A0", "B0")
OUTPUTS = ("W", "W_N", "V", "V_N")
SHARED = {"VBN": "VBN", "PDN": "VDD", "VDD": "VDD", "VSS": "VSS"}


class TruthError(RuntimeError):
    pass


# levels

def levels(vdd, path=CONFIG):
    """Input drive and output bounds, from the library's levels of a CML input (A) and output (Y)."""
    setup = characterise.load_setup(path)
    for pin in ("A", "Y"):
        if pin not in setup.levels:
            raise TruthError(f"{path} gives no levels of {pin}")
    return characterise.rails(setup, "A", vdd), characterise.rails(setup, "Y", vdd)


def judge(volts, bounds):
    """0 at or below the low bound, 1 at or above the high one, None between."""
    low, high = bounds
    if volts <= low:
        return 0
    if volts >= high:
        return 1
    return None


def expected(w, v):
    return {"W": w, "W_N": 1 - w, "V": v, "V_N": 1 - v}


def agrees(outputs, reference, bounds):
    """Every output net of one code at the level that the reference's W and V give it."""
    missing = [pin for pin in OUTPUTS if pin not in outputs]
    if missing:
        raise TruthError(f"no level of {', '.join(missing)}")
    return all(judge(outputs[pin], bounds) == bit for pin, bit in expected(*reference).items())


def count(found, bounds):
    missing = [code for code in carry.CODES if code not in found]
    if missing:
        raise TruthError(f"{len(missing)} of the 16 codes have no outputs, the first {missing[0]}")
    errors = differs = 0
    for code in carry.CODES:
        eq2 = agrees(found[code], carry.eq2(*code), bounds)
        multiplexers = agrees(found[code], carry.multiplexers(*code), bounds)
        errors += (carry.legal(*code) and not eq2) or not multiplexers
        differs += not eq2
    return {"carry2_errors": errors, "carry2_differs_eq2": differs}


def extremes(found):
    """Least level of a net that the multiplexer form puts at 1, and greatest of one it puts at 0."""
    highs, lows = [], []
    for code, outputs in found.items():
        for pin, bit in expected(*carry.multiplexers(*code)).items():
            (highs if bit else lows).append(outputs[pin])
    if not highs or not lows:
        raise TruthError("the outputs hold no net expected at 1, or none expected at 0")
    return min(highs), max(lows)


# deck

def ports(netlist, name):
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not match:
        raise TruthError(f"the netlist has no .subckt {name}")
    return [word for word in match.group(1).split() if "=" not in word]


def instance(label, name, order, nodes):
    """An X line that joins the cell's ports, in the netlist's own order, to nodes by port name."""
    given = {port.upper() for port in order}
    if given != set(nodes):
        raise TruthError(f"{name} has ports {' '.join(order)}, the bench expects {' '.join(nodes)}")
    return f"{label} {' '.join(nodes[port.upper()] for port in order)} {name}"


def net(pin, copy):
    return f"{pin.lower()}_{copy}"


def deck(netlist, drive):
    low, high = drive
    carry_ports, bias_ports = ports(netlist, CELL), ports(netlist, BIAS)
    lines = [
        f"{CELL} at every input code, one operating point",
        "vsupply VDD 0 {vdd}",
        "vground VSS 0 0",
        "* the bias cell sets VBN with PDN high, and drives the 32 unit tails of the sixteen copies",
        instance("xbias", BIAS, bias_ports, SHARED),
    ]
    probes = []
    for copy, code in enumerate(carry.CODES):
        nodes = dict(SHARED)
        lines.append(f"* code {copy}: A1 B1 A0 B0 = {' '.join(map(str, code))}")
        for pin, bit in zip(INPUTS, code):
            nodes[pin], nodes[f"{pin}_N"] = net(pin, copy), net(f"{pin}_N", copy)
            lines.append(f"v{net(pin, copy)} {net(pin, copy)} 0 {high if bit else low:.6g}")
            lines.append(f"v{net(pin + '_N', copy)} {net(pin + '_N', copy)} 0 {low if bit else high:.6g}")
        for pin in OUTPUTS:
            nodes[pin] = net(pin, copy)
            probes.append(f"v({net(pin, copy)})")
        lines.append(instance(f"x{copy}", CELL, carry_ports, nodes))
    lines += [".control", "op", *(f"print {probe}" for probe in probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(log):
    """The outputs of every code; a missing, repeated or garbled value fails."""
    found = {}
    for copy, code in enumerate(carry.CODES):
        names = {pin: f"v({net(pin, copy)})" for pin in OUTPUTS}
        values = runner.figures(log, list(names.values()))
        found[code] = {pin: values[name] for pin, name in names.items()}
    return found


# runs

def conditions(args):
    return runner.conditions("truth", args.corner, args.folder, (CELL, BIAS))


def measure(header, netlist, vdd, folder, simulate=None, config=CONFIG):
    simulate = simulate or ngspice.run
    drive, bounds = levels(vdd, config)
    text = runner.compose(deck(netlist, drive), netlist, header, {"vdd": vdd})
    found = read(simulate(text, folder))
    figures = count(found, bounds)
    figures["carry2_high_least_v"], figures["carry2_low_greatest_v"] = extremes(found)
    return found, bounds, figures


def table(found, bounds):
    rows = [f"A1 B1 A0 B0  {'  '.join(f'{pin:>6}' for pin in OUTPUTS)}  Eq. 2  multiplexers"]
    for code in carry.CODES:
        outputs = found[code]
        eq2 = "agrees" if agrees(outputs, carry.eq2(*code), bounds) else "differs"
        multiplexers = "agrees" if agrees(outputs, carry.multiplexers(*code), bounds) else "differs"
        rows.append(f" {'  '.join(map(str, code))}   {'  '.join(f'{outputs[pin]:6.4f}' for pin in OUTPUTS)}  {eq2:<6} {multiplexers}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="truth table of tocml_carry2_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    try:
        found, bounds, figures = measure(*conditions(args))
    except (TruthError, ngspice.SimulationError, characterise.CharacterisationError) as error:
        print(f"truth: {error}", file=sys.stderr)
        return 1
    print(table(found, bounds))
    print(f"carry2_errors = {figures['carry2_errors']}")
    print(f"carry2_differs_eq2 = {figures['carry2_differs_eq2']}")
    print(f"carry2_high_least_v = {figures['carry2_high_least_v']:.6g}")
    print(f"carry2_low_greatest_v = {figures['carry2_low_greatest_v']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
