"""Loop step response of tocml_bias_1 at 0 and 128 unit tails, and its amplifier offset under mismatch."""

import argparse
import math
import os
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import bias_rows, runner
from tocml import ngspice

STEP = runner.BENCHES / "bias_step.sp"
OFFSET = runner.BENCHES / "bias_offset.sp"
TAILS = (0, 128)
# edges of the reference pulse in bias_step.sp, and the end of the run
EDGES = ((1e-6, 2e-6), (2e-6, 3e-6))
BAND = 0.02
OVERSHOOT_PCT = 10.0
SAMPLES = 30
OFFSET_MV = 10.0


class WaveError(ngspice.SimulationError):
    pass


def wave(path):
    """Time and value columns of a wrdata file of one vector; any other line fails."""
    path = Path(path)
    if not path.exists():
        raise WaveError(f"the simulator wrote no waveform at {path}")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2:
            raise WaveError(f"{path}:{number}: expected a time and a value, got {line!r}")
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise WaveError(f"{path}:{number}: {line!r} is not finite")
        if times and time < times[-1]:
            raise WaveError(f"{path}:{number}: time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 3:
        raise WaveError(f"{path} holds {len(times)} samples")
    return times, values


def edge(times, values, start, end, band=BAND):
    """Overshoot in % of the step, and the time in ns from start until the value stays within band of the step."""
    if not times[0] < start < end <= times[-1]:
        raise WaveError(f"the edge from {start:g} to {end:g} s lies outside the run, {times[0]:g} to {times[-1]:g} s")
    before = [value for time, value in zip(times, values) if time < start][-1]
    inside = [(time, value) for time, value in zip(times, values) if start <= time <= end]
    final = inside[-1][1]
    step = final - before
    if step == 0:
        raise WaveError(f"the value does not move at the edge at {start:g} s")
    overshoot = max((value - final) / step for _, value in inside)
    outside = [index for index, (_, value) in enumerate(inside) if abs(value - final) > band * abs(step)]
    settle = inside[outside[-1] + 1][0] - start if outside else 0.0
    return {"overshoot_pct": 100 * max(overshoot, 0.0), "settle_ns": 1e9 * settle, "step_mv": 1000 * step}


def response(times, values, edges=EDGES):
    """The greatest overshoot and the longest settling time over the edges."""
    found = [edge(times, values, start, end) for start, end in edges]
    return {
        "overshoot_pct": max(item["overshoot_pct"] for item in found),
        "settle_ns": max(item["settle_ns"] for item in found),
        "step_mv": min((item["step_mv"] for item in found), key=abs),
    }


def spread(offsets, budget=OFFSET_MV):
    if len(offsets) < 2:
        raise ValueError(f"a spread needs two samples or more, got {len(offsets)}")
    sigma = statistics.stdev(offsets)
    return {
        "mean_mv": statistics.fmean(offsets),
        "sigma_mv": sigma,
        "three_sigma_mv": 3 * sigma,
        "over": 3 * sigma > budget,
    }


def step(corner, tails, folder, netlist, simulate=None):
    simulate = simulate or runner.simulate
    folder = Path(folder)
    # a waveform left by an earlier run must not stand in for this one
    (folder / "step.txt").unlink(missing_ok=True)
    simulate(STEP, folder, **corner, netlist=netlist, params={"tails": tails})
    return response(*wave(folder / "step.txt"))


def offsets(corner, samples, folder, netlist, simulate=None, jobs=1):
    """The offset of every seed from 1 to samples, each in its own run folder."""
    simulate = simulate or runner.simulate

    def sample(seed):
        log = simulate(OFFSET, Path(folder) / str(seed), **corner, netlist=netlist, mismatch=True, seed=seed)
        return runner.figures(log, ["offset_mv"])["offset_mv"]

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(sample, range(1, samples + 1)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="step response and amplifier offset of tocml_bias_1")
    parser.add_argument("--folder", default=str(runner.ROOT / "build" / "bias_loop"))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    misses = []
    try:
        netlist = bias_rows.schematics((STEP, OFFSET))
        cases = [(name, corner, tails) for name, corner in runner.corners().items() for tails in TAILS]

        def stepped(case):
            name, corner, tails = case
            return step(corner, tails, folder / "step" / f"{name}_{tails}", netlist)

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            steps = list(pool.map(stepped, cases))
        for (name, _, tails), found in zip(cases, steps):
            for key, value in found.items():
                print(f"{name}_{tails}_{key} = {value:.6g}")
            if found["overshoot_pct"] > OVERSHOOT_PCT:
                misses.append(f"{name} with {tails} tails overshoots {found['overshoot_pct']:.3g} %")
        for name, corner in runner.corners().items():
            found = spread(offsets(corner, args.samples, folder / "offset" / name, netlist, jobs=args.jobs))
            if found.pop("over"):
                misses.append(f"{name} offset is {found['three_sigma_mv']:.3g} mV at three sigma")
            for key, value in found.items():
                print(f"{name}_offset_{key} = {value:.6g}")
    except (ngspice.SimulationError, ValueError) as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1
    for line in misses:
        print(f"bias_loop: {line}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
