import re
import time
from pathlib import Path
from string import Template

import pytest

from benches import bias_loop, bias_rows, runner
from tocml import ngspice

CASES = Path(__file__).parent / "cases"
WAKE = Template((CASES / "fake_wake.sp").read_text())
STANDBY = Template((CASES / "fake_standby.sp").read_text())
FAKE_BUF = Template("".join((CASES / name).read_text() for name in ("fake_buf.sp", "fake_carry2.sp", "fake_dlat.sp", "fake_gates.sp")))
CARRY = {f"{net}_{level}": value for net in ("w", "wn", "v", "vn") for level, value in (("low", 0.3), ("high", 0.0), ("tau", "20p"))}
CARRY |= {"q_low": 0.3, "q_high": 0.0, "qn_low": 0.3, "qn_high": 0.0, "q_leak": 0}
CARRY |= {f"{cell}_{net}_{level}": value for cell in ("and2", "xor2", "mux2", "cmos2cml") for net in ("y", "yn")
          for level, value in (("low", 0.3), ("high", 0.0))}
WAKE_LEVELS = {"first": 0.6, "second": 0.6, "level": 0.6, "y_ramp": "100n", "yn_ramp": "100n",
               "y_high": 0.01, "y_low": 0.31, "yn_high": 0.01, "yn_low": 0.31}
STANDBY_LEVELS = {"pulldown": 1e-3, "held": 0, "bias_standby": 90, "slow": 0, "tau": "1n",
                  "buf_standby": 50, "tie_standby": 70, "carry_standby": 60, "dlat_standby": 80,
                  "and2_standby": 55, "xor2_standby": 65, "mux2_standby": 75,
                  "term_standby": 45, "cmos2cml_standby": 85, "cml2cmos_standby": 95}
# Y_N leaves its band when its ramp is this far along: 1 - 0.1 * 0.30 / 0.31
YN_OUT = 1 - 0.03 / 0.31


def corner(name="tt", **changes):
    return runner.corners()[name] | changes


def bias_bench(folder, tails=0, **changes):
    log = runner.simulate(bias_rows.DECKS["bias"], folder, **corner(), netlist=WAKE.substitute(WAKE_LEVELS | changes),
                          params={"tails": tails})
    return runner.figures(log, bias_rows.FIGURES["bias"] + ["y_wake_ns", "yn_wake_ns", "tails_ua"])


def standby_bench(folder, **changes):
    log = runner.simulate(bias_rows.DECKS["standby"], folder, **corner(),
                          netlist=STANDBY.substitute(STANDBY_LEVELS | changes))
    return runner.figures(log, bias_rows.FIGURES["standby"])


def load_ohm(folder, name, drop):
    width, length = re.search(r"(?im)^x\S+ VDD Y \S+ rppd w=(\S+) l=(\S+)", runner.schematic("tocml_buf_1")).groups()
    log = runner.simulate(CASES / "load.sp", folder, **corner(name), netlist="",
                          params={"width": width, "length": length, "drop": drop})
    return runner.figures(log, ["load_ohm"])["load_ohm"]


# hand checks on the real cells

@pytest.mark.parametrize("name", ["tt", "ss"])
def test_tail_current_is_0p30_vdd_over_the_load(tmp_path, name):
    netlist = bias_rows.schematics()
    found = bias_rows.measure("bias", corner(name), {"tails": 128}, tmp_path / "bias", netlist)
    vdd = corner(name)["vdd"]
    hand_ua = 0.30 * vdd / load_ohm(tmp_path / "load", name, 0.30 * vdd) * 1e6

    assert 0.9 * hand_ua < found["tail_ua"] < 1.1 * hand_ua


def test_standby_of_the_tails_is_their_leakage_at_zero_vbn(tmp_path):
    netlist = bias_rows.schematics()
    found = bias_rows.measure("standby", corner(), {"temp": 125}, tmp_path / "standby", netlist)
    log = runner.simulate(CASES / "tails_leak.sp", tmp_path / "leak", **corner(temp=125.0), netlist="")
    hand_ua = runner.figures(log, ["tails_ua"])["tails_ua"]

    assert 0.9 * hand_ua < found["bias_tails_ua"] < 1.1 * hand_ua


# the bias deck on behavioural cells

@pytest.mark.parametrize("first, second", [(0.66, 0.63), (0.63, 0.66)])
def test_overshoot_is_the_highest_peak_in_either_order(tmp_path, first, second):
    found = bias_bench(tmp_path, first=first, second=second)

    assert found["overshoot_pct"] == pytest.approx(10.0, abs=0.01)


def test_overshoot_just_past_the_limit(tmp_path):
    assert bias_bench(tmp_path / "over", first=0.6603)["overshoot_pct"] > 10.0
    assert bias_bench(tmp_path / "under", first=0.6597)["overshoot_pct"] < 10.0


