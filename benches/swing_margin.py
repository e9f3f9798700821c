"""Swing of tocml_buf_1 at typical devices, 1.08 V, 125 C and low rppd, and under mismatch at ss."""

import argparse
import statistics
import sys
from pathlib import Path

from benches import runner
from tocml import ngspice

FIXTURE = runner.BENCHES / "swing.sp"
REPLICA = runner.BENCHES / "swing_replica.sp"
LEAST_MV = 250.0
SAMPLES = 30
LOW_SUPPLY = {"process": "tt", "vdd": 1.08, "temp": 125.0, "res": "res_bcs"}


def summary(swings, least=LEAST_MV):
    if len(swings) < 2:
        raise ValueError(f"a spread needs two samples or more, got {len(swings)}")
    return {
        "least_mv": min(swings),
        "mean_mv": statistics.fmean(swings),
        "sigma_mv": statistics.stdev(swings),
        "below": sum(swing < least for swing in swings),
    }


def swing(deck, folder, conditions, **options):
    log = runner.simulate(deck, folder, **conditions, **options)
    return runner.figures(log, ["buf_mv", "tail_ua"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="swing of tocml_buf_1 at the review's margin cases")
    parser.add_argument("--folder", default=str(runner.ROOT / "build" / "swing_margin"))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    slow = runner.corners()["ss"]
    try:
        for name, deck in (("replica", REPLICA), ("bias", FIXTURE)):
            found = swing(deck, folder / f"low_supply_{name}", LOW_SUPPLY)
            print(f"low_supply_{name}_mv = {found['buf_mv']:.6g}")
            print(f"low_supply_{name}_tail_ua = {found['tail_ua']:.6g}")

        for name, deck in (("bias", FIXTURE), ("replica", REPLICA)):
            swings = []
            for seed in range(1, args.samples + 1):
                found = swing(deck, folder / f"mismatch_{name}" / str(seed), slow, mismatch=True, seed=seed)
                swings.append(found["buf_mv"])
            for key, value in summary(swings).items():
                print(f"mismatch_{name}_{key} = {value:.6g}")
    except (ngspice.SimulationError, ValueError) as error:
        print(f"swing_margin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
