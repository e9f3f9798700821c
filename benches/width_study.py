"""Pair widths of the two-level cells on the schematic at 8, 12 and 16 um: the pairs of the carry cell, the AND2, the XOR2
and the MUX2, and the latch's holding pair."""

import argparse
import os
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


def netlist(width=None):
    """The carry cell and the gates with pairs of this width, and the latch with a holding pair of this width. The
    cells share only ideal sources and VBN, so one run serves every study. The converters stand in the swing deck
    too, as drawn."""
    cells = [bias.describe(), buf.describe(), tie.describe(), carry2.describe(width), dlat.describe(holding=width),
             and2.describe(width), xor2.describe(width), mux2.describe(width), cmos2cml.describe(), cml2cmos.describe()]
    return "\n".join(characterise.schematic_netlist(cell) for cell in cells)


def misses(figures, cell="carry2"):
    found = []
    for name, (kind, bound) in (BOUNDS | OWN_BOUNDS.get(cell, {})).items():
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="margins of the two-level cells at each pair width, on the schematic")
    parser.add_argument("--folder", default=str(runner.ROOT / "build" / "width_study"))
    parser.add_argument("--samples", type=int, default=margin.SAMPLES)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    tables = {cell: {} for cell in ITEMS}
    try:
        for width in WIDTHS:
            folder = Path(args.folder) / f"w{width:g}"
            found = margin.measure(netlist(width), folder, args.samples, args.jobs)
            for cell, table in tables.items():
                if cell not in found:
                    raise margin.MarginError(f"the run at {width:g} um has no figures of {cell}")
                missed = misses(found[cell], cell)
                table[width] = found[cell]
                for name in BOUNDS | OWN_BOUNDS.get(cell, {}):
                    print(f"{cell}_w{width:g}_{name} = {found[cell][name]:.6g}")
                print(f"{cell}_w{width:g}_misses = {len(missed)}")
        for cell, table in tables.items():
            width = narrowest(table, cell)
            print(f"{cell}_narrowest_um = {width:g}" if width else f"{cell}_narrowest_um = none")
        items = {}
        for cell, item in ITEMS.items():
            items.setdefault(item, []).append(cell)
        chosen = {item: shared(tables, cells) for item, cells in items.items()}
    except (ngspice.SimulationError, margin.MarginError) as error:
        print(f"width_study: {error}", file=sys.stderr)
        return 1
    failed = False
    bias_point = template_module.load()["bias_point"]
    for item, width in chosen.items():
        cells = " and ".join(items[item])
        if width is None:
            print(f"width_study: no width meets every bound of {cells}", file=sys.stderr)
            failed = True
            continue
        print(f"{item}_narrowest_um = {width:g}")
        drawn = bias_point[item]
        if width != drawn:
            print(f"width_study: the template's {item} is {drawn:g} um, and the narrowest that meets every bound of "
                  f"{cells} is {width:g} um", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
