import pytest

from tocml.ngspice import SimulationError, values


def test_values_read_numbers():
    log = "swing = 3.4e-01\n delay = 12\n"
    assert values(log, ["swing", "delay"]) == {"swing": 0.34, "delay": 12.0}


@pytest.mark.parametrize("log", ["swing = 3.4e+0x\n", "swing = nan\n", "swing =\n", "no such line\n", ""])
def test_values_refuse_garbled_or_missing(log):
    with pytest.raises(SimulationError, match="swing"):
        values(log, ["swing"])