@pytest.mark.parametrize("y_ramp, yn_ramp, later", [("1000n", "500n", "y"), ("500n", "1000n", "yn")])
def test_wake_takes_the_later_net(tmp_path, y_ramp, yn_ramp, later):
    # Y's high level drops 0.1 V, so Y leaves its band of 30 mV until its ramp is 70 % along
    found = bias_bench(tmp_path, y_ramp=y_ramp, yn_ramp=yn_ramp, y_high=0.1, y_low=0.4)
    expected = {"y": 0.7 * 1000, "yn": YN_OUT * 1000}[later]

    assert found["wake_ns"] == found[f"{later}_wake_ns"]
    assert expected <= found["wake_ns"] <= expected + 1.0


def test_wake_just_past_the_limit(tmp_path):
    late = bias_bench(tmp_path / "late", yn_ramp=f"{1000.5 / YN_OUT:.4f}n")
    early = bias_bench(tmp_path / "early", yn_ramp=f"{999.0 / YN_OUT:.4f}n")

    assert 1000.0 < late["wake_ns"] < 1001.5
    assert 999.0 <= early["wake_ns"] < 1000.0


@pytest.mark.parametrize("y_low, yn_low", [(0.29, 0.31), (0.31, 0.29)])
def test_bias_swing_takes_the_lesser_net(tmp_path, y_low, yn_low):
    assert bias_bench(tmp_path, y_low=y_low, yn_low=yn_low)["swing_mv"] == pytest.approx(280.0, abs=0.01)


def test_bias_swing_just_past_the_limit(tmp_path):
    assert bias_bench(tmp_path, y_low=0.2595)["swing_mv"] == pytest.approx(249.5, abs=0.01)


def test_no_tail_is_placed_at_zero_tails(tmp_path):
    none = bias_bench(tmp_path / "none", tails=0)
    one = bias_bench(tmp_path / "one", tails=1)
    most = bias_bench(tmp_path / "most", tails=128)

    assert none["tails_ua"] == 0.0
    assert most["tails_ua"] == pytest.approx(128 * one["tails_ua"], rel=0.01)


def test_tie_swing_is_its_high_less_its_low(tmp_path):
    levels = {"y_high": 0.01, "y_low": 0.31, "yn_high": 0.01, "yn_low": 0.31, "y_tau": "20p", "yn_tau": "20p"} | CARRY
    log = runner.simulate(runner.BENCHES / "swing.sp", tmp_path, **corner(), netlist=FAKE_BUF.substitute(levels))

    assert runner.figures(log, ["tie_mv"])["tie_mv"] == pytest.approx(300.0, abs=0.01)


# the standby deck on behavioural cells

# the stand-ins' parameter and the deck's figure of each cell
STANDBY_CELLS = {"buf": "buf_na", "tie": "tie_na", "carry": "carry2_na", "dlat": "dlat_na", "and2": "and2_na",
                 "xor2": "xor2_na", "mux2": "mux2_na", "term": "term_na", "cmos2cml": "cmos2cml_na", "cml2cmos": "cml2cmos_na"}


@pytest.mark.parametrize("currents", [(50, 70, 60, 80, 55, 65, 75, 45, 85, 95), (70, 60, 80, 50, 75, 55, 65, 95, 45, 85),
                                      (80, 50, 70, 60, 65, 75, 55, 85, 95, 45)])
def test_standby_reads_each_cell_on_its_own_supply(tmp_path, currents):
    chosen = dict(zip(STANDBY_CELLS, currents))
    found = standby_bench(tmp_path, **{f"{cell}_standby": current for cell, current in chosen.items()})

    for cell, figure in STANDBY_CELLS.items():
        assert found[figure] == pytest.approx(chosen[cell], rel=0.002), figure
    assert found["bias_na"] == pytest.approx(90, rel=0.002)
    assert found["vbn_mv"] < 0.01


def test_standby_just_past_the_limits(tmp_path):
    found = standby_bench(tmp_path / "currents", buf_standby=201, tie_standby=199, bias_standby=200.5, carry_standby=200.4,
                          dlat_standby=200.3, and2_standby=200.2, xor2_standby=200.35, mux2_standby=200.45,
                          term_standby=200.25, cmos2cml_standby=200.15, cml2cmos_standby=200.05)
    held = standby_bench(tmp_path / "held", held=0.0505)

    assert 200 < found["buf_na"] < 201.5
    assert 198.5 < found["tie_na"] < 200
    for figure in ("carry2_na", "dlat_na", "and2_na", "xor2_na", "mux2_na", "term_na", "cmos2cml_na", "cml2cmos_na", "bias_na"):
        assert 200 < found[figure] < 201, figure
    assert 50 < held["vbn_mv"] < 51


