import re
from pathlib import Path
from string import Template

import pytest

from benches import margin, runner, width_study
from tocml import ngspice

CASES = Path(__file__).parent / "cases"
FAKE = Template("".join((CASES / name).read_text() for name in ("fake_buf.sp", "fake_carry2.sp", "fake_dlat.sp", "fake_gates.sp")))
BUFFER = {"y_high": 0.01, "y_low": 0.31, "yn_high": 0.01, "yn_low": 0.31, "y_tau": "20p", "yn_tau": "20p"}
CARRY = {f"{net}_{level}": value for net in ("w", "wn", "v", "vn") for level, value in (("low", 0.3), ("high", 0.0), ("tau", "20p"))}
CARRY |= {"q_low": 0.3, "q_high": 0.0, "qn_low": 0.3, "qn_high": 0.0, "q_leak": 0}
GATES = {f"{cell}_{net}_{level}": value for cell in ("and2", "xor2", "mux2", "cmos2cml") for net in ("y", "yn")
         for level, value in (("low", 0.3), ("high", 0.0))}


def fake(**changes):
    return FAKE.substitute(BUFFER | CARRY | GATES | changes)


def deck(name, folder, netlist, corner="tt"):
    log = runner.simulate(runner.BENCHES / name, folder, **runner.corners()[corner], netlist=netlist)
    return log


# the swing deck's carry figures, on a behavioural cell

@pytest.mark.parametrize("net, output", [("w", "w"), ("wn", "w"), ("v", "v"), ("vn", "v")])
def test_swing_takes_the_lesser_net_of_each_output(tmp_path, net, output):
    found = runner.figures(deck("swing.sp", tmp_path, fake(**{f"{net}_low": 0.29})), ["carry2_w_mv", "carry2_v_mv"])
    other = "v" if output == "w" else "w"

    assert found[f"carry2_{output}_mv"] == pytest.approx(290.0, abs=0.05)
    assert found[f"carry2_{other}_mv"] == pytest.approx(300.0, abs=0.05)


@pytest.mark.parametrize("first, second", [("w", "vn"), ("vn", "w")])
def test_high_level_is_the_lowest_high_of_any_net(tmp_path, first, second):
    changes = {f"{first}_high": 0.0505, f"{second}_high": 0.02}
    found = runner.figures(deck("swing.sp", tmp_path, fake(**changes)), ["carry2_high_mv", "carry2_w_mv", "carry2_v_mv"])

    assert found["carry2_high_mv"] == pytest.approx(50.5, abs=0.05)
    assert min(found["carry2_w_mv"], found["carry2_v_mv"]) == pytest.approx(249.5, abs=0.05)


@pytest.mark.parametrize("net", ["w", "vn"])
def test_carry_delay_takes_the_slowest_edge(tmp_path, net):
    fast = runner.figures(deck("delay.sp", tmp_path / "fast", fake()), ["carry2_ps"])["carry2_ps"]
    slow = runner.figures(deck("delay.sp", tmp_path / net, fake(**{f"{net}_tau": "40p"})), ["carry2_ps"])["carry2_ps"]

    assert slow > 1.3 * fast


# picking the worst over runs

def result(swing, high, lost=0):
    return {"swing_mv": swing, "high_mv": high, "lost": lost}


@pytest.mark.parametrize("results", [[result(260, 20), result(251, 49)], [result(251, 49), result(260, 20)]])
def test_worst_is_least_swing_and_greatest_drop_in_either_order(results):
    found = margin.worst(results)

    assert (found["swing_mv"], found["high_mv"]) == (251, 49)
    assert (found["below"], found["over"]) == (0, 0)


def test_worst_counts_runs_just_past_the_bounds():
    found = margin.worst([result(249.99, 20), result(250.0, 50.0), result(300, 50.01)])

    assert (found["below"], found["over"]) == (1, 1)


@pytest.mark.parametrize("results", [[result(280, 20, 0), result(280, 20, 1)], [result(280, 20, 1), result(280, 20, 0)]])
def test_worst_counts_a_lost_state_in_either_order(results):
    assert margin.worst(results)["lost"] == 1


