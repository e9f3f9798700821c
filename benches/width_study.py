"""Pair widths of the two-level cells at 8, 12 and 16 um: the pairs of the carry cell, the AND2, the XOR2 and the
MUX2, and the latch's holding pair. The study simulates each cell on the schematic at the widths that it is not drawn
at, and the judge adds the figures of its drawn width that the margin bench measured on the extracted cells."""

import argparse
import os
import re
import sys
from pathlib import Path

from benches import margin, runner
from cells import and2, bias, buf, carry2, cml2cmos, cmos2cml, dlat, mux2, tie, xor2
from tocml import characterise, ngspice
from tocml import template as template_module

WIDTHS = (8.0, 12.0, 16.0)
# each figure with the bound it must meet
BOUNDS = {
    "slow_mv": ("min", margin.LEAST_MV),
    "slow_mismatch_mv": ("min", margin.LEAST_MV),
    "low_supply_mv": ("min", margin.LEAST_MV),
    "low_supply_mismatch_mv": ("min", margin.LEAST_MV),
    "slow_mismatch_high_mv": ("max", margin.MOST_HIGH_MV),
    "hot_mismatch_high_mv": ("max", margin.MOST_HIGH_MV),
}
OWN_BOUNDS = {"dlat": {"hold_failures": ("max", 0)}}
# the template item that each cell's study sets
ITEMS = {"carry2": "stacked_pair_w", "dlat": "holding_pair_w", "and2": "and2_pair_w", "xor2": "stacked_pair_w",
         "mux2": "stacked_pair_w"}
FOLDER = runner.ROOT / "build" / "width_study"
FIGURES = FOLDER / "figures.txt"


def netlist(width=None, widths=None):
    """The carry cell and the gates with pairs of this width, and the latch with a holding pair of this width, or of
    the width that widths gives each cell. The cells share only ideal sources and VBN, so one run serves every study.
    The converters stand in the swing deck too, as drawn."""
    widths = {cell: width for cell in ITEMS} | (widths or {})
    cells = [bias.describe(), buf.describe(), tie.describe(), carry2.describe(widths["carry2"]),
             dlat.describe(holding=widths["dlat"]), and2.describe(widths["and2"]), xor2.describe(widths["xor2"]),
             mux2.describe(widths["mux2"]), cmos2cml.describe(), cml2cmos.describe()]
    return "\n".join(characterise.schematic_netlist(cell) for cell in cells)


def bounds(cell):
    return BOUNDS | OWN_BOUNDS.get(cell, {})


def misses(figures, cell="carry2"):
    found = []
    for name, (kind, bound) in bounds(cell).items():
        if name not in figures:
            raise margin.MarginError(f"the study of {cell} has no figure {name}")
        value = figures[name]
        if (kind == "min" and value < bound) or (kind == "max" and value > bound):
            found.append(name)
    return found


def narrowest(table, cell="carry2"):
    """The narrowest width that meets every bound of the cell, or None."""
    for width in sorted(table):
        if not misses(table[width], cell):
            return width
    return None


def shared(tables, cells):
    """The narrowest width that meets every bound of every one of the cells, or None. A template item that several
    cells are drawn with is judged so, because those cells share one circuit and differ in their mismatch draws."""
    for width in sorted(set.intersection(*(set(tables[cell]) for cell in cells))):
        if not any(misses(tables[cell][width], cell) for cell in cells):
            return width
    return None


def drawn_widths(bias_point):
    missing = sorted({item for item in ITEMS.values() if item not in bias_point})
    if missing:
        raise margin.MarginError(f"the template's bias_point has no {', '.join(missing)}")
    return {cell: float(bias_point[item]) for cell, item in ITEMS.items()}


def studied(drawn):
    """{width: the cells that the study simulates at it}, which are all but those drawn at that width."""
    found = {}
    for width in WIDTHS:
        cells = tuple(cell for cell in ITEMS if drawn[cell] != width)
        if cells:
            found[width] = cells
    return found


def packed(drawn):
    """The study's runs, each {cell: width} with a cell at most once: every (cell, width) of studied() goes into
    the first run that lacks the cell. Each run expands the kit's models for every cell of the deck, which took
    most of a small run's time, so fewer runs with more cells cost less."""
    found = []
    for width, cells in studied(drawn).items():
        for cell in cells:
            run = next((run for run in found if cell not in run), None)
            if run is None:
                run = {}
                found.append(run)
            run[cell] = width
    return found


def figure_name(cell, width, name):
    return f"{cell}_w{width:g}_{name}"