@pytest.mark.parametrize("cell", ["tocml_and2_1", "tocml_xor2_1", "tocml_mux2_1", "tocml_drv_1", "tocml_term_1",
                                  "tocml_cmos2cml_1", "tocml_cml2cmos_1"])
def test_standby_without_a_gate_fails(tmp_path, cell):
    netlist = STANDBY.substitute(STANDBY_LEVELS).replace(f".subckt {cell}", ".subckt tocml_other_1")
    with pytest.raises(ngspice.SimulationError):
        log = runner.simulate(bias_rows.DECKS["standby"], tmp_path, **corner(), netlist=netlist)
        runner.figures(log, bias_rows.FIGURES["standby"])


def test_standby_catches_a_missing_pulldown(tmp_path):
    found = standby_bench(tmp_path, pulldown=0)

    # a floating VBN keeps its active level through the transient, and every tail stays on
    assert found["vbn_mv"] > 500
    assert found["bias_tails_ua"] > 1000


def test_unsettled_standby_fails(tmp_path, monkeypatch):
    levels = STANDBY_LEVELS | {"slow": 100, "tau": "5u"}

    def fake(deck, folder, **options):
        return runner.simulate(deck, folder, **(options | {"netlist": STANDBY.substitute(levels)}))

    with pytest.raises(bias_rows.RowError, match="settled"):
        bias_rows.measure("standby", corner(), {}, tmp_path, "", simulate=fake)


# the rows script

def test_points_cover_every_value_of_at():
    table = bias_rows.rows()

    assert bias_rows.points("bias", table) == [{"tails": 0}, {"tails": 128}]
    assert bias_rows.points("standby", table) == [{"temp": 25}, {"temp": 125}]


@pytest.mark.parametrize("values", [[("tt temp=25", 0.95), ("tt temp=125", 53.2)],
                                    [("tt temp=125", 53.2), ("tt temp=25", 0.95)]])
def test_worst_standby_is_the_greatest_over_temperatures(values):
    assert bias_rows.worst(values, bias_rows.rows()["standby_buf"]) == ("tt temp=125", 53.2)


@pytest.mark.parametrize("values", [[("tt tails=0", 345.4), ("tt tails=128", 294.1)],
                                    [("tt tails=128", 294.1), ("tt tails=0", 345.4)]])
def test_worst_swing_is_the_least_over_loads(values):
    assert bias_rows.worst(values, bias_rows.rows()["bias_swing"]) == ("tt tails=128", 294.1)


def test_worst_refuses_no_values():
    with pytest.raises(bias_rows.RowError):
        bias_rows.worst([], bias_rows.rows()["bias_wake"])


@pytest.mark.parametrize("name", bias_rows.ROWS)
def test_miss_just_past_each_limit(name):
    row = bias_rows.rows()[name]
    limit = row["min"] if row["min"] is not None else row["max"]
    past = -0.001 if row["min"] is not None else 0.001

    assert bias_rows.miss(limit + past, row)
    assert not bias_rows.miss(limit, row)
    assert not bias_rows.miss(limit - past, row)


def test_rows_missing_from_the_limits_fail():
    with pytest.raises(bias_rows.RowError, match="bias_wake"):
        bias_rows.rows(CASES / "limits_no_wake.toml")


@pytest.mark.parametrize("log", ["", "overshoot_pct = 2\nwake_ns = 50\nswing_mv = nan\nvbn_mv = 600\ntail_ua = 120\n",
                                 "overshoot_pct = 2\nwake_ns = 5.0e+01x\nswing_mv = 300\nvbn_mv = 600\ntail_ua = 120\n",
                                 "overshoot_pct = 2\nwake_ns = 50\nvbn_mv = 600\ntail_ua = 120\n"])
def test_rows_script_fails_on_a_missing_or_garbled_value(tmp_path, monkeypatch, capsys, log):
    monkeypatch.setattr(runner, "simulate", lambda *args, **options: log)

    assert bias_rows.main(["--folder", str(tmp_path)]) == 1
    assert "bias_swing" not in capsys.readouterr().out


def test_rows_script_fails_when_the_simulator_fails(tmp_path, monkeypatch):
    def broken(*args, **options):
        raise ngspice.SimulationError("ngspice failed")

    monkeypatch.setattr(runner, "simulate", broken)
    assert bias_rows.main(["--folder", str(tmp_path)]) == 1


# the loop script

def step_wave(path, edges):
    """0.6 V, with a step at each (ns, size, overshoot fraction, ns) whose peak returns along a line after 1 ns."""
    lines = []
    for ns in range(3001):
        value = 0.6
        for start, size, overshoot, settle in edges:
            if ns > start:
                value += size * (1 + overshoot * max(0.0, 1 - (ns - start - 1) / settle))
        lines.append(f" {ns * 1e-9:.9e}  {value:.9e}\n")
    path.write_text("".join(lines))
    return path


