from pathlib import Path

import pytest

from benches import runner
from tocml import library

CASES = Path(__file__).parent / "cases"
# the devices of tocml_cml2cmos_1 that are off with VDD across them in standby
OFF = ("MT", "MP1", "MN2")


def alone(device):
    """A device with its gate off and VDD across it, on a supply of its own."""
    name = device.name.lower()
    supply = f"{name}_vdd"
    size = f"w={device.w:g}u l={device.l:g}u ng={device.ng}"
    if device.kind.endswith("nmos"):
        return f"x{name} {supply} VSS VSS VSS {device.kind} {size}"
    return f"x{name} VSS {supply} {supply} {supply} {device.kind} {size}"


# standby current against the leakage of the off devices, at tt and 125 C where the row is closest

def test_cml2cmos_standby_is_the_leakage_of_its_off_devices(tmp_path):
    cell = library.get("tocml_cml2cmos_1")
    devices = {device.name: device for device in cell.devices}
    netlist = runner.schematic(cell.name) + "\n".join(alone(devices[name]) for name in OFF)
    log = runner.simulate(CASES / "cml2cmos_standby.sp", tmp_path, **(runner.corners()["tt"] | {"temp": 125}), netlist=netlist)
    found = runner.figures(log, ["cell_na", "mt_na", "mp1_na", "mn2_na"])

    hand = found["mt_na"] + found["mp1_na"] + found["mn2_na"]
    assert min(found.values()) > 0
    assert found["cell_na"] == pytest.approx(hand, rel=0.25)
