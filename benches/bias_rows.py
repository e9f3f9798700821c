"""The bias and standby benches on the schematic, at every corner and point of their rows."""

import argparse
import itertools
import sys
import tomllib
from pathlib import Path

from benches import runner
from tocml import ngspice

DECKS = {"bias": runner.BENCHES / "bias.sp", "standby": runner.BENCHES / "standby.sp"}
FIGURES = {
    "bias": ["overshoot_pct", "wake_ns", "swing_mv", "vbn_mv", "tail_ua"],
    "standby": ["buf_na", "tie_na", "carry2_na", "dlat_na", "and2_na", "xor2_na", "mux2_na", "term_na", "cmos2cml_na",
                "cml2cmos_na", "bias_na", "bias_tails_ua", "vbn_mv", "drift_pct"],
}
ROWS = ("bias_overshoot", "bias_wake", "bias_swing",
        "standby_buf", "standby_tie", "standby_carry2", "standby_dlat", "standby_and2", "standby_xor2", "standby_mux2",
        "standby_term", "standby_cmos2cml", "standby_cml2cmos",
        "standby_bias", "standby_bias_tails", "standby_vbn")
DRIFT_PCT = 2.0


class RowError(RuntimeError):
    pass


def schematics(decks=tuple(DECKS.values())):
    names = dict.fromkeys(name for deck in decks for name in runner.instances(deck))
    return "\n".join(runner.schematic(name) for name in names)


def rows(path=runner.LIMITS, names=ROWS):
    found = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        if row.get("name") not in names:
            continue
        bench, _, figure = row["figure"].partition(".")
        if bench not in DECKS or figure not in FIGURES[bench]:
            raise RowError(f"row {row['name']} reads {row['figure']}, which no bench here prints")
        if ("min" in row) == ("max" in row):
            raise RowError(f"row {row['name']} needs exactly one of min and max")
        found[row["name"]] = {"bench": bench, "figure": figure, "min": row.get("min"), "max": row.get("max"),
                              "unit": row.get("unit", ""), "at": row.get("at", {})}
    missing = [name for name in names if name not in found]
    if missing:
        raise RowError(f"the limits have no row {', '.join(missing)}")
    return found


def points(bench, table):
    """Every combination of the `at` lists of the bench's rows."""
    grid = {}
    for row in table.values():
        if row["bench"] == bench:
            for key, values in row["at"].items():
                grid.setdefault(key, [])
                grid[key] += [value for value in (values if isinstance(values, list) else [values])
                              if value not in grid[key]]
    keys = sorted(grid)
    return [dict(zip(keys, combination)) for combination in itertools.product(*(grid[key] for key in keys))]


def label(corner, changes):
    return " ".join([corner, *(f"{key}={value:g}" for key, value in changes.items())])


def measure(bench, corner, changes, folder, netlist, simulate=None):
    simulate = simulate or runner.simulate
    conditions = dict(corner)
    params = {}
    for key, value in changes.items():
        if key in ("temp", "vdd"):
            conditions[key] = float(value)
        else:
            params[key] = value
    log = simulate(DECKS[bench], folder, **conditions, netlist=netlist, params=params)
    found = runner.figures(log, FIGURES[bench])
    if found.get("drift_pct", 0.0) > DRIFT_PCT:
        raise RowError(f"{bench} in {folder} has not settled: a current still moves {found['drift_pct']:.3g} % "
                       f"between the last two windows")
    return found


def worst(values, row):
    """The least value of a row with a min, the greatest of one with a max, with the point that gave it."""
    if not values:
        raise RowError("a row has no values to judge")
    pick = min if row["min"] is not None else max
    return pick(values, key=lambda item: item[1])


def miss(value, row):
    if row["min"] is not None and value < row["min"]:
        return f"below the least of {row['min']:g} {row['unit']}"
    if row["max"] is not None and value > row["max"]:
        return f"above the most of {row['max']:g} {row['unit']}"
    return ""


def run(folder, corners, table):
    """Each row's worst value at each corner, as {(row, corner): (point, value)}."""
    netlist = schematics()
    results = {}
    for bench in DECKS:
        for corner_name, corner in corners.items():
            for changes in points(bench, table):
                point = label(corner_name, changes)
                found = measure(bench, corner, changes, Path(folder) / bench / point.replace(" ", "_"), netlist)
                print(f"{point}: " + " ".join(f"{name} = {value:.6g}" for name, value in found.items()))
                for name, row in table.items():
                    if row["bench"] == bench:
                        results.setdefault((name, corner_name), []).append((point, found[row["figure"]]))
    return {key: worst(values, table[key[0]]) for key, values in results.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias and standby rows of tocml_bias_1 on the schematic")
    parser.add_argument("--folder", default=str(runner.ROOT / "build" / "bias_rows"))
    parser.add_argument("--corner", action="append", help="a corner of the limits file; default every corner")
    args = parser.parse_args(argv)
    try:
        table = rows()
        corners = runner.corners()
        if args.corner:
            corners = {name: corners[name] for name in args.corner}
        results = run(args.folder, corners, table)
    except (ngspice.SimulationError, RowError, KeyError) as error:
        print(f"bias_rows: {error}", file=sys.stderr)
        return 1
    misses = 0
    for (name, corner), (point, value) in results.items():
        row = table[name]
        verdict = miss(value, row)
        misses += bool(verdict)
        print(f"{name} {corner}: {value:.4g} {row['unit']} at {point}" + (f", {verdict}" if verdict else ""))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