@pytest.mark.parametrize("first, second", [((0.05, 40), (0.15, 80)), ((0.15, 80), (0.05, 40))])
def test_response_takes_the_greater_edge_in_either_order(tmp_path, first, second):
    path = step_wave(tmp_path / "step.txt", [(1000, 0.006, *first), (2000, -0.006, *second)])
    found = bias_loop.response(*bias_loop.wave(path))

    # a linear return from 15 % to 0 leaves the 2 % band at 13/15 of its length
    assert found["overshoot_pct"] == pytest.approx(15.0, abs=0.01)
    assert found["settle_ns"] == pytest.approx(1 + 80 * 13 / 15, abs=1.0)


def test_edge_with_no_overshoot(tmp_path):
    path = step_wave(tmp_path / "step.txt", [(1000, 0.006, 0.0, 1), (2000, -0.006, 0.0, 1)])
    found = bias_loop.response(*bias_loop.wave(path))

    assert found["overshoot_pct"] == 0.0
    assert found["settle_ns"] == pytest.approx(1.0)


@pytest.mark.parametrize("text", ["", " 0 0.6\n 1e-9 0.6\n", " 0 0.6\n 1e-9 0.6x\n 2e-9 0.6\n",
                                  " 0 0.6\n 1e-9 nan\n 2e-9 0.6\n", " 0 0.6\n 2e-9 0.6\n 1e-9 0.6\n",
                                  " 0 0.6 0.5\n 1e-9 0.6 0.5\n 2e-9 0.6 0.5\n"])
def test_wave_refuses_a_garbled_file(tmp_path, text):
    (tmp_path / "step.txt").write_text(text)
    with pytest.raises(bias_loop.WaveError):
        bias_loop.wave(tmp_path / "step.txt")


def test_wave_refuses_a_missing_file(tmp_path):
    with pytest.raises(bias_loop.WaveError):
        bias_loop.wave(tmp_path / "step.txt")


def test_edge_refuses_a_flat_line_and_a_short_run(tmp_path):
    times, values = bias_loop.wave(step_wave(tmp_path / "step.txt", []))
    with pytest.raises(bias_loop.WaveError, match="does not move"):
        bias_loop.edge(times, values, 1e-6, 2e-6)
    with pytest.raises(bias_loop.WaveError, match="outside"):
        bias_loop.edge(times, values, 1e-6, 4e-6)


def test_spread_just_past_the_budget():
    assert bias_loop.spread([0.0, 10.001 / 3 * 2 ** 0.5])["over"]
    assert not bias_loop.spread([0.0, 9.999 / 3 * 2 ** 0.5])["over"]
    with pytest.raises(ValueError):
        bias_loop.spread([1.0])


@pytest.mark.parametrize("overshoot, offset, code", [(10.01, 1.0, 1), (10.0, 1.0, 0),
                                                     (0.0, 10.001 / 3 * 2 ** 0.5, 1), (0.0, 9.999 / 3 * 2 ** 0.5, 0)])
def test_loop_script_just_past_its_limits(tmp_path, monkeypatch, overshoot, offset, code):
    monkeypatch.setattr(bias_loop, "step", lambda *args: {"overshoot_pct": overshoot, "settle_ns": 50, "step_mv": 6})
    monkeypatch.setattr(bias_loop, "offsets", lambda *args, **options: [0.0, offset])

    assert bias_loop.main(["--folder", str(tmp_path)]) == code


@pytest.mark.parametrize("log", ["", "offset_mv = nan\n", "offset_mv = 1\noffset_mv = 2\n"])
def test_loop_script_fails_on_a_missing_or_garbled_offset(tmp_path, monkeypatch, log):
    monkeypatch.setattr(bias_loop, "step", lambda *args: {"overshoot_pct": 0, "settle_ns": 50, "step_mv": 6})
    monkeypatch.setattr(runner, "simulate", lambda *args, **options: log)

    assert bias_loop.main(["--folder", str(tmp_path), "--samples", "2"]) == 1


def test_loop_script_fails_without_a_waveform(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "simulate", lambda *args, **options: "")

    assert bias_loop.main(["--folder", str(tmp_path)]) == 1


def test_offset_samples_keep_their_seed_order_on_several_jobs(tmp_path):
    def simulate(deck, folder, **options):
        # later seeds finish first, so that a pool that returned them as they end would mix them up
        time.sleep(0.02 * (5 - options["seed"]))
        return f"offset_mv = {options['seed']}\n"

    assert bias_loop.offsets(corner(), 4, tmp_path, "", simulate, jobs=3) == [1.0, 2.0, 3.0, 4.0]
