"""Kit devices that a cell may use, with the model ranges of IHP SG13G2."""

from dataclasses import dataclass, field


class DescriptionError(ValueError):
    pass


# ranges of the compact models in the kit: per-finger width and length in um
MOS_RANGE = {"w": (0.15, 10.0), "l": (0.13, 10.0), "ng": (1, 64)}
RPPD_RANGE = {"w": (0.5, 10.0), "l": (0.5, 200.0)}

KINDS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "bn"),
    "ptap1": ("1", "2"),
    "ntap1": ("1", "2"),
}

# taps are wires in the kit's LVS, so the schematic leaves them out
TAPS = ("ptap1", "ntap1")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nets: tuple
    w: float = 0.0
    l: float = 0.0
    ng: int = 1
    role: str = ""
    extra: dict = field(default_factory=dict)

    @property
    def finger_w(self):
        return self.w / self.ng


def _on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def check(device, grid=0.005):
    if device.kind not in KINDS:
        raise DescriptionError(f"{device.name}: device kind {device.kind!r} is not one of {sorted(KINDS)}")
    terminals = KINDS[device.kind]
    if len(device.nets) != len(terminals):
        raise DescriptionError(
            f"{device.name}: {device.kind} has terminals {' '.join(terminals)}, got {len(device.nets)} nets"
        )
    if any(not isinstance(net, str) or not net for net in device.nets):
        raise DescriptionError(f"{device.name}: every net needs a name")
    if device.kind in TAPS:
        return
    if device.kind.startswith("sg13_lv_"):
        limits = MOS_RANGE
        if not isinstance(device.ng, int) or not limits["ng"][0] <= device.ng <= limits["ng"][1]:
            raise DescriptionError(f"{device.name}: ng = {device.ng} is outside {limits['ng']}")
        checked = {"w": device.finger_w, "l": device.l}
    else:
        limits = RPPD_RANGE
        checked = {"w": device.w, "l": device.l}
    for key, value in checked.items():
        low, high = limits[key]
        if not low - 1e-9 <= value <= high + 1e-9:
            label = "finger width" if key == "w" and device.kind != "rppd" else key
            raise DescriptionError(
                f"{device.name}: {label} {value:g} um is outside the {device.kind} model range {low:g} to {high:g} um"
            )
    for key, value in (("w", device.w), ("l", device.l), ("finger width", device.finger_w)):
        if not _on_grid(value, grid):
            raise DescriptionError(f"{device.name}: {key} {value:g} um is off the {grid} um grid")
