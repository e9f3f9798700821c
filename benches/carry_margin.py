"""Swing and high level of tocml_carry2_1 in the second review's cases, over mismatch samples."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import runner
from tocml import ngspice

DECK = runner.BENCHES / "swing.sp"
FIGURES = ("carry2_w_mv", "carry2_v_mv", "carry2_high_mv")
LEAST_MV = 250.0
MOST_HIGH_MV = 50.0
SAMPLES = 30

# typical devices at the low supply with best-case resistors, the slow corner, and typical devices hot
CASES = {
    "low_supply": {"process": "tt", "vdd": 1.08, "temp": 125.0, "res": "res_bcs"},
    "slow": {"process": "ss", "vdd": 1.08, "temp": 125.0, "res": "res_wcs"},
    "hot": {"process": "tt", "vdd": 1.20, "temp": 125.0, "res": "res_typ"},
}


class MarginError(RuntimeError):
    pass


def levels(netlist, case, folder, seed=None, simulate=None):
    """Least swing of V and W and the high level's drop under vdd, in mV, from one run of the swing deck."""
    simulate = simulate or runner.simulate
    log = simulate(DECK, folder, **case, netlist=netlist, mismatch=seed is not None, seed=seed)
    found = runner.figures(log, FIGURES)
    return {"swing_mv": min(found["carry2_w_mv"], found["carry2_v_mv"]), "high_mv": found["carry2_high_mv"]}


def worst(results):
    """The least swing and the greatest drop of the high level over a set of runs."""
    if not results:
        raise MarginError("no run to judge")
    return {
        "swing_mv": min(result["swing_mv"] for result in results),
        "high_mv": max(result["high_mv"] for result in results),
        "below": sum(result["swing_mv"] < LEAST_MV for result in results),
        "over": sum(result["high_mv"] > MOST_HIGH_MV for result in results),
    }


def sampled(netlist, case, folder, samples, jobs, simulate=None):
    """Every seed from 1 to samples, each in its own run folder."""
    seeds = range(1, samples + 1)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = pool.map(lambda seed: levels(netlist, case, Path(folder) / str(seed), seed, simulate), seeds)
        return list(found)


def measure(netlist, folder, samples=SAMPLES, jobs=1, simulate=None):
    """Figures of every case: the nominal devices, and the worst over the mismatch samples."""
    folder = Path(folder)
    figures = {}
    for name, case in CASES.items():
        nominal = levels(netlist, case, folder / name / "nominal", simulate=simulate)
        spread = worst(sampled(netlist, case, folder / name, samples, jobs, simulate))
        figures[f"{name}_mv"] = nominal["swing_mv"]
        figures[f"{name}_high_mv"] = nominal["high_mv"]
        figures[f"{name}_mismatch_mv"] = spread["swing_mv"]
        figures[f"{name}_mismatch_high_mv"] = spread["high_mv"]
        figures[f"{name}_mismatch_below"] = spread["below"]
    figures["mismatch_high_mv"] = max(figures[f"{name}_mismatch_high_mv"] for name in ("slow", "hot"))
    return figures


def netlist_of(args):
    # the cases set their own corners, so only the netlist and the folder are taken
    _, netlist, _, folder = runner.conditions("carry_margin", "tt", args.folder, runner.instances(DECK))
    return netlist, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="swing and high level of tocml_carry2_1 in the second review's cases")
    parser.add_argument("--folder")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        netlist, folder = netlist_of(args)
        figures = measure(netlist, folder, args.samples, args.jobs)
    except (ngspice.SimulationError, MarginError, OSError) as error:
        print(f"carry_margin: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
