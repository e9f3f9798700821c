import math
import re
from pathlib import Path
from string import Template

import pytest

from benches import runner, swing_margin, toggle
from tocml import ngspice

CASES = Path(__file__).parent / "cases"
FAKE = Template("".join((CASES / name).read_text() for name in ("fake_buf.sp", "fake_carry2.sp", "fake_dlat.sp", "fake_gates.sp")))
CARRY = {f"{net}_{level}": value for net in ("w", "wn", "v", "vn") for level, value in (("low", 0.3), ("high", 0.0), ("tau", "20p"))}
CARRY |= {"q_low": 0.3, "q_high": 0.0, "qn_low": 0.3, "qn_high": 0.0, "q_leak": 0}
GATES = {f"{cell}_{net}_{level}": value for cell in ("and2", "xor2", "mux2", "cmos2cml") for net in ("y", "yn")
         for level, value in (("low", 0.3), ("high", 0.0))}
LEVELS = {"y_high": 0.01, "y_low": 0.31, "yn_high": 0.01, "yn_low": 0.31, "y_tau": "20p", "yn_tau": "20p"} | CARRY | GATES


def run(deck, folder, corner="tt", netlist=None, **options):
    return runner.simulate(deck, folder, **runner.corners()[corner], netlist=netlist, **options)


def fake(**changes):
    return FAKE.substitute(LEVELS | changes)


def load_ohm(folder, corner):
    text = runner.schematic("tocml_buf_1")
    width, length = re.search(r"(?im)^x\S+ VDD Y \S+ rppd w=(\S+) l=(\S+)", text).groups()
    log = run(CASES / "load.sp", folder, corner, netlist="", params={"width": width, "length": length})
    return runner.figures(log, ["load_ohm"])["load_ohm"]


# hand checks on the real cell

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_swing_is_tail_current_times_load(tmp_path, corner):
    found = runner.figures(run(runner.BENCHES / "swing.sp", tmp_path / "swing", corner), ["buf_mv", "tail_ua"])
    hand_mv = found["tail_ua"] * 1e-6 * load_ohm(tmp_path / "load", corner) * 1e3

    # the off branch still carries a little, so the swing sits a few percent under I R
    assert 0.85 * hand_mv < found["buf_mv"] <= 1.01 * hand_mv


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_delay_is_0p69_rc(tmp_path, corner):
    # the deck's carry cells share only ideal sources with the buffer, so stand-ins keep the run short
    carry = Template((CASES / "fake_carry2.sp").read_text()).substitute(CARRY)
    netlist = "\n".join([runner.schematic("tocml_buf_1"), runner.schematic("tocml_bias_1"), carry])
    delay = runner.figures(run(runner.BENCHES / "delay.sp", tmp_path / "delay", corner, netlist=netlist), ["buf_ps"])["buf_ps"]
    pole = runner.figures(run(CASES / "output_pole.sp", tmp_path / "pole", corner), ["y_ff", "yn_ff"])
    hand_ps = 0.69 * load_ohm(tmp_path / "load", corner) * max(pole.values()) * 1e-15 * 1e12

    assert 0.8 * hand_ps < delay < 1.25 * hand_ps


IDEAL_BIAS = """.subckt tocml_bias_1 VBN PDN VDD VSS
ifixture VSS VBN 120u
xfixture VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
.ends
"""


def test_toggle_rate_against_tanh(tmp_path):
    swing = runner.figures(run(runner.BENCHES / "swing.sp", tmp_path / "swing"), ["tail_ua"])
    swing_v = swing["tail_ua"] * 1e-6 * load_ohm(tmp_path / "load", "tt")
    corner = runner.corners()["tt"]
    header = runner.header(corner["process"], corner["vdd"], corner["temp"], corner["res"])
    # an ideal 120 uA mirror stands in for the bias cell, which the hand check does not need
    netlist = runner.schematic("tocml_buf_1") + "\n" + IDEAL_BIAS
    rate, stage_ps = toggle.measure(header, netlist, corner["vdd"], tmp_path / "toggle",
                                    low=1.0, high=4.0, steps=3)

    # swing = I R tanh(1 / (4 f tau)) solved for the rate at which it falls to 250 mV
    tau = stage_ps * 1e-12 / 0.69
    hand_ghz = 1 / (4 * tau * math.atanh(0.25 / swing_v)) / 1e9
    assert 0.6 * hand_ghz < rate < 1.4 * hand_ghz


# the decks' own least and greatest, on a behavioural cell

@pytest.mark.parametrize("deck", ["swing.sp", "swing_replica.sp"])
@pytest.mark.parametrize("y_low, yn_low", [(0.29, 0.31), (0.31, 0.29)])
def test_swing_takes_the_lesser_net(tmp_path, deck, y_low, yn_low):
    log = run(runner.BENCHES / deck, tmp_path, netlist=fake(y_low=y_low, yn_low=yn_low))
    found = runner.figures(log, ["buf_mv", "y_mv", "yn_mv"])

    assert found["buf_mv"] == pytest.approx(280.0, abs=0.01)
    assert max(found["y_mv"], found["yn_mv"]) == pytest.approx(300.0, abs=0.01)


def test_delay_takes_the_slower_net(tmp_path):
    both_fast = runner.figures(run(runner.BENCHES / "delay.sp", tmp_path / "fast", netlist=fake()), ["buf_ps"])
    y_slow = runner.figures(run(runner.BENCHES / "delay.sp", tmp_path / "y", netlist=fake(y_tau="40p")), ["buf_ps"])
    yn_slow = runner.figures(run(runner.BENCHES / "delay.sp", tmp_path / "yn", netlist=fake(yn_tau="40p")), ["buf_ps"])

    assert y_slow["buf_ps"] == pytest.approx(yn_slow["buf_ps"], rel=0.01)
    assert y_slow["buf_ps"] > 1.3 * both_fast["buf_ps"]


