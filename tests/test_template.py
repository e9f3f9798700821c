import math
import tomllib
from pathlib import Path

import pytest

from tocml import ROOT
from tocml.template import SCHEMA, TemplateError, load, parse, validate

CASES = Path(__file__).parent / "cases"


def record():
    return tomllib.loads((ROOT / "template.toml").read_text())


def rejected(changed, pattern):
    with pytest.raises(TemplateError, match=pattern):
        validate(changed)


# the committed record

def test_template_loads():
    template = load()
    assert template["process"]["kit"] == "ihp-sg13g2"
    assert template.height == pytest.approx(7.56)
    assert template.site_width == pytest.approx(0.48)
    assert template["tracks"]["count_y"] == 18
    assert template.track_y(17) == pytest.approx(7.35)
    assert template["bias_point"]["tail_w"] == pytest.approx(4.0)
    assert template["bias_point"]["pair_l"] == pytest.approx(0.13)


def test_integer_accepted_for_a_float():
    changed = record()
    changed["bias_point"]["load"] = 3000
    assert validate(changed)["bias_point"]["load"] == 3000.0


# broken records kept as files

@pytest.mark.parametrize(
    "name, pattern",
    [
        ("template_garbled.toml", r"not TOML"),
        ("template_no_bias.toml", r"section \[bias\] is missing"),
        ("template_no_count_y.toml", r"tracks\.count_y is missing"),
        ("template_wrong_type.toml", r"tracks\.count_y = '18' is not a int"),
        ("template_off_grid.toml", r"rails\.width = 0\.902 is off the 0\.005 um grid"),
        ("template_nokit.toml", r"kit 'nokit' is not one of"),
        ("template_track_count.toml", r"17 tracks of 0\.42 um do not make the 7\.56 um site"),
    ],
)
def test_broken_file(name, pattern):
    with pytest.raises(TemplateError, match=pattern):
        load(CASES / name)


def test_missing_file():
    with pytest.raises(TemplateError, match="does not exist"):
        load(CASES / "no_such_template.toml")


def test_empty_record():
    with pytest.raises(TemplateError, match=r"section \[process\] is missing"):
        parse("")


def test_not_a_table():
    with pytest.raises(TemplateError, match="not a table"):
        validate(["process"])
    changed = record()
    changed["site"] = 0.48
    rejected(changed, r"\[site\] is not a table")


# incomplete records

@pytest.mark.parametrize("section", list(SCHEMA))
def test_missing_section(section):
    changed = record()
    del changed[section]
    rejected(changed, rf"section \[{section}\] is missing")


@pytest.mark.parametrize("section, key", [(section, key) for section, keys in SCHEMA.items() for key in keys])
def test_missing_key(section, key):
    changed = record()
    del changed[section][key]
    rejected(changed, rf"{section}\.{key} is missing")


def test_unknown_section_and_key():
    changed = record()
    changed["rows"] = {"count": 2}
    rejected(changed, r"\[rows\] is not a template section")
    changed = record()
    changed["rails"]["spacing"] = 0.5
    rejected(changed, r"rails\.spacing is not a template item")


# wrong types

@pytest.mark.parametrize(
    "section, key, value",
    [
        ("tracks", "count_y", 18.0),
        ("tracks", "count_y", True),
        ("site", "height", "7.56"),
        ("site", "name", 1),
        ("tracks", "layers", "Metal1"),
        ("bias", "vbn_track", 2.5),
        ("bias_point", "load", False),
    ],
)
def test_wrong_type(section, key, value):
    changed = record()
    changed[section][key] = value
    rejected(changed, rf"{section}\.{key} = .* is not a")


@pytest.mark.parametrize("value", [math.inf, -math.inf, math.nan])
def test_not_finite(value):
    changed = record()
    changed["bias_point"]["tail_current"] = value
    rejected(changed, r"bias_point\.tail_current is not finite")


# kit

def test_kit_of_another_machine():
    with pytest.raises(TemplateError, match="kit 'nokit'"):
        parse((ROOT / "template.toml").read_text().replace('"ihp-sg13g2"', '"nokit"'))


# just past each limit of validate()

POSITIVE = [
    ("process", "grid"),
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
]


@pytest.mark.parametrize("section, key", POSITIVE)
def test_zero_size(section, key):
    changed = record()
    changed[section][key] = 0.0
    rejected(changed, rf"{section}\.{key} must be positive")


GRIDDED = [
    (section, key)
    for section, table in record().items()
    if section not in ("process", "bias_point")
    for key, value in table.items()
    if isinstance(value, float)
]


