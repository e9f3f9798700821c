"""Toggle rate of a tocml_buf_1 chain: bisection over frequency, a fixed number of steps."""

import argparse
import math
import sys

from benches import runner
from tocml import ngspice

DECK = runner.BENCHES / "toggle.sp"
LEAST_MV = 250.0
LOW_GHZ = 0.5
HIGH_GHZ = 8.0
STEPS = 8


class SearchError(RuntimeError):
    pass


def fastest(swing_at, low, high, steps, least=LEAST_MV):
    """The highest rate known to give at least `least`, bisecting on a log scale between low and high."""
    if not 0 < low < high:
        raise SearchError(f"the search needs 0 < low < high, got {low} and {high}")
    if swing_at(low) < least:
        raise SearchError(f"the swing is below {least:g} mV already at {low:g} GHz")
    if swing_at(high) >= least:
        raise SearchError(f"the swing is still {least:g} mV or more at {high:g} GHz, the top of the search")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if swing_at(middle) >= least:
            low = middle
        else:
            high = middle
    return low


def conditions(args):
    return runner.conditions("toggle", args.corner, args.folder, runner.instances(DECK))


def measure(header, netlist, vdd, folder, low=LOW_GHZ, high=HIGH_GHZ, steps=STEPS, simulate=None):
    simulate = simulate or ngspice.run
    deck = DECK.read_text()
    found = {}

    def swing_at(ghz):
        text = runner.compose(deck, netlist, header, {"vdd": vdd, "freq": f"{ghz:.6g}g"})
        log = simulate(text, folder / f"run{len(found)}")
        values = runner.figures(log, ["buf_mv", "stage_ps"])
        found[ghz] = values
        print(f"{ghz:.4f} GHz: {values['buf_mv']:.1f} mV")
        return values["buf_mv"]

    rate = fastest(swing_at, low, high, steps)
    return rate, found[low]["stage_ps"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="toggle rate of a tocml_buf_1 chain")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    try:
        rate, stage = measure(*conditions(args))
    except (SearchError, ngspice.SimulationError) as error:
        print(f"toggle: {error}", file=sys.stderr)
        return 1
    print(f"stage_ps = {stage:.6g}")
    print(f"buf_ghz = {rate:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