@pytest.mark.parametrize("y_low, yn_low", [(0.29, 0.31), (0.31, 0.29)])
def test_toggle_deck_takes_the_lesser_net(tmp_path, y_low, yn_low):
    log = run(toggle.DECK, tmp_path, netlist=fake(y_low=y_low, yn_low=yn_low), params={"freq": "0.5g"})

    assert runner.figures(log, ["chain_mv"])["chain_mv"] == pytest.approx(280.0, abs=0.5)


# each chain's stage must pass the signal through the input that it names, so the stand-ins swing
@pytest.mark.parametrize("name", sorted(toggle.CHAINS))
def test_chain_stage_passes_the_signal(tmp_path, name):
    deck = toggle.chain_deck(toggle.CHAINS[name])
    log = run(deck, tmp_path, netlist=fake(), params={"freq": "0.5g", "step": "4p"})

    assert toggle.CHAINS[name].cell in deck.partition("\n")[0]
    assert runner.figures(log, ["chain_mv"])["chain_mv"] == pytest.approx(300.0, abs=1.0)


def test_chain_deck_needs_one_stage():
    deck = toggle.DECK.read_text()
    with pytest.raises(ngspice.SimulationError, match="exactly one"):
        toggle.chain_deck(toggle.CARRY2, deck.replace(".subckt stage", ".subckt other"))
    with pytest.raises(ngspice.SimulationError, match="exactly one"):
        toggle.chain_deck(toggle.CARRY2, deck + "\n.subckt stage a b\n.ends\n")


# the toggle search

def test_search_finds_the_knee_from_below():
    rate = toggle.fastest(lambda ghz: 500.0 * 3.0 / (3.0 + ghz), 0.5, 8.0, 10)

    assert 3.0 * 0.99 < rate <= 3.0


def test_search_just_past_the_limit_at_either_end():
    assert toggle.fastest(lambda ghz: 250.0 if ghz == 1.0 else 0.0, 1.0, 2.0, 3) == 1.0
    with pytest.raises(toggle.SearchError, match="below"):
        toggle.fastest(lambda ghz: 249.99, 1.0, 2.0, 3)
    with pytest.raises(toggle.SearchError, match="top"):
        toggle.fastest(lambda ghz: 250.0, 1.0, 2.0, 3)
    assert toggle.fastest(lambda ghz: 260.0 if ghz < 2.0 else 249.99, 1.0, 2.0, 3) > 1.8


def test_search_refuses_a_swing_that_rises_with_rate():
    with pytest.raises(toggle.SearchError):
        toggle.fastest(lambda ghz: 100.0 * ghz, 1.0, 8.0, 5)


@pytest.mark.parametrize("log", ["", "chain_mv = nan\nstage_ps = 60\n", "chain_mv = 3.1e+02x\nstage_ps = 60\n",
                                 "stage_ps = 60\n", "chain_mv = 300\nchain_mv = 200\nstage_ps = 60\n"])
def test_toggle_fails_on_a_missing_or_garbled_value(tmp_path, log):
    with pytest.raises(ngspice.SimulationError):
        toggle.measure("", "", 1.2, tmp_path, simulate=lambda deck, folder: log)


def test_toggle_command_exits_non_zero_when_the_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(toggle, "conditions", lambda args: ("", "", 1.2, tmp_path))

    def broken(deck, folder):
        raise ngspice.SimulationError("ngspice failed")

    monkeypatch.setattr(ngspice, "run", broken)
    assert toggle.main([]) == 1
    assert "buf_ghz" not in capsys.readouterr().out


# the margin script

@pytest.mark.parametrize("order", [[300.0, 260.0, 280.0], [260.0, 280.0, 300.0], [300.0, 280.0, 260.0]])
def test_summary_takes_the_least_in_any_order(order):
    found = swing_margin.summary(order)

    assert found["least_mv"] == 260.0
    assert found["mean_mv"] == pytest.approx(280.0)
    assert found["sigma_mv"] == pytest.approx(20.0)


def test_summary_counts_just_past_the_limit():
    assert swing_margin.summary([249.99, 300.0])["below"] == 1
    assert swing_margin.summary([250.0, 300.0])["below"] == 0


def test_summary_needs_two_samples():
    with pytest.raises(ValueError):
        swing_margin.summary([300.0])


@pytest.mark.parametrize("log", ["", "buf_mv = failed\ntail_ua = 120\n", "tail_ua = 120\n"])
def test_margin_script_fails_on_a_missing_or_garbled_value(tmp_path, monkeypatch, log):
    monkeypatch.setattr(runner, "simulate", lambda *args, **options: log)

    assert swing_margin.main(["--folder", str(tmp_path), "--samples", "2"]) == 1


# the runner

def test_runner_refuses_a_missing_schematic(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        runner.schematic("tocml_nocell_1", tmp_path)


def test_runner_fails_when_ngspice_reports_an_error(tmp_path):
    broken = "tocml_buf_1 with a device of no kit\nxbad a 0 0 0 nokit_nmos w=1u l=1u\n.op\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        run(broken, tmp_path, netlist="")


def test_runner_reads_each_figure_once():
    assert runner.figures("buf_mv = 3.0e+02\n", ["buf_mv"]) == {"buf_mv": 300.0}
    for log in ["", "buf_mv = \n", "buf_mv = 3.0e+02 mV\n", "buf_mv = 1\nbuf_mv = 2\n"]:
        with pytest.raises(ngspice.SimulationError):
            runner.figures(log, ["buf_mv"])