def study(folder, samples, jobs, drawn):
    """The lines of the study's file: every bound's figure of every cell at each width that it is not drawn at."""
    lines = []
    for run in packed(drawn):
        label = "_".join(f"{cell}{width:g}" for cell, width in run.items())
        # on the schematic the latch's transient costs less with the other cells in its run than a run of its own
        found = margin.measure(netlist(widths=run), Path(folder) / label, samples, jobs, cells=tuple(run), together=True)
        for cell, width in run.items():
            if cell not in found:
                raise margin.MarginError(f"the run at {width:g} um has no figures of {cell}")
            for name in bounds(cell):
                if name not in found[cell]:
                    raise margin.MarginError(f"the run at {width:g} um has no figure {name} of {cell}")
                lines.append(f"{figure_name(cell, width, name)} = {found[cell][name]:.10g}")
    return lines


def study_figures(path, drawn):
    """{cell: {width: figures}} from the study's file, which must hold every figure that the study of this template
    writes and nothing else."""
    path = Path(path)
    if not path.exists():
        raise margin.MarginError(f"the study's figures {path} do not exist; make study writes them")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({runner.NUMBER})\s*", line)
        if not match:
            raise margin.MarginError(f"line {number} of {path} is not a figure: {line!r}")
        if match[1] in found:
            raise margin.MarginError(f"{path} gives {match[1]} twice")
        found[match[1]] = float(match[2])
    wanted = {figure_name(cell, width, name): (cell, width, name)
              for width, cells in studied(drawn).items() for cell in cells for name in bounds(cell)}
    missing = [name for name in wanted if name not in found]
    if missing:
        raise margin.MarginError(f"{path} has no figure {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    extra = [name for name in found if name not in wanted]
    if extra:
        raise margin.MarginError(f"{path} holds {extra[0]}, which the study of this template does not simulate; "
                                 "make study writes the file again")
    tables = {}
    for name, (cell, width, figure) in wanted.items():
        tables.setdefault(cell, {}).setdefault(width, {})[figure] = found[name]
    return tables


def drawn_figures(path):
    """{cell: figures} at the drawn widths, from the margin bench's log of signoff run."""
    path = Path(path)
    if not path.exists():
        raise margin.MarginError(f"the margin bench's log {path} does not exist; signoff run writes it")
    names = {f"{cell}_{name}": (cell, name) for cell in ITEMS for name in bounds(cell)}
    try:
        found = runner.figures(path.read_text(), list(names))
    except ngspice.SimulationError as error:
        raise margin.MarginError(f"{path}: {error}") from error
    tables = {cell: {} for cell in ITEMS}
    for printed, (cell, name) in names.items():
        tables[cell][name] = found[printed]
    return tables


def table_lines(tables, drawn):
    """Each cell at each width, with the netlist that its figures come from."""
    names = list(BOUNDS) + [name for own in OWN_BOUNDS.values() for name in own]
    header = ["cell", "width_um", "netlist", *names, "misses"]
    rows = []
    for cell in ITEMS:
        for width in sorted(tables[cell]):
            figures = tables[cell][width]
            rows.append([cell, f"{width:g}", "extracted" if width == drawn[cell] else "schematic",
                         *(f"{figures[name]:.6g}" if name in figures else "-" for name in names),
                         str(len(misses(figures, cell)))])
    sizes = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    return ["  ".join(text.ljust(size) for text, size in zip(row, sizes)).rstrip() for row in [header, *rows]]


def judge(log, figures, drawn):
    """0 where the template draws every item at the narrowest width that meets every bound of its cells, else 1."""
    tables = study_figures(figures, drawn)
    for cell, found in drawn_figures(log).items():
        tables.setdefault(cell, {})[drawn[cell]] = found
    for line in table_lines(tables, drawn):
        print(line)
    items = {}
    for cell, item in ITEMS.items():
        items.setdefault(item, []).append(cell)
    failed = False
    for item, cells in items.items():
        width = shared(tables, cells)
        names = " and ".join(cells)
        if width is None:
            print(f"width_study: no width meets every bound of {names}", file=sys.stderr)
            failed = True
            continue
        print(f"{item}_narrowest_um = {width:g}")
        if width != drawn[cells[0]]:
            print(f"width_study: the template's {item} is {drawn[cells[0]]:g} um, and the narrowest that meets every "
                  f"bound of {names} is {width:g} um", file=sys.stderr)
            failed = True
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="margins of the two-level cells at each pair width")
    parser.add_argument("--judge", metavar="LOG",
                        help="judge the template by this margin log of signoff run and the study's figures")
    parser.add_argument("--figures", default=str(FIGURES), help="the study's file, written by the study and read by the judge")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--samples", type=int, default=margin.SAMPLES)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        drawn = drawn_widths(template_module.load()["bias_point"])
        if args.judge:
            return judge(args.judge, args.figures, drawn)
        # a study that fails leaves no file for the judge
        figures = Path(args.figures)
        figures.unlink(missing_ok=True)
        lines = study(args.folder, args.samples, args.jobs, drawn)
    except (ngspice.SimulationError, margin.MarginError, template_module.TemplateError) as error:
        print(f"width_study: {error}", file=sys.stderr)
        return 1
    figures.parent.mkdir(parents=True, exist_ok=True)
    figures.write_text("".join(f"{line}\n" for line in lines))
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
