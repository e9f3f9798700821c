import argparse
import re
from pathlib import Path

import pytest

from benches import truth
from tocml import carry, characterise, ngspice

CASES = Path(__file__).parent / "cases"
BOUNDS = (0.95, 1.15)
LOW, HIGH = 0.85, 1.19
NETLIST = """.subckt tocml_carry2_1 A1 A1_N B1 B1_N A0 A0_N B0 B0_N W W_N V V_N VBN PDN VDD VSS
.ends
.subckt tocml_bias_1 VBN PDN VDD VSS
.ends
"""


def outputs(w, v):
    return {pin: HIGH if bit else LOW for pin, bit in truth.expected(w, v).items()}


def cell_of(form):
    return {code: outputs(*form(*code)) for code in carry.CODES}


def log_of(found):
    lines = []
    for copy, code in enumerate(carry.CODES):
        lines += [f"v({truth.net(pin, copy)}) = {found[code][pin]:.6e}" for pin in truth.OUTPUTS]
    return "\n".join(lines) + "\n"


def measured(log, tmp_path):
    return truth.measure("", NETLIST, 1.2, tmp_path, simulate=lambda deck, folder: log)


# levels and judging

def test_levels_come_from_the_library():
    drive, bounds = truth.levels(1.2)

    assert drive == pytest.approx((0.95, 1.2))
    assert bounds == pytest.approx(BOUNDS)
    drive, bounds = truth.levels(1.2, CASES / "config_case.toml")
    assert drive == pytest.approx((0.9, 1.2))
    assert bounds == pytest.approx((0.8, 1.15))


@pytest.mark.parametrize("name", ["config_no_output_levels.toml", "config_garbled.toml", "absent.toml"])
def test_levels_refuse_a_configuration_without_them(name):
    with pytest.raises((truth.TruthError, characterise.CharacterisationError)):
        truth.levels(1.2, CASES / name)


@pytest.mark.parametrize("volts, bit", [(0.9499, 0), (0.95, 0), (0.9501, None), (1.1499, None), (1.15, 1), (1.1501, 1),
                                        (float("nan"), None)])
def test_judge_at_each_bound(volts, bit):
    assert truth.judge(volts, BOUNDS) == bit


# counting against the references

def test_multiplexer_cell_differs_from_eq2_on_three_codes():
    assert truth.count(cell_of(carry.multiplexers), BOUNDS) == {"carry2_errors": 0, "carry2_differs_eq2": 3}


def test_eq2_cell_fails_the_multiplexer_form_on_three_codes():
    assert truth.count(cell_of(carry.eq2), BOUNDS) == {"carry2_errors": 3, "carry2_differs_eq2": 0}


@pytest.mark.parametrize("code, pin, volts", [((1, 0, 1, 1), "W", LOW), ((1, 0, 1, 1), "W", 1.0),
                                              ((0, 0, 0, 0), "V_N", LOW), ((0, 0, 0, 0), "V_N", 1.1499)])
def test_one_wrong_net_is_one_error(code, pin, volts):
    found = cell_of(carry.multiplexers)
    found[code][pin] = volts

    assert truth.count(found, BOUNDS) == {"carry2_errors": 1, "carry2_differs_eq2": 4}


def test_an_illegal_code_is_held_to_the_multiplexer_form_alone():
    found = cell_of(carry.multiplexers)
    found[(0, 1, 0, 0)]["W"], found[(0, 1, 0, 0)]["W_N"] = LOW, HIGH

    assert truth.count(found, BOUNDS) == {"carry2_errors": 1, "carry2_differs_eq2": 3}


def test_count_needs_every_code_and_net():
    found = cell_of(carry.multiplexers)
    del found[(1, 1, 1, 1)]["V_N"]
    with pytest.raises(truth.TruthError, match="V_N"):
        truth.count(found, BOUNDS)
    del found[(1, 1, 1, 1)]
    with pytest.raises(truth.TruthError, match="codes"):
        truth.count(found, BOUNDS)


@pytest.mark.parametrize("first, second", [((1.17, 0.87), (1.18, 0.86)), ((1.18, 0.86), (1.17, 0.87))])
def test_extremes_in_either_order(first, second):
    found = {}
    for code, (high, low) in zip([(0, 0, 0, 0), (1, 1, 1, 1)], [first, second]):
        found[code] = {pin: high if bit else low for pin, bit in truth.expected(*carry.multiplexers(*code)).items()}

    assert truth.extremes(found) == (1.17, 0.87)


