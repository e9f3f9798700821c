"""Runs the project's decks outside signoff, with the same models and cells that signoff supplies."""

import os
import re
import tomllib
from pathlib import Path

from tocml import ROOT, ngspice

BENCHES = ROOT / "benches"
SCHEMATICS = ROOT / "views" / "cdl"
LIMITS = ROOT / "signoff" / "tocml.limits.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def corners(path=LIMITS):
    found = {}
    for entry in tomllib.loads(Path(path).read_text())["corner"]:
        found[entry["name"]] = {
            "process": entry["process"],
            "vdd": float(entry["vdd"]),
            "temp": float(entry["temp"]),
            "res": f"res_{entry.get('res', 'typ')}",
        }
    return found


def header(process, vdd, temp, res, mismatch=False, seed=None):
    section = "_mismatch" if mismatch else ""
    lines = [
        f".lib {ngspice.MODELS}/cornerMOSlv.lib mos_{process}{section}",
        f".lib {ngspice.MODELS}/cornerRES.lib {res}{section}",
        f".temp {temp:g}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines)


def instances(deck):
    """The library cells that a deck (a path or its text) places, in the order of their first instance."""
    text = Path(deck).read_text() if isinstance(deck, Path) else deck
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines()[1:]:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1].startswith("tocml_") and words[-1] not in found:
            found.append(words[-1])
    return found


def schematic(name, folder=SCHEMATICS):
    path = Path(folder) / f"{name}.cdl"
    if not path.exists():
        raise ngspice.SimulationError(f"there is no schematic of {name} at {path}")
    # the kit's MOS devices are subcircuits, which ngspice reaches only from an X line
    return re.sub(r"(?im)^(m\S*\s)", r"X\1", path.read_text())


def compose(deck, netlist, header_text, params):
    """Title, models, cells, the deck's own lines, then the parameters, which override the deck's defaults."""
    title, _, body = deck.partition("\n")
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    overrides = "\n".join(f".param {name}={value}" for name, value in params.items())
    # the kit's start-up file lets ngspice evaluate models on every core
    threads = ".control\nset num_threads=1\n.endc"
    return f"{title}\n{threads}\n{header_text}\n{netlist}\n{body.rstrip()}\n{overrides}\n.end\n"


def simulate(deck, folder, process, vdd, temp, res, cells=None, mismatch=False, seed=None, params=None, netlist=None):
    """Run a deck (a path or its text) at one set of conditions and return ngspice's log."""
    text = Path(deck).read_text() if isinstance(deck, Path) else deck
    if netlist is None:
        netlist = "\n".join(schematic(name) for name in (instances(text) if cells is None else cells))
    head = header(process, vdd, temp, res, mismatch, seed)
    full = compose(text, netlist, head, {"vdd": vdd} | dict(params or {}))
    return ngspice.run(full, folder)


def conditions(bench, corner_name, folder, cells):
    """Header, netlist, vdd and run folder of a command bench: from signoff when it runs the bench,
    else from a corner of the limits file and the committed schematics of the cells."""
    if "SIGNOFF_DIR" in os.environ:
        try:
            header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, OSError, ValueError) as error:
            raise ngspice.SimulationError(f"signoff did not give the {bench} bench its conditions: {error}") from error
        return header_text, netlist, vdd, Path(os.environ["SIGNOFF_DIR"]) / bench
    found = corners()
    if corner_name not in found:
        raise ngspice.SimulationError(f"no corner {corner_name} in {LIMITS}; there are {', '.join(found)}")
    corner = found[corner_name]
    header_text = header(corner["process"], corner["vdd"], corner["temp"], corner["res"])
    netlist = "\n".join(schematic(name) for name in cells)
    return header_text, netlist, corner["vdd"], Path(folder or ROOT / "build" / bench / corner_name)


def figures(log, names):
    """Each name must be printed exactly once as 'name = number'; anything else fails."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", log)
        if not lines:
            raise ngspice.SimulationError(f"the simulator printed no value for {name}")
        if len(lines) > 1:
            raise ngspice.SimulationError(f"the simulator printed {name} {len(lines)} times")
        if not re.fullmatch(NUMBER, lines[0]):
            raise ngspice.SimulationError(f"{name} is not a number: {lines[0]!r}")
        found[name] = float(lines[0])
    return found
