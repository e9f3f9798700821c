"""Pair width of the two-level cells: the carry cell's margins at 8, 12 and 16 um, on the schematic."""

import argparse
import os
import sys
from pathlib import Path

from benches import carry_margin, runner
from cells import bias, buf, carry2, tie
from tocml import characterise, ngspice
from tocml import template as template_module

WIDTHS = (8.0, 12.0, 16.0)
# each figure with the bound it must meet
BOUNDS = {
    "slow_mv": ("min", carry_margin.LEAST_MV),
    "slow_mismatch_mv": ("min", carry_margin.LEAST_MV),
    "low_supply_mv": ("min", carry_margin.LEAST_MV),
    "low_supply_mismatch_mv": ("min", carry_margin.LEAST_MV),
    "slow_mismatch_high_mv": ("max", carry_margin.MOST_HIGH_MV),
    "hot_mismatch_high_mv": ("max", carry_margin.MOST_HIGH_MV),
}


def netlist(width=None):
    cells = [bias.describe(), buf.describe(), tie.describe(), carry2.describe(width)]
    return "\n".join(characterise.schematic_netlist(cell) for cell in cells)


def misses(figures):
    found = []
    for name, (kind, bound) in BOUNDS.items():
        if name not in figures:
            raise carry_margin.MarginError(f"the study has no figure {name}")
        value = figures[name]
        if (kind == "min" and value < bound) or (kind == "max" and value > bound):
            found.append(name)
    return found


def narrowest(table):
    """The narrowest width that meets every bound, or None."""
    for width in sorted(table):
        if not misses(table[width]):
            return width
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="carry cell margins at each pair width, on the schematic")
    parser.add_argument("--folder", default=str(runner.ROOT / "build" / "width_study"))
    parser.add_argument("--samples", type=int, default=carry_margin.SAMPLES)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    table = {}
    try:
        for width in WIDTHS:
            folder = Path(args.folder) / f"w{width:g}"
            table[width] = carry_margin.measure(netlist(width), folder, args.samples, args.jobs)
            for name in BOUNDS:
                print(f"w{width:g}_{name} = {table[width][name]:.6g}")
            print(f"w{width:g}_misses = {len(misses(table[width]))}")
        chosen = narrowest(table)
    except (ngspice.SimulationError, carry_margin.MarginError) as error:
        print(f"width_study: {error}", file=sys.stderr)
        return 1
    if chosen is None:
        print("width_study: no width meets every bound", file=sys.stderr)
        return 1
    print(f"narrowest_um = {chosen:g}")
    drawn = template_module.load()["bias_point"]["stacked_pair_w"]
    if chosen != drawn:
        print(f"width_study: the template draws {drawn:g} um pairs, and the narrowest that meets every bound is {chosen:g} um",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
