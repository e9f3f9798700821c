"""Highest toggle rate of a chain of each cell with logic and highest input rate of a divide-by-two of
two tocml_dlat_1, each found by a bisection over frequency of a fixed number of steps."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from benches import runner
from tocml import ngspice

DECK = runner.BENCHES / "toggle.sp"
LEAST_MV = 250.0
LOW_GHZ = 0.5
HIGH_GHZ = 8.0
STEPS = 8
STAGE = re.compile(r"(?ims)^\.subckt\s+stage\s.*?^\.ends\s*$")


@dataclass(frozen=True)
class Chain:
    """A stage of the toggle deck's chain: one cell, its signal entering at a and a_n and leaving at y
    and y_n, with any other input tied to vdd or low so that it passes the signal. The search runs from
    low to high GHz in a number of steps, with transients of at most step."""
    cell: str
    stage: str
    low: float
    high: float
    steps: int
    step: str


# the carry cell is chained through B1 with A1 = 1 and A0 = B0 = 0, so that W and V both follow B1 and
# W drives the next. a data input drives an upper pair of both multiplexers, so a chain through one
# is slower than through a select (149 mV at 1 GHz and tt through B1, 170 mV through A1 and 268 mV
# through B0 or A0). the carry and latch chains step at most 8 ps: against 4 ps their swing at the
# knee moved by 0.04 mV at ss, and each run took two thirds of the time
CARRY2 = Chain(
    "tocml_carry2_1",
    """.subckt stage a a_n y y_n vbn vdd low vss
xcell vdd low a a_n low vdd low vdd y y_n v v_n vbn vdd vdd vss tocml_carry2_1
cv v 0 10f
cvn v_n 0 10f
.ends""",
    low=0.4, high=0.85, steps=5, step="8p",
)

# the latch is held transparent, CLK = 1, and chained from D to Q
DLAT = Chain(
    "tocml_dlat_1",
    """.subckt stage a a_n y y_n vbn vdd low vss
xcell a a_n vdd low y y_n vbn vdd vdd vss tocml_dlat_1
.ends""",
    low=0.5, high=1.1, steps=5, step="8p",
)
# each gate is chained through its lower input, which is its slower, with the upper inputs at levels that
# pass it: the AND2 through B with A = 1, the XOR2 through B with A = 0, and the MUX2 through S with
# A1 = 1 and A0 = 0. these chains show that a signal regenerates through the lower pairs alone
AND2 = Chain(
    "tocml_and2_1",
    """.subckt stage a a_n y y_n vbn vdd low vss
xcell vdd low a a_n y y_n vbn vdd vdd vss tocml_and2_1
.ends""",
    low=0.3, high=1.5, steps=5, step="8p",
)
XOR2 = Chain(
    "tocml_xor2_1",
    """.subckt stage a a_n y y_n vbn vdd low vss
xcell low vdd a a_n y y_n vbn vdd vdd vss tocml_xor2_1
.ends""",
    low=0.3, high=1.5, steps=5, step="8p",
)
MUX2 = Chain(
    "tocml_mux2_1",
    """.subckt stage a a_n y y_n vbn vdd low vss
xcell low vdd vdd low a a_n y y_n vbn vdd vdd vss tocml_mux2_1
.ends""",
    low=0.3, high=1.5, steps=5, step="8p",
)
CHAINS = {"carry2": CARRY2, "dlat": DLAT, "and2": AND2, "xor2": XOR2, "mux2": MUX2}

DIVIDER = runner.BENCHES / "divider.sp"
DIVIDER_LOW_GHZ = 1.0
DIVIDER_HIGH_GHZ = 6.0
DIVIDER_STEPS = 8
WARM = 8
JUDGED = 4
WAVES = "divider.txt"
PAIRS = {"q1": ("v(q1)", "v(q1n)"), "q2": ("v(q2)", "v(q2n)")}
# a latch's differential output must pass 50 mV beyond zero before its crossing counts, so that
# ripple about zero is not taken for a toggle
BAND_V = 0.05
# a divide-by-two crosses zero once in every clock period
SPACING = (0.9, 1.1)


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


def chain_deck(chain=None, deck=None):
    """The toggle deck with the stage of a chain in place of the buffer's."""
    deck = deck if deck is not None else DECK.read_text()
    if chain is None:
        return deck
    if len(STAGE.findall(deck)) != 1:
        raise ngspice.SimulationError(f"{DECK.name} must hold exactly one .subckt stage")
    title, _, body = deck.partition("\n")
    title = title.replace("tocml_buf_1", chain.cell)
    return title + "\n" + STAGE.sub(lambda match: chain.stage, body)


def conditions(args):
    chained = [chain.cell for chain in CHAINS.values()]
    cells = list(dict.fromkeys(runner.instances(DECK) + chained + runner.instances(DIVIDER)))
    return runner.conditions("toggle", args.corner, args.folder, cells)


def measure(header, netlist, vdd, folder, low=LOW_GHZ, high=HIGH_GHZ, steps=STEPS, simulate=None, chain=None,
            runs="run"):
    """The chain's highest toggle rate in GHz, and its stage delay at the bottom of the search."""
    simulate = simulate or ngspice.run
    deck = chain_deck(chain)
    found = {}

    def swing_at(ghz):
        params = {"vdd": vdd, "freq": f"{ghz:.6g}g"} | ({"step": chain.step} if chain else {})
        text = runner.compose(deck, netlist, header, params)
        log = simulate(text, folder / f"{runs}{len(found)}")
        values = runner.figures(log, ["chain_mv", "stage_ps"])
        found[ghz] = values
        print(f"{ghz:.4f} GHz: {values['chain_mv']:.1f} mV")
        return values["chain_mv"]

    rate = fastest(swing_at, low, high, steps)
    return rate, found[low]["stage_ps"]


