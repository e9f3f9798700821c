"""The template record that every generator reads."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tocml import ROOT
from tocml.devices import MOS_RANGE


class TemplateError(ValueError):
    pass


SCHEMA = {
    "process": {"kit": str, "grid": float, "vdd": float},
    "site": {"name": str, "width": float, "height": float, "symmetry": str},
    "tracks": {
        "pitch_x": float,
        "offset_x": float,
        "pitch_y": float,
        "offset_y": float,
        "count_y": int,
        "layers": list,
    },
    "rails": {"layer": str, "width": float, "vdd": str, "vss": str},
    "bias": {"layer": str, "width": float, "vbn_track": int, "pdn_track": int},
    "pins": {"layer": str, "width": float, "length": float},
    "wells": {
        "nwell_bottom": float,
        "nwell_top": float,
        "psd_bottom": float,
        "psd_top": float,
        "side_overhang": float,
    },
    "taps": {"ptap": str, "ntap": str, "activ_height": float, "contact_pitch": float},
    "bias_point": {
        "tail_current": float,
        "swing_fraction": float,
        "load": float,
        "tail_w": float,
        "tail_l": float,
        "pair_w": float,
        "pair_l": float,
        "stacked_pair_w": float,
        "holding_pair_w": float,
        "and2_pair_w": float,
    },
}

KITS = ("ihp-sg13g2",)


@dataclass(frozen=True)
class Template:
    record: dict

    def __getitem__(self, section):
        return self.record[section]

    @property
    def grid(self):
        return self.record["process"]["grid"]

    @property
    def height(self):
        return self.record["site"]["height"]

    @property
    def site_width(self):
        return self.record["site"]["width"]

    def track_y(self, index):
        tracks = self.record["tracks"]
        return tracks["offset_y"] + index * tracks["pitch_y"]

    def track_x(self, index):
        tracks = self.record["tracks"]
        return tracks["offset_x"] + index * tracks["pitch_x"]

    def on_grid(self, value):
        steps = value / self.grid
        return abs(steps - round(steps)) < 1e-6


def _number(value, kind):
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        return float(value)
    return value


def validate(record):
    if not isinstance(record, dict):
        raise TemplateError("template: the record is not a table")
    for section, keys in SCHEMA.items():
        if section not in record:
            raise TemplateError(f"template: section [{section}] is missing")
        table = record[section]
        if not isinstance(table, dict):
            raise TemplateError(f"template: [{section}] is not a table")
        for key, kind in keys.items():
            if key not in table:
                raise TemplateError(f"template: {section}.{key} is missing")
            value = _number(table[key], kind)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise TemplateError(
                    f"template: {section}.{key} = {table[key]!r} is not a {kind.__name__}"
                )
            if kind in (int, float) and not math.isfinite(value):
                raise TemplateError(f"template: {section}.{key} is not finite")
            table[key] = value
        for key in table:
            if key not in keys:
                raise TemplateError(f"template: {section}.{key} is not a template item")
    for section in record:
        if section not in SCHEMA:
            raise TemplateError(f"template: [{section}] is not a template section")

    template = Template(record)
    if record["process"]["kit"] not in KITS:
        raise TemplateError(f"template: kit {record['process']['kit']!r} is not one of {KITS}")
    for section, key in [
        ("process", "grid"),
        ("process", "vdd"),
        ("site", "width"),
        ("site", "height"),
        ("tracks", "pitch_x"),
        ("tracks", "pitch_y"),
        ("rails", "width"),
        ("bias", "width"),
        ("pins", "width"),
        ("pins", "length"),
        ("taps", "activ_height"),
        ("taps", "contact_pitch"),
        ("bias_point", "tail_current"),
        ("bias_point", "load"),
        ("bias_point", "tail_w"),
        ("bias_point", "tail_l"),
        ("bias_point", "pair_w"),
        ("bias_point", "pair_l"),
        ("bias_point", "stacked_pair_w"),
        ("bias_point", "holding_pair_w"),
        ("bias_point", "and2_pair_w"),
    ]:
        if record[section][key] <= 0:
            raise TemplateError(f"template: {section}.{key} must be positive")
    for section, table in record.items():
        if section == "process":
            continue
        for key, value in table.items():
            if section == "bias_point" and key in ("tail_current", "swing_fraction", "load"):
                continue
            if isinstance(value, float) and not template.on_grid(value):
                raise TemplateError(f"template: {section}.{key} = {value} is off the {template.grid} um grid")

    tracks = record["tracks"]
    height = record["site"]["height"]
    if abs(tracks["count_y"] * tracks["pitch_y"] - height) > 1e-9:
        raise TemplateError(
            f"template: {tracks['count_y']} tracks of {tracks['pitch_y']} um do not make the {height} um site"
        )
    if abs(2 * tracks["offset_y"] - tracks["pitch_y"]) > 1e-9:
        raise TemplateError("template: the horizontal tracks are not symmetric in the site")
    if abs(record["site"]["width"] - tracks["pitch_x"]) > 1e-9:
        raise TemplateError("template: the site width differs from the vertical track pitch")
    if abs(2 * tracks["offset_x"] - tracks["pitch_x"]) > 1e-9:
        raise TemplateError("template: the vertical tracks must lie in the middle of each site, off the cell edges")
    if record["site"]["symmetry"] != "Y":
        raise TemplateError("template: the site must be symmetric in Y so that rows alternate")
    for track in ("vbn_track", "pdn_track"):
        index = record["bias"][track]
        if not 0 < index < tracks["count_y"] - 1:
            raise TemplateError(f"template: bias.{track} = {index} lies on a rail or outside the cell")
    if record["bias"]["vbn_track"] == record["bias"]["pdn_track"]:
        raise TemplateError("template: VBN and PDN share a track")
    if record["rails"]["vdd"] != "top" or record["rails"]["vss"] != "bottom":
        raise TemplateError("template: VDD must be along the top edge and VSS along the bottom")
    wells = record["wells"]
    if not (0 < wells["nwell_bottom"] < height < wells["nwell_top"]):
        raise TemplateError("template: the NWell band must cross the top edge")
    if not (wells["psd_bottom"] < 0 < wells["psd_top"] < wells["nwell_bottom"]):
        raise TemplateError("template: the pSD band must cross the bottom edge below the NWell")
    if record["taps"]["ptap"] != "VSS" or record["taps"]["ntap"] != "VDD":
        raise TemplateError("template: taps.ptap must tie to VSS and taps.ntap to VDD")
    for section in ("rails", "bias", "pins"):
        if record[section]["layer"] not in tracks["layers"]:
            raise TemplateError(
                f"template: {section}.layer {record[section]['layer']!r} is not one of the routing layers {tracks['layers']}"
            )
    point = record["bias_point"]
    for prefix in ("tail", "pair"):
        for key, index in (("w", 0), ("l", 1)):
            name = f"{prefix}_{key}"
            low, high = MOS_RANGE[key]
            if not low - 1e-9 <= point[name] <= high + 1e-9:
                raise TemplateError(f"template: bias_point.{name} = {point[name]} um is outside the model range {low} to {high} um")
    fraction = record["bias_point"]["swing_fraction"]
    if not 0 < fraction < 0.5:
        raise TemplateError("template: bias_point.swing_fraction must lie between 0 and 0.5")
    return template


def parse(text):
    try:
        record = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"template: not TOML: {error}") from error
    return validate(record)


def load(path=None):
    path = Path(path) if path else ROOT / "template.toml"
    if not path.exists():
        raise TemplateError(f"template: {path} does not exist")
    return parse(path.read_text())
