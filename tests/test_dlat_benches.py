from pathlib import Path
from string import Template

import pytest

from benches import runner
from tocml import ngspice

CASES = Path(__file__).parent / "cases"
FAKE = Template("".join((CASES / name).read_text() for name in ("fake_buf.sp", "fake_carry2.sp", "fake_dlat.sp", "fake_gates.sp")))
LEVELS = {"y_high": 0.01, "y_low": 0.31, "yn_high": 0.01, "yn_low": 0.31, "y_tau": "20p", "yn_tau": "20p"}
LEVELS |= {f"{net}_{level}": value for net in ("w", "wn", "v", "vn") for level, value in (("low", 0.3), ("high", 0.0), ("tau", "20p"))}
LEVELS |= {f"{cell}_{net}_{level}": value for cell in ("and2", "xor2", "mux2", "cmos2cml") for net in ("y", "yn")
           for level, value in (("low", 0.3), ("high", 0.0))}
LATCH = {"q_low": 0.3, "q_high": 0.0, "qn_low": 0.3, "qn_high": 0.0, "q_leak": 0}
FIGURES = ["dlat_mv", "dlat_high_mv", "dlat_lost", "dlat_tail_ua"]


def swing(folder, **changes):
    netlist = FAKE.substitute(LEVELS | LATCH | changes)
    log = runner.simulate(runner.BENCHES / "swing.sp", folder, **runner.corners()["tt"], netlist=netlist)
    return runner.figures(log, FIGURES)


# the swing deck's latch figures, on a behavioural latch

def test_a_latch_that_holds_gives_its_levels(tmp_path):
    found = swing(tmp_path)

    assert found["dlat_mv"] == pytest.approx(300.0, abs=0.1)
    assert found["dlat_high_mv"] == pytest.approx(0.0, abs=0.1)
    assert found["dlat_lost"] == 0


@pytest.mark.parametrize("net, other", [("q", "qn"), ("qn", "q")])
def test_swing_is_the_lesser_net(tmp_path, net, other):
    found = swing(tmp_path, **{f"{net}_low": 0.27, f"{other}_high": 0.02})

    assert found["dlat_mv"] == pytest.approx(270.0, abs=0.1)
    assert found["dlat_high_mv"] == pytest.approx(20.0, abs=0.1)


def test_swing_just_under_the_limit_is_read(tmp_path):
    assert swing(tmp_path, qn_low=0.2499)["dlat_mv"] == pytest.approx(249.9, abs=0.05)


@pytest.mark.parametrize("leak, lost", [(1e-6, 0), (0.02, 1)])
def test_a_latch_that_follows_d_while_holding_is_lost(tmp_path, leak, lost):
    found = swing(tmp_path, q_leak=leak)

    assert found["dlat_lost"] == lost
    if lost:
        # its state then also stands at the wrong level at the end of a holding state
        assert found["dlat_mv"] < 0


def test_without_the_latch_the_deck_prints_none_of_its_figures(tmp_path):
    netlist = FAKE.substitute(LEVELS | LATCH)
    log = runner.simulate(runner.BENCHES / "swing.sp", tmp_path, **runner.corners()["tt"], netlist=netlist, params={"with_latch": 0})

    assert runner.figures(log, ["carry2_w_mv"])["carry2_w_mv"] == pytest.approx(300.0, abs=0.1)
    with pytest.raises(ngspice.SimulationError, match="dlat_mv"):
        runner.figures(log, ["dlat_mv"])