def test_worst_of_nothing_fails():
    with pytest.raises(margin.MarginError):
        margin.worst([])


def printed(w, v, high, latch=280, latch_high=20, lost=0, gate=290, gate_high=15):
    gates = "".join(f"{cell}_mv = {gate}\n{cell}_high_mv = {gate_high}\n" for cell in ("and2", "xor2", "mux2"))
    return (gates + f"carry2_w_mv = {w}\ncarry2_v_mv = {v}\ncarry2_high_mv = {high}\n"
            f"dlat_mv = {latch}\ndlat_high_mv = {latch_high}\ndlat_lost = {lost}\n")


@pytest.mark.parametrize("w, v", [(280, 270), (270, 280)])
def test_levels_take_the_lesser_output(tmp_path, w, v):
    found = margin.levels("", margin.CASES["slow"], tmp_path, simulate=lambda *args, **options: printed(w, v, 12, 275, 21, 1))

    assert found == {"carry2": {"swing_mv": 270, "high_mv": 12, "lost": 0}, "dlat": {"swing_mv": 275, "high_mv": 21, "lost": 1}} | {
        cell: {"swing_mv": 290, "high_mv": 15, "lost": 0} for cell in ("and2", "xor2", "mux2")}


@pytest.mark.parametrize("log", [printed(280, 270, 12).replace("carry2_v_mv", "carry2_vv"), printed("2.7e+0x", 270, 12),
                                 printed("nan", 270, 12), printed(280, 270, 12) + "carry2_w_mv = 1\n", "",
                                 printed(280, 270, 12).replace("dlat_lost", "dlat_lose"), printed(280, 270, 12, latch="x")])
def test_levels_refuse_a_missing_or_garbled_figure(tmp_path, log):
    with pytest.raises(ngspice.SimulationError):
        margin.levels("", margin.CASES["slow"], tmp_path, simulate=lambda *args, **options: log)


@pytest.mark.parametrize("lost", [0.5, 2, -1])
def test_levels_refuse_a_lost_state_that_is_no_count(tmp_path, lost):
    with pytest.raises(margin.MarginError, match="dlat_lost"):
        margin.levels("", margin.CASES["slow"], tmp_path, simulate=lambda *args, **options: printed(280, 270, 12, lost=lost))


def test_measure_runs_every_seed_and_takes_the_worst_drop_of_both_hot_cases(tmp_path):
    seen = []

    def simulate(deck, folder, process, vdd, temp, res, netlist, mismatch, seed, params):
        seen.append((process, vdd, res, seed, Path(folder).name))
        case = "slow" if process == "ss" else "hot" if vdd > 1.1 else "low_supply"
        high = {"slow": 31.0, "hot": 42.0, "low_supply": 45.0}[case] if seed == 7 else 10.0
        # seed 3 loses the latch's state in the slow case and seed 5 in the low-supply case
        lost = int((case, seed) in (("slow", 3), ("low_supply", 5)))
        return printed(300 - (seed or 0), 300, high, lost=lost)

    found = margin.measure("", tmp_path, samples=9, jobs=2, simulate=simulate)
    carry, latch = found["carry2"], found["dlat"]

    # a sweep and a transient for each seed and the nominal devices
    assert len(seen) == 2 * 3 * (9 + 1)
    for run in ("sweep", "latch"):
        assert sorted(seed for process, vdd, res, seed, name in seen if process == "ss" and seed and name == run) == list(range(1, 10))
    assert carry["slow_mismatch_mv"] == 291
    assert carry["slow_mv"] == 300
    # the low-supply case is not one of the high level's
    assert carry["mismatch_high_mv"] == 42.0
    assert carry["slow_mismatch_high_mv"] == 31.0
    assert "hold_failures" not in carry
    assert (latch["slow_mismatch_lost"], latch["low_supply_mismatch_lost"], latch["hot_mismatch_lost"]) == (1, 1, 0)
    assert latch["hold_failures"] == 2