def measure_chain(name, header, netlist, vdd, folder, simulate=None):
    chain = CHAINS[name]
    print(f"{name}:")
    rate, _ = measure(header, netlist, vdd, folder, chain.low, chain.high, chain.steps, simulate, chain, runs=name)
    return rate


# the divider

def read_waves(path, names=None):
    """Time and the named columns of a file that wrdata wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    names = names or [name for pair in PAIRS.values() for name in pair]
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ngspice.SimulationError(f"the divider deck wrote no {path.name}: {error}") from error
    if not lines or lines[0].split() != ["time", *names]:
        raise ngspice.SimulationError(f"{path.name} does not begin with the columns time {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names) + 1 or not all(re.fullmatch(runner.NUMBER, word) for word in words):
            raise ngspice.SimulationError(f"{path.name} line {number} is not {len(names) + 1} numbers: {line!r}")
        rows.append([float(word) for word in words])
    times = [row[0] for row in rows]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ngspice.SimulationError(f"{path.name} has no rising run of time points")
    return times, {name: [row[index] for row in rows] for index, name in enumerate(names, start=1)}


def crossings(times, values, band=BAND_V):
    """Zero crossings of values, each counted once values have gone from beyond one side of the band
    to beyond the other, and timed by interpolation at the last change of sign between the two."""
    found = []
    side, last = 0, None
    for index, value in enumerate(values):
        now = 1 if value > band else -1 if value < -band else 0
        if not now:
            continue
        if side and now != side:
            for at in range(index - 1, last - 1, -1):
                before, after = values[at], values[at + 1]
                if (before > 0) != (after > 0):
                    found.append(times[at] + (times[at + 1] - times[at]) * before / (before - after))
                    break
        side, last = now, index
    return found


def halving(times, difference, period):
    """None where a differential output crosses zero once in every clock period of the window, with no
    longer gap at either end, else what is wrong."""
    low, high = SPACING
    marks = crossings(times, difference)
    if not marks:
        return f"does not cross zero in {(times[-1] - times[0]) / period:.2f} clock periods"
    for earlier, later in zip(marks, marks[1:]):
        if not low <= (later - earlier) / period <= high:
            return f"crosses zero {(later - earlier) / period:.2f} clock periods after its last crossing"
    ends = [marks[0] - times[0], times[-1] - marks[-1]]
    if max(ends) > high * period:
        return f"does not cross zero for {max(ends) / period:.2f} clock periods at an end of the window"
    return None


def judge(times, waves, period):
    """The least single-ended swing of the four outputs in mV, with the net, and the first reason why
    a latch does not divide the clock by two, or None."""
    swings = {name: 1000.0 * (max(values) - min(values)) for name, values in waves.items()}
    net = min(swings, key=swings.get)
    for latch, (positive, negative) in PAIRS.items():
        fault = halving(times, [p - n for p, n in zip(waves[positive], waves[negative])], period)
        if fault:
            return swings[net], net, f"{latch} {fault}"
    return swings[net], net, None


def divider_run(header, netlist, vdd, folder, ghz, warm=WARM, judged=JUDGED, simulate=None):
    """One run of the divider deck at ghz: its least output swing in mV, the net, and the fault or None."""
    simulate = simulate or ngspice.run
    period = 1e-9 / ghz
    params = {"vdd": vdd, "freq": f"{ghz:.6g}g", "warm": warm, "judged": judged}
    simulate(runner.compose(DIVIDER.read_text(), netlist, header, params), folder)
    times, waves = read_waves(Path(folder) / WAVES)
    span = (times[-1] - times[0]) / period
    if abs(span - judged) > 0.05:
        raise ngspice.SimulationError(f"{Path(folder) / WAVES} spans {span:.3f} clock periods, not {judged}")
    return judge(times, waves, period)


def measure_divider(header, netlist, vdd, folder, low=DIVIDER_LOW_GHZ, high=DIVIDER_HIGH_GHZ, steps=DIVIDER_STEPS,
                    warm=WARM, judged=JUDGED, simulate=None):
    """The divider's highest input rate in GHz and its least output swing in mV there."""
    found = {}

    def swing_at(ghz):
        least, net, fault = divider_run(header, netlist, vdd, folder / f"divider{len(found)}", ghz, warm, judged, simulate)
        found[ghz] = least
        if fault:
            # an output that does not divide has no swing at half the clock rate
            print(f"{ghz:.4f} GHz: {fault}")
            return 0.0
        print(f"{ghz:.4f} GHz: {least:.1f} mV on {net}")
        return least

    rate = fastest(swing_at, low, high, steps)
    return rate, found[rate]


def main(argv=None):
    parser = argparse.ArgumentParser(description="toggle rates of chains of the cells and of a tocml_dlat_1 divider")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    try:
        header, netlist, vdd, folder = conditions(args)
        rate, stage = measure(header, netlist, vdd, folder)
        chained = {name: measure_chain(name, header, netlist, vdd, folder) for name in CHAINS}
        divider, divider_mv = measure_divider(header, netlist, vdd, folder)
    except (SearchError, ngspice.SimulationError) as error:
        print(f"toggle: {error}", file=sys.stderr)
        return 1
    print(f"stage_ps = {stage:.6g}")
    print(f"buf_ghz = {rate:.6g}")
    for name, chain_rate in chained.items():
        print(f"{name}_ghz = {chain_rate:.6g}")
    print(f"divider_ghz = {divider:.6g}")
    print(f"divider_mv = {divider_mv:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
