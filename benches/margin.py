"""Swing, high level and held state of the two-level cells in the second review's cases, over mismatch samples."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import runner
from tocml import ngspice

DECK = runner.BENCHES / "swing.sp"
LEAST_MV = 250.0
MOST_HIGH_MV = 50.0
SAMPLES = 30
# against 50 ps, steps of 100 ps moved the latch's figures by 0.25 mV at most, on an 8 um holding pair whose levels
# still drift at the end of a state
LATCH_STEP = "100p"

# the swing deck's figures of each cell: its output swings, its high level's drop, whether it lost its state,
# and the deck's parameter that keeps the cell in a run
CELLS = {
    "carry2": {"swing": ("carry2_w_mv", "carry2_v_mv"), "high": "carry2_high_mv", "param": "with_carry2"},
    "dlat": {"swing": ("dlat_mv",), "high": "dlat_high_mv", "lost": "dlat_lost", "param": "with_latch"},
    "and2": {"swing": ("and2_mv",), "high": "and2_high_mv", "param": "with_and2"},
    "xor2": {"swing": ("xor2_mv",), "high": "xor2_high_mv", "param": "with_xor2"},
    "mux2": {"swing": ("mux2_mv",), "high": "mux2_high_mv", "param": "with_mux2"},
}
# the swing deck's other cells, which no margin is taken of
OTHERS = "with_others"

# typical devices at the low supply with best-case resistors, the slow corner, and typical devices hot
CASES = {
    "low_supply": {"process": "tt", "vdd": 1.08, "temp": 125.0, "res": "res_bcs"},
    "slow": {"process": "ss", "vdd": 1.08, "temp": 125.0, "res": "res_wcs"},
    "hot": {"process": "tt", "vdd": 1.20, "temp": 125.0, "res": "res_typ"},
}


class MarginError(RuntimeError):
    pass


def runs(cells, together=False):
    """{run folder: the deck's parameters} of one sample. The latch's transient runs with the bias cell alone, and
    the sweep holds only the other cells asked for, unless together puts every cell asked for in one run."""
    params = {OTHERS: 0} | {CELLS[cell]["param"]: 0 for cell in CELLS}
    if together:
        return {"all": params | {CELLS[cell]["param"]: 1 for cell in cells} | ({"step": LATCH_STEP} if "dlat" in cells else {})}
    swept = [cell for cell in cells if cell != "dlat"]
    found = {}
    if swept:
        found["sweep"] = params | {CELLS[cell]["param"]: 1 for cell in swept}
    if "dlat" in cells:
        found["latch"] = params | {CELLS["dlat"]["param"]: 1, "step": LATCH_STEP}
    return found


def levels(netlist, case, folder, seed=None, simulate=None, cells=tuple(CELLS), together=False):
    """{cell: least swing and high level's drop under vdd in mV, and 1 where it lost its state} from the swing deck,
    for the cells asked for, in one mismatch sample or the nominal devices."""
    simulate = simulate or runner.simulate
    unknown = [cell for cell in cells if cell not in CELLS]
    if unknown or not cells:
        raise MarginError(f"no margins are known for {', '.join(unknown) or 'no cell'}")
    chosen = {cell: CELLS[cell] for cell in cells}
    found = {}
    for run, params in runs(cells, together).items():
        log = simulate(DECK, Path(folder) / run, **case, netlist=netlist, mismatch=seed is not None, seed=seed,
                       params=params)
        held = [cell for cell in chosen if params[CELLS[cell]["param"]]]
        found |= runner.figures(log, [name for cell in held for name in figures_of(cell)])
    results = {}
    for cell, figures in chosen.items():
        lost = found[figures["lost"]] if "lost" in figures else 0.0
        if lost not in (0.0, 1.0):
            raise MarginError(f"{figures['lost']} is {lost:g}, neither 0 nor 1")
        results[cell] = {
            "swing_mv": min(found[name] for name in figures["swing"]),
            "high_mv": found[figures["high"]],
            "lost": int(lost),
        }
    return results


def figures_of(cell):
    figures = CELLS[cell]
    return [*figures["swing"], figures["high"], *([figures["lost"]] if "lost" in figures else [])]


def worst(results):
    """The least swing, the greatest drop of the high level and the count of lost states over a set of runs."""
    if not results:
        raise MarginError("no run to judge")
    return {
        "swing_mv": min(result["swing_mv"] for result in results),
        "high_mv": max(result["high_mv"] for result in results),
        "below": sum(result["swing_mv"] < LEAST_MV for result in results),
        "over": sum(result["high_mv"] > MOST_HIGH_MV for result in results),
        "lost": sum(result["lost"] for result in results),
    }


def sampled(netlist, case, folder, samples, jobs, simulate=None, cells=tuple(CELLS), together=False):
    """Every seed from 1 to samples, each in its own run folder."""
    seeds = range(1, samples + 1)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = pool.map(lambda seed: levels(netlist, case, Path(folder) / str(seed), seed, simulate, cells, together), seeds)
        return list(found)


def measure(netlist, folder, samples=SAMPLES, jobs=1, simulate=None, cells=tuple(CELLS), together=False):
    """{cell: figures} of every case: the nominal devices, and the worst over the mismatch samples."""
    folder = Path(folder)
    figures = {cell: {} for cell in cells}
    for name, case in CASES.items():
        nominal = levels(netlist, case, folder / name / "nominal", simulate=simulate, cells=cells, together=together)
        runs = sampled(netlist, case, folder / name, samples, jobs, simulate, cells, together)
        for cell, found in figures.items():
            spread = worst([run[cell] for run in runs])
            found[f"{name}_mv"] = nominal[cell]["swing_mv"]
            found[f"{name}_high_mv"] = nominal[cell]["high_mv"]
            found[f"{name}_mismatch_mv"] = spread["swing_mv"]
            found[f"{name}_mismatch_high_mv"] = spread["high_mv"]
            found[f"{name}_mismatch_below"] = spread["below"]
            if "lost" in CELLS[cell]:
                found[f"{name}_lost"] = nominal[cell]["lost"]
                found[f"{name}_mismatch_lost"] = spread["lost"]
    for cell, found in figures.items():
        found["mismatch_high_mv"] = max(found[f"{name}_mismatch_high_mv"] for name in ("slow", "hot"))
        if "lost" in CELLS[cell]:
            found["hold_failures"] = sum(found[f"{name}_mismatch_lost"] for name in CASES)
    return figures


def netlist_of(bench, args):
    # the cases set their own corners, so only the netlist and the folder are taken
    _, netlist, _, folder = runner.conditions(bench, "tt", args.folder, runner.instances(DECK))
    return netlist, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="swing, high level and held state of two-level cells in the second review's cases")
    parser.add_argument("--cell", required=True, nargs="+", choices=sorted(CELLS),
                        help="with more than one cell, each figure is printed with its cell's name in front")
    parser.add_argument("--bench", required=True, help="the bench's name in the configuration, which names its run folder")
    parser.add_argument("--folder")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        netlist, folder = netlist_of(args.bench, args)
        cells = tuple(dict.fromkeys(args.cell))
        figures = measure(netlist, folder, args.samples, args.jobs, cells=cells)
    except (ngspice.SimulationError, MarginError, OSError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    for cell in cells:
        prefix = f"{cell}_" if len(cells) > 1 else ""
        for name, value in figures[cell].items():
            print(f"{prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