def test_nominal_loss_is_kept_apart_from_the_samples(tmp_path):
    def simulate(deck, folder, process, vdd, temp, res, netlist, mismatch, seed, params):
        return printed(300, 300, 10, lost=int(seed is None and process == "ss"))

    found = margin.measure("", tmp_path, samples=2, jobs=1, simulate=simulate)["dlat"]

    assert (found["slow_lost"], found["hold_failures"]) == (1, 0)


@pytest.mark.parametrize("cells, latch", [(("carry2",), {0}), (("dlat",), {1}), (("carry2", "dlat"), {0, 1})])
def test_the_latch_runs_only_where_it_is_judged(tmp_path, cells, latch):
    seen = []

    def simulate(deck, folder, process, vdd, temp, res, netlist, mismatch, seed, params):
        seen.append(params["with_latch"])
        # a run without the latch prints none of its figures, and the latch's run prints only those
        text = printed(280, 280, 10)
        return "dlat_mv" + text.split("dlat_mv")[1] if params["with_latch"] else text.split("dlat_mv")[0]

    found = margin.measure("", tmp_path, samples=2, jobs=1, simulate=simulate, cells=cells)

    assert set(seen) == latch
    assert set(found) == set(cells)


@pytest.mark.parametrize("cells, sweep, latch", [
    (("carry2", "dlat", "and2", "xor2", "mux2"), {"with_carry2", "with_and2", "with_xor2", "with_mux2"}, True),
    (("and2",), {"with_and2"}, False),
    (("dlat", "mux2"), {"with_mux2"}, True),
    (("dlat",), None, True),
])
def test_each_run_holds_only_its_own_cells(cells, sweep, latch):
    found = margin.runs(cells)
    held = {name: {param for param, value in params.items() if param.startswith("with_") and value}
            for name, params in found.items()}

    assert held.get("sweep") == sweep
    assert ("latch" in found) == latch
    if latch:
        assert held["latch"] == {"with_latch"}
        assert found["latch"]["step"] == margin.LATCH_STEP
    assert all(params["with_others"] == 0 for params in found.values())
    assert "step" not in found.get("sweep", {})


@pytest.mark.parametrize("cells", [(), ("mux9",)])
def test_levels_refuse_an_unknown_cell(tmp_path, cells):
    with pytest.raises(margin.MarginError, match="no margins"):
        margin.levels("", margin.CASES["slow"], tmp_path, simulate=lambda *args, **options: "", cells=cells)


# choosing the width

def passing(cell="carry2", **changes):
    bounds = width_study.BOUNDS | width_study.OWN_BOUNDS.get(cell, {})
    figures = {name: (300.0 if kind == "min" else 20.0 if bound else 0) for name, (kind, bound) in bounds.items()}
    return figures | changes


@pytest.mark.parametrize("name", list(width_study.BOUNDS))
def test_each_bound_can_reject_a_width(name):
    kind, bound = width_study.BOUNDS[name]
    table = {8.0: passing(**{name: bound - 0.01 if kind == "min" else bound + 0.01}), 12.0: passing()}

    assert width_study.misses(table[8.0]) == [name]
    assert width_study.narrowest(table) == 12.0


@pytest.mark.parametrize("name", list(width_study.BOUNDS))
def test_a_width_just_at_each_bound_passes(name):
    table = {8.0: passing(**{name: width_study.BOUNDS[name][1]}), 12.0: passing()}

    assert width_study.narrowest(table) == 8.0


def test_no_width_passing_gives_none():
    assert width_study.narrowest({8.0: passing(slow_mv=200.0), 12.0: passing(slow_mismatch_high_mv=60.0)}) is None


@pytest.mark.parametrize("failures, narrowest", [((1, 0), 12.0), ((0, 1), 8.0)])
def test_one_lost_state_rejects_a_latch_width(failures, narrowest):
    table = {8.0: passing("dlat", hold_failures=failures[0]), 12.0: passing("dlat", hold_failures=failures[1])}

    assert width_study.narrowest(table, "dlat") == narrowest
    # the carry cell's study has no such bound
    assert width_study.narrowest({8.0: passing(), 12.0: passing()}) == 8.0


def test_a_missing_figure_fails():
    figures = passing()
    del figures["slow_mismatch_mv"]
    with pytest.raises(margin.MarginError, match="slow_mismatch_mv"):
        width_study.misses(figures)