def test_extremes_follow_the_expected_level_not_the_judged_one():
    found = {(1, 1, 1, 1): outputs(1, 1)}
    found[(1, 1, 1, 1)]["W"] = 0.5

    assert truth.extremes(found) == (0.5, LOW)


# the deck

def test_deck_drives_every_code():
    text = truth.deck(NETLIST, (0.95, 1.2))
    sources = {node: float(volts) for node, volts in re.findall(r"(?m)^v(\S+) \1 0 (\S+)$", text)}

    assert len(sources) == 16 * 8
    for copy, code in enumerate(carry.CODES):
        for pin, bit in zip(truth.INPUTS, code):
            assert sources[truth.net(pin, copy)] == (1.2 if bit else 0.95)
            assert sources[truth.net(pin + "_N", copy)] == (0.95 if bit else 1.2)


def test_deck_joins_ports_by_name_in_the_netlist_order():
    shuffled = NETLIST.replace("W W_N V V_N VBN PDN VDD VSS", "VSS VDD PDN VBN V_N V W_N W")
    line = re.search(r"(?m)^x5 .*$", truth.deck(shuffled, (0.95, 1.2)))[0]

    assert line.endswith("VSS VDD VDD VBN v_n_5 v_5 w_n_5 w_5 tocml_carry2_1")


@pytest.mark.parametrize("netlist", [NETLIST.replace(" V_N VBN", " VBN"), NETLIST.replace(" PDN VDD VSS\n.ends\n.subckt", " PDN VDD VSS X\n.ends\n.subckt"),
                                     NETLIST.replace(".subckt tocml_bias_1", ".subckt tocml_other_1")])
def test_deck_refuses_a_netlist_of_other_ports(netlist):
    with pytest.raises(truth.TruthError):
        truth.deck(netlist, (0.95, 1.2))


# the simulator's values

def test_measure_reads_a_whole_log(tmp_path):
    found, bounds, figures = measured(log_of(cell_of(carry.multiplexers)), tmp_path)

    assert found == cell_of(carry.multiplexers)
    assert bounds == pytest.approx(BOUNDS)
    assert figures == {"carry2_errors": 0, "carry2_differs_eq2": 3, "carry2_high_least_v": HIGH, "carry2_low_greatest_v": LOW}


GOOD = log_of(cell_of(carry.multiplexers))


@pytest.mark.parametrize("log", ["", GOOD.replace("v(v_n_15) = ", "v(v_n_15) "),
                                 GOOD.replace("v(w_3) = 8.500000e-01", "v(w_3) = nan"),
                                 GOOD.replace("v(w_3) = 8.500000e-01", "v(w_3) = 8.5e-01x"),
                                 GOOD.replace("v(w_3) = 8.500000e-01", "v(w_3) = "),
                                 GOOD + "v(w_3) = 8.500000e-01\n",
                                 "\n".join(line for line in GOOD.splitlines() if not line.startswith("v(v_7)"))])
def test_measure_fails_on_a_missing_or_garbled_value(tmp_path, log):
    assert log != GOOD
    with pytest.raises(ngspice.SimulationError):
        measured(log, tmp_path)


def test_command_exits_non_zero_when_the_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(truth, "conditions", lambda args: ("", NETLIST, 1.2, tmp_path))

    def broken(deck, folder):
        raise ngspice.SimulationError("ngspice failed")

    monkeypatch.setattr(ngspice, "run", broken)
    assert truth.main([]) == 1
    assert "carry2_errors" not in capsys.readouterr().out


def test_command_refuses_an_unknown_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert truth.main(["--corner", "nocorner"]) == 1


def test_command_under_signoff_needs_its_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    assert truth.main([]) == 1


# the cell's schematic in ngspice

def test_schematic_at_tt(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    args = argparse.Namespace(corner="tt", folder=str(tmp_path))
    found, bounds, figures = truth.measure(*truth.conditions(args))

    assert figures["carry2_errors"] == 0
    assert figures["carry2_differs_eq2"] == 3