@pytest.mark.parametrize("section, key", GRIDDED)
def test_one_nanometre_off_grid(section, key):
    changed = record()
    changed[section][key] = round(changed[section][key] + 0.001, 6)
    rejected(changed, rf"{section}\.{key} = .* is off the 0\.005 um grid")


def height(record):
    return record["site"]["height"]


def nwell_bottom(record):
    return record["wells"]["nwell_bottom"]


def changed_to(section, key, value):
    changed = record()
    value = value(changed) if callable(value) else value
    changed[section][key] = round(value, 6) if isinstance(value, float) else value
    return changed


@pytest.mark.parametrize(
    "section, key, value, pattern",
    [
        ("tracks", "count_y", 17, "do not make the 7.56 um site"),
        ("tracks", "count_y", 19, "do not make the 7.56 um site"),
        ("tracks", "pitch_y", 0.425, "do not make the 7.56 um site"),
        ("site", "height", 7.98, "do not make the 7.98 um site"),
        ("tracks", "offset_y", 0.215, "not symmetric"),
        ("tracks", "offset_y", 0.205, "not symmetric"),
        ("site", "width", 0.485, "differs from the vertical track pitch"),
        ("tracks", "pitch_x", 0.475, "differs from the vertical track pitch"),
        ("site", "symmetry", "X", "symmetric in Y"),
        ("bias", "vbn_track", 0, r"bias\.vbn_track = 0 lies on a rail"),
        ("bias", "vbn_track", 17, r"bias\.vbn_track = 17 lies on a rail"),
        ("bias", "pdn_track", 0, r"bias\.pdn_track = 0 lies on a rail"),
        ("bias", "pdn_track", 17, r"bias\.pdn_track = 17 lies on a rail"),
        ("bias", "pdn_track", lambda record: record["bias"]["vbn_track"], "VBN and PDN share a track"),
        ("rails", "vdd", "bottom", "VDD must be along the top edge"),
        ("rails", "vss", "top", "VDD must be along the top edge"),
        ("wells", "nwell_bottom", 0.0, "NWell band"),
        ("wells", "nwell_bottom", height, "NWell band"),
        ("wells", "nwell_top", height, "NWell band"),
        ("wells", "psd_bottom", 0.0, "pSD band"),
        ("wells", "psd_top", 0.0, "pSD band"),
        ("wells", "psd_top", nwell_bottom, "pSD band"),
        ("bias_point", "swing_fraction", 0.0, "swing_fraction must lie between 0 and 0.5"),
        ("bias_point", "swing_fraction", 0.5, "swing_fraction must lie between 0 and 0.5"),
    ],
)
def test_past_limit(section, key, value, pattern):
    rejected(changed_to(section, key, value), pattern)


@pytest.mark.parametrize(
    "section, key, value",
    [
        ("bias", "vbn_track", 1),
        ("bias", "pdn_track", 16),
        ("wells", "nwell_bottom", lambda record: record["wells"]["psd_top"] + 0.005),
        ("wells", "nwell_top", lambda record: height(record) + 0.005),
        ("wells", "psd_top", lambda record: nwell_bottom(record) - 0.005),
        ("bias_point", "swing_fraction", 0.49),
    ],
)
def test_just_inside_limit(section, key, value):
    validate(changed_to(section, key, value))


# cases that validate() once let through

@pytest.mark.parametrize("value", [0.0, -1.2])
def test_supply_not_positive(value):
    changed = record()
    changed["process"]["vdd"] = value
    rejected(changed, r"process\.vdd")


@pytest.mark.parametrize("key", ["tail_w", "tail_l", "pair_w", "pair_l", "stacked_pair_w", "holding_pair_w", "and2_pair_w"])
def test_device_size_off_grid(key):
    changed = record()
    changed["bias_point"][key] = round(changed["bias_point"][key] + 0.001, 6)
    rejected(changed, rf"bias_point\.{key} = .* is off the 0\.005 um grid")


def test_pair_length_below_model_range():
    changed = record()
    changed["bias_point"]["pair_l"] = 0.125
    rejected(changed, r"bias_point\.pair_l")


def test_taps_exchanged():
    changed = record()
    changed["taps"]["ptap"] = "VDD"
    changed["taps"]["ntap"] = "VSS"
    rejected(changed, r"taps\.")


@pytest.mark.parametrize("section", ["rails", "bias", "pins"])
def test_layer_not_routed(section):
    changed = record()
    changed[section]["layer"] = "Metal9"
    rejected(changed, rf"{section}\.layer")


def test_vertical_tracks_on_cell_edge():
    changed = record()
    changed["tracks"]["offset_x"] = 0.0
    rejected(changed, r"tracks")