def test_a_latch_without_its_count_fails():
    figures = passing("dlat")
    del figures["hold_failures"]
    with pytest.raises(margin.MarginError, match="hold_failures"):
        width_study.misses(figures, "dlat")


# hand checks on the schematic

def load_ohm(folder, corner, drop):
    width, length = re.search(r"(?im)^x\S+ VDD Y \S+ rppd w=(\S+) l=(\S+)", runner.schematic("tocml_buf_1")).groups()
    log = runner.simulate(CASES / "load.sp", folder, **runner.corners()[corner], netlist="",
                          params={"width": width, "length": length, "drop": drop})
    return runner.figures(log, ["load_ohm"])["load_ohm"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_two_level_swing_is_tail_current_times_load(tmp_path, corner):
    netlist = width_study.netlist()
    gates = ("and2", "xor2", "mux2")
    names = ["carry2_w_mv", "carry2_v_mv", "carry2_tail_ua"] + [f"{cell}_{name}" for cell in gates for name in ("mv", "tail_ua")]
    found = runner.figures(deck("swing.sp", tmp_path / "swing", netlist, corner), names)
    load = load_ohm(tmp_path / "load", corner, 0.3)
    # both multiplexers draw from the meter, one tail each
    hand_mv = found["carry2_tail_ua"] / 2 * 1e-6 * load * 1e3

    # the off branch of the upper pair still carries a little, so the swing sits under I R
    for output in ("w", "v"):
        assert 0.85 * hand_mv < found[f"carry2_{output}_mv"] <= 1.01 * hand_mv
    for cell in gates:
        hand_mv = found[f"{cell}_tail_ua"] * 1e-6 * load * 1e3
        assert 0.85 * hand_mv < found[f"{cell}_mv"] <= 1.01 * hand_mv, cell


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_replica_drop_is_tail_current_times_load(tmp_path, corner):
    netlist = width_study.netlist()
    text = (runner.BENCHES / "replica.sp").read_text().replace(
        "print error_mv", "let tail_ua = 1e6 * @n.xbias.xmrt.nsg13_lv_nmos[ids]\nprint tail_ua\nprint error_mv")
    log = runner.simulate(text, tmp_path / "replica", **runner.corners()[corner], netlist=netlist)
    found = runner.figures(log, ["drop_mv", "tail_ua", "error_mv"])
    hand_mv = found["tail_ua"] * 1e-6 * load_ohm(tmp_path / "load", corner, found["drop_mv"] / 1e3) * 1e3

    assert found["drop_mv"] == pytest.approx(hand_mv, rel=0.005)


# the replica deck, on a behavioural bias cell

def replica(folder, error, corner="tt"):
    netlist = Template((CASES / "fake_replica.sp").read_text()).substitute(error=error)
    log = runner.simulate(runner.BENCHES / "replica.sp", folder, **runner.corners()[corner], netlist=netlist)
    return runner.figures(log, ["error_mv", "signed_mv", "drop_mv", "target_mv"])


@pytest.mark.parametrize("error", [0.0025, -0.0025])
def test_replica_error_is_the_distance_on_either_side(tmp_path, error):
    found = replica(tmp_path, error)

    assert found["error_mv"] == pytest.approx(2.5, abs=1e-6)
    assert found["signed_mv"] == pytest.approx(1000 * error, abs=1e-6)
    assert found["target_mv"] == pytest.approx(360.0, abs=1e-6)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_replica_error_just_past_the_limit(tmp_path, corner):
    assert replica(tmp_path, 0.00301, corner)["error_mv"] == pytest.approx(3.01, abs=1e-6)


def test_replica_without_its_node_fails(tmp_path):
    netlist = ".subckt tocml_bias_1 VBN PDN VDD VSS\nvbn VBN VSS 0.6\n.ends\n"
    with pytest.raises(ngspice.SimulationError):
        log = runner.simulate(runner.BENCHES / "replica.sp", tmp_path, **runner.corners()["tt"], netlist=netlist)
        runner.figures(log, ["error_mv"])
