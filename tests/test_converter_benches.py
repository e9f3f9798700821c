from pathlib import Path
from string import Template

import pytest

from benches import runner
from tocml import ngspice

CASES = Path(__file__).parent / "cases"
FAKE = Template("".join((CASES / name).read_text() for name in ("fake_buf.sp", "fake_carry2.sp", "fake_dlat.sp", "fake_gates.sp")))
LEVELS = {"y_high": 0.01, "y_low": 0.31, "yn_high": 0.01, "yn_low": 0.31, "y_tau": "20p", "yn_tau": "20p"}
LEVELS |= {f"{net}_{level}": value for net in ("w", "wn", "v", "vn") for level, value in (("low", 0.3), ("high", 0.0), ("tau", "20p"))}
LEVELS |= {"q_low": 0.3, "q_high": 0.0, "qn_low": 0.3, "qn_high": 0.0, "q_leak": 0}
LEVELS |= {f"{cell}_{net}_{level}": value for cell in ("and2", "xor2", "mux2", "cmos2cml") for net in ("y", "yn")
           for level, value in (("low", 0.3), ("high", 0.0))}
FIGURES = ["cmos2cml_mv", "cmos2cml_high_mv", "cmos2cml_tail_ua", "cml2cmos_low_v", "cml2cmos_high_v", "cml2cmos_ua"]


def swing(folder, netlist=None, **changes):
    netlist = netlist if netlist is not None else FAKE.substitute(LEVELS | changes)
    log = runner.simulate(runner.BENCHES / "swing.sp", folder, **runner.corners()["tt"], netlist=netlist,
                          params={"with_latch": 0})
    return runner.figures(log, FIGURES)


# the swing deck's converter figures, on behavioural converters

@pytest.mark.parametrize("lower, other", [("y", "yn"), ("yn", "y")])
def test_cmos2cml_swing_is_the_lesser_net(tmp_path, lower, other):
    found = swing(tmp_path, **{f"cmos2cml_{lower}_low": 0.2495, f"cmos2cml_{other}_low": 0.28})

    assert found["cmos2cml_mv"] == pytest.approx(249.5, abs=0.05)


@pytest.mark.parametrize("first, second", [("y", "yn"), ("yn", "y")])
def test_cmos2cml_high_level_is_the_lower_high(tmp_path, first, second):
    found = swing(tmp_path, **{f"cmos2cml_{first}_high": 0.0505, f"cmos2cml_{second}_high": 0.02})

    assert found["cmos2cml_high_mv"] == pytest.approx(50.5, abs=0.05)


def test_cml2cmos_levels_follow_its_input(tmp_path):
    found = swing(tmp_path)

    assert found["cml2cmos_low_v"] < 0.01
    assert found["cml2cmos_high_v"] > 1.19


@pytest.mark.parametrize("cell", ["tocml_cmos2cml_1", "tocml_cml2cmos_1"])
def test_a_missing_converter_fails_the_deck(tmp_path, cell):
    netlist = FAKE.substitute(LEVELS).replace(f".subckt {cell}", ".subckt tocml_other_1")
    with pytest.raises(ngspice.SimulationError):
        swing(tmp_path, netlist=netlist)
