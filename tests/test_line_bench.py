import re
from pathlib import Path
from string import Template

import pytest

from benches import runner
from tocml import ngspice

CASES = Path(__file__).parent / "cases"
DECK = runner.BENCHES / "line.sp"
FAKE = Template((CASES / "fake_line.sp").read_text())
DRIVER = {"y_on": "100u", "yn_on": "100u", "y_off": "0", "yn_off": "0", "rise_ohm": 20, "fall_ohm": 20, "y_cap": "10f", "yn_cap": "10f"}


def run(folder, netlist=None, corner="tt", **params):
    return runner.simulate(DECK, folder, **runner.corners()[corner], netlist=netlist, params=params)


def fake(**changes):
    return FAKE.substitute(DRIVER | changes)


# hand check on the real cells

def test_terminated_swing_is_tail_current_times_load(tmp_path):
    found = runner.figures(run(tmp_path / "line", with_delay=0), ["swing_mv", "tail_ua"])
    width, length = re.search(r"(?im)^x\S+ VDD A \S+ rppd w=(\S+) l=(\S+)", runner.schematic("tocml_term_1")).groups()
    log = runner.simulate(CASES / "load.sp", tmp_path / "load", **runner.corners()["tt"], netlist="",
                          params={"width": width, "length": length, "drop": 0.35})
    hand_mv = found["tail_ua"] * 1e-6 * runner.figures(log, ["load_ohm"])["load_ohm"] * 1e3

    # the off side of the driver still carries a little, so the swing sits a few percent under I R
    assert 0.85 * hand_mv < found["swing_mv"] <= 1.01 * hand_mv


# the deck's least and greatest, on stand-ins

@pytest.mark.parametrize("y_on, yn_on", [("100u", "110u"), ("110u", "100u")])
def test_swing_takes_the_lesser_net(tmp_path, y_on, yn_on):
    found = runner.figures(run(tmp_path, fake(y_on=y_on, yn_on=yn_on), with_delay=0), ["swing_mv", "y_mv", "yn_mv"])

    assert found["swing_mv"] == pytest.approx(300.0, abs=0.01)
    assert max(found["y_mv"], found["yn_mv"]) == pytest.approx(330.0, abs=0.01)


@pytest.mark.parametrize("y_off, yn_off", [("2u", "4u"), ("4u", "2u")])
def test_high_level_takes_the_lower_net(tmp_path, y_off, yn_off):
    found = runner.figures(run(tmp_path, fake(y_off=y_off, yn_off=yn_off), with_delay=0), ["high_mv"])

    assert found["high_mv"] == pytest.approx(12.0, abs=0.01)


def test_swing_is_the_tail_current_of_the_stand_in_times_its_load(tmp_path):
    found = runner.figures(run(tmp_path, fake(y_on="120u", yn_on="120u", y_off="2u", yn_off="2u"), with_delay=0),
                           ["swing_mv", "tail_ua"])

    assert found["tail_ua"] == pytest.approx(122.0, abs=0.01)
    assert found["swing_mv"] == pytest.approx(354.0, abs=0.01)


@pytest.fixture(scope="module")
def delay(tmp_path_factory):
    """delay_ps of the stand-in with the given changes, each case run once for the module."""
    found = {}

    def measure(**changes):
        key = tuple(sorted(changes.items()))
        if key not in found:
            folder = tmp_path_factory.mktemp("delay")
            found[key] = runner.figures(run(folder, fake(**changes)), ["delay_ps"])["delay_ps"]
        return found[key]

    return measure


@pytest.mark.parametrize("slow", [{"y_cap": "60f"}, {"yn_cap": "60f"}, {"rise_ohm": 120}, {"fall_ohm": 120}],
                         ids=["y", "y_n", "rising", "falling"])
def test_delay_takes_the_slower_net_and_edge(delay, slow):
    assert delay(**slow) > delay() + 50.0


@pytest.mark.parametrize("first, second", [({"y_cap": "60f"}, {"yn_cap": "60f"}), ({"rise_ohm": 120}, {"fall_ohm": 120})],
                         ids=["nets", "edges"])
def test_delay_is_the_same_whichever_is_slow(delay, first, second):
    assert delay(**first) == pytest.approx(delay(**second), rel=0.01)


# runs that must fail

@pytest.mark.parametrize("stuck", [{"y_on": "0"}, {"yn_on": "0"}], ids=["y", "y_n"])
def test_a_net_that_does_not_move_voids_the_run(tmp_path, stuck):
    with pytest.raises(ngspice.SimulationError, match="measure"):
        run(tmp_path, fake(**stuck))


def test_a_net_that_moves_the_wrong_way_voids_the_run(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="measure"):
        run(tmp_path, fake(y_on="0", y_off="100u"))


def test_a_wrong_way_net_swings_negative(tmp_path):
    found = runner.figures(run(tmp_path, fake(y_on="0", y_off="100u"), with_delay=0), ["swing_mv", "y_mv"])

    assert found["y_mv"] == pytest.approx(-300.0, abs=0.01)
    assert found["swing_mv"] == found["y_mv"]


@pytest.mark.parametrize("log", ["", "swing_mv = nan\n", "swing_mv = 3.1e+02x\n", "swing_mv = 300\nswing_mv = 280\n"])
def test_a_missing_or_garbled_figure_fails(log):
    with pytest.raises(ngspice.SimulationError):
        runner.figures(log, ["swing_mv"])
