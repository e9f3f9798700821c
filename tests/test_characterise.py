import importlib
import math
from pathlib import Path

import numpy as np
import pytest

from tocml import characterise as ch
from tocml import library, ngspice
from tocml import template as template_module
from tocml.cell import Cell, Pin

CASES = Path(__file__).parent / "cases"
NAMES = ["v(a_0)", "v(y_0)", "i(vvdd_0)"]
SETUP = ch.load_setup()
# an ideal 120 uA source into a diode-connected unit tail, which draws nothing from VDD
IDEAL = ch.Setup(SETUP.corners, SETUP.levels, SETUP.bias, "ifixture VSS VBN 120u\nxfixture VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2")


def waves(name, end=1e-9):
    return ch.read_waves(CASES / name, NAMES, end)


def buffer():
    return importlib.import_module("cells.buf").describe()


def tie():
    return importlib.import_module("cells.tie").describe()


def and_or():
    pins = [Pin("A", "input", "A_N"), Pin("B", "input", "B_N"), Pin("C", "input", "C_N"), Pin("Y", "output", "Y_N")]
    return Cell(name="tocml_ao_1", sites=1, devices=[], pins=pins, function={"Y": "A (B + C)"})


# configuration

def test_levels_are_arithmetic_on_vdd():
    assert ch.volts("vdd - 0.25", 1.2) == pytest.approx(0.95)
    assert ch.volts("vdd * 0.5 + 0.1", 1.08) == pytest.approx(0.64)
    assert ch.volts(0.9, 1.2) == 0.9


@pytest.mark.parametrize("given", ["vdd -", "__import__('os')", "vdd ** 2", "vss - 0.1", "True"])
def test_garbled_level_fails(given):
    with pytest.raises(ch.CharacterisationError):
        ch.volts(given, 1.2)


def test_corners_come_from_the_limits_file():
    tt, ss = SETUP.corners["tt"], SETUP.corners["ss"]
    assert (tt.process, tt.res, tt.vdd, tt.temp) == ("tt", "typ", 1.2, 25)
    assert (ss.process, ss.res, ss.vdd, ss.temp) == ("ss", "wcs", 1.08, 125)


def test_included_corners_merge_by_name():
    setup = ch.load_setup(CASES / "config_case.toml")
    assert list(setup.corners) == ["typical", "slow"]
    assert setup.corners["slow"].res == "wcs"
    assert setup.for_cell("tocml_other_1").legal == "1"
    assert setup.for_cell("tocml_buf_1").legal == "A ^ A_N"
    assert ch.rails(setup, "A", 1.2) == pytest.approx((0.9, 1.2))
    assert ch.output_bounds(setup, "Y", 1.2) == pytest.approx((0.8, 1.15))


@pytest.mark.parametrize("name", ["config_no_corner.toml", "config_corner_no_vdd.toml", "config_garbled.toml", "absent.toml"])
def test_unusable_configuration_fails(name):
    with pytest.raises(ch.CharacterisationError):
        ch.load_setup(CASES / name)


def test_inverted_levels_fail():
    setup = ch.Setup({}, levels={"A": ["vdd", "vdd - 0.25"]})
    with pytest.raises(ch.CharacterisationError, match="not below"):
        ch.rails(setup, "A", 1.2)


# netlists and decks

def test_fixture_is_renamed_for_each_copy():
    ports = ["A", "A_N", "Y", "Y_N", "VBN", "PDN", "VDD", "VSS"]
    assert ch.fixture_lines(SETUP, ports, 2) == [
        "ebias_2 bias_vdd_2 vss_2 vdd_2 vss_2 1",
        "xbias_2 vbn_2 pdn_2 bias_vdd_2 vss_2 tocml_bias_1",
    ]
    lines = ch.fixture_lines(IDEAL, ports, 3)
    assert lines[0].split()[:3] == ["ifixture_3", "vss_3", "vbn_3"]
    assert lines[1].split()[:5] == ["xfixture_3", "vbn_3", "vbn_3", "vss_3", "vss_3"]
    assert lines[1].split()[5:] == ["sg13_lv_nmos", "w=4u", "l=0.5u", "ng=2"]


def test_fixture_nets_of_its_own_are_kept_apart_between_copies():
    setup = ch.Setup({}, fixture="vsupply inner 0 1.2\nrfeed inner VBN 10k")
    first, second = ch.fixture_lines(setup, ["VBN"], 0), ch.fixture_lines(setup, ["VBN"], 1)
    assert first == ["vsupply_0 inner_0 0 1.2", "rfeed_0 inner_0 vbn_0 10k"]
    assert second == ["vsupply_1 inner_1 0 1.2", "rfeed_1 inner_1 vbn_1 10k"]


def test_fixture_with_an_unknown_element_fails():
    setup = ch.Setup({}, fixture="bsource VBN 0 v=1")
    with pytest.raises(ch.CharacterisationError, match="does not know"):
        ch.fixture_lines(setup, ["VBN"], 0)


def test_fixture_with_a_control_line_fails():
    setup = ch.Setup({}, fixture=".param bias=1\nifixture VDD VBN 120u")
    with pytest.raises(ch.CharacterisationError, match="one element"):
        ch.fixture_lines(setup, ["VBN", "VDD"], 0)


def test_schematic_netlist_calls_the_kit_devices_as_subcircuits():
    text = ch.schematic_netlist(buffer())
    assert "XMT tail VBN VSS VSS sg13_lv_nmos" in text
    assert "XXRY VDD Y VSS rppd" not in text and "XRY VDD Y VSS rppd" in text


def test_ports_come_from_the_netlist(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt tocml_buf_1 A A_N Y Y_N\n+ VBN PDN VDD VSS\n.ends\n")
    assert ch.ports_of(path, "tocml_buf_1") == ["A", "A_N", "Y", "Y_N", "VBN", "PDN", "VDD", "VSS"]
    with pytest.raises(ch.CharacterisationError, match="no .subckt"):
        ch.ports_of(path, "tocml_fill_1")
    with pytest.raises(ch.CharacterisationError, match="does not exist"):
        ch.ports_of(tmp_path / "absent.spice", "tocml_buf_1")


def test_netlist_with_other_ports_fails():
    cell = buffer()
    with pytest.raises(ch.CharacterisationError, match="not the description"):
        ch.plan(cell, ["A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS"], "A ^ A_N")


def test_input_ramp_matches_the_library_thresholds():
    cell = buffer()
    found = ch.plan(cell, cell.ports, SETUP.legal)
    stimulus, = ch.stimuli(found)
    line = ch.timeline(60e-12)
    points = ch.input_waves(SETUP, found, stimulus, line, 1.2)
    times = np.array([at for at, _ in points["A"]])
    rising = np.array([value for _, value in points["A"]])
    falling = np.array([value for _, value in points["A_N"]])
    lower = ch.first_crossing(times, rising, 0.95 + 0.2 * 0.25, True, 0, line.end, "A")
    upper = ch.first_crossing(times, rising, 0.95 + 0.8 * 0.25, True, 0, line.end, "A")
    assert upper - lower == pytest.approx(60e-12)
    assert rising.min() == pytest.approx(0.95) and rising.max() == pytest.approx(1.2)
    assert falling[:2] == pytest.approx([1.2, 1.2])
    assert ch.first_crossing(times, falling, 1.075, False, 0, line.end, "A_N") == pytest.approx(
        ch.first_crossing(times, rising, 1.075, True, 0, line.end, "A")
    )


def test_buffer_has_one_stimulus_and_two_legal_states():
    cell = buffer()
    found = ch.plan(cell, cell.ports, SETUP.legal)
    assert ch.legal_vectors(found) == [(0,), (1,)]
    assert ch.stimuli(found) == [ch.Stimulus("A", ())]


def test_side_states_follow_the_function():
    cell = and_or()
    found = ch.plan(cell, cell.ports, "1")
    sides = [stimulus.side for stimulus in ch.stimuli(found) if stimulus.related == "A"]
    assert sides == [(("B", 0), ("C", 1)), (("B", 1), ("C", 0)), (("B", 1), ("C", 1))]


# measurement

def test_rising_edge_is_measured_on_its_own_swing():
    data = waves("wave_rise.txt")
    at = ch.reference(data["time"], data["v(a_0)"], 0.95, 1.2, 0, 1e-9, True, "A")
    found = ch.edge(data["time"], data["v(y_0)"], 0, 1e-9, "Y")
    assert at == pytest.approx(150e-12)
    assert (found.rising, found.low, found.high) == (True, pytest.approx(0.85), pytest.approx(1.2))
    assert found.middle - at == pytest.approx(70e-12)
    assert found.slew == pytest.approx(60e-12)


def test_falling_edge_is_measured_on_its_own_swing():
    data = waves("wave_fall.txt")
    at = ch.reference(data["time"], data["v(a_0)"], 0.95, 1.2, 0, 1e-9, False, "A")
    found = ch.edge(data["time"], data["v(y_0)"], 0, 1e-9, "Y")
    assert at == pytest.approx(125e-12)
    assert (found.rising, found.low, found.high) == (False, pytest.approx(0.84), pytest.approx(1.19))
    assert found.middle - at == pytest.approx(55e-12)
    assert found.slew == pytest.approx(48e-12)


def test_charge_is_taken_beyond_the_standing_current():
    rise, fall = waves("wave_rise.txt"), waves("wave_fall.txt")
    assert ch.charge(rise["time"], -rise["i(vvdd_0)"], 0, 1e-9) == pytest.approx(1.0e-15)
    assert ch.charge(fall["time"], -fall["i(vvdd_0)"], 0, 1e-9) == pytest.approx(-0.4e-15)


def test_crossing_outside_the_window_fails():
    data = waves("wave_rise.txt")
    with pytest.raises(ch.MeasurementError, match="never rises"):
        ch.first_crossing(data["time"], data["v(y_0)"], 1.025, True, 0, 200e-12, "Y")
    with pytest.raises(ch.MeasurementError, match="never falls"):
        ch.first_crossing(data["time"], data["v(y_0)"], 1.025, False, 0, 1e-9, "Y")


def test_input_that_never_switches_fails():
    data = waves("wave_stuck.txt")
    with pytest.raises(ch.MeasurementError, match="never rises"):
        ch.reference(data["time"], data["v(a_0)"], 0.95, 1.2, 0, 1e-9, True, "A")
    with pytest.raises(ch.MeasurementError, match="does not move"):
        ch.edge(data["time"], data["v(y_0)"], 0, 1e-9, "Y")


def test_short_swing_fails():
    data = waves("wave_short_swing.txt")
    found = ch.edge(data["time"], data["v(y_0)"], 0, 1e-9, "Y")
    with pytest.raises(ch.MeasurementError, match="short of a 0"):
        ch.check_levels(SETUP, "Y", found, 1, 1.2, "Y")


@pytest.mark.parametrize(
    ("low", "high", "passes"),
    [(0.949, 1.151, True), (0.951, 1.151, False), (0.949, 1.149, False)],
)
def test_output_levels_just_past_each_limit(low, high, passes):
    found = ch.Edge(True, low, high, 0.0, 0.0)
    if passes:
        ch.check_levels(SETUP, "Y", found, 1, 1.2, "Y")
    else:
        with pytest.raises(ch.MeasurementError):
            ch.check_levels(SETUP, "Y", found, 1, 1.2, "Y")


def test_edge_the_wrong_way_fails():
    data = waves("wave_fall.txt")
    found = ch.edge(data["time"], data["v(y_0)"], 0, 1e-9, "Y")
    with pytest.raises(ch.MeasurementError, match="falls, and its function says it rises"):
        ch.check_levels(SETUP, "Y", found, 1, 1.2, "Y")


def ramp(times, start, first, second, length=100e-12):
    return np.interp(times, [start, start + length], [first, second])


def pair_edge(lag):
    """A buffer's copy 0 through one rising edge of A: A crosses at 150 ps, A_N lag later, and Y and
    Y_N cross at 220 ps."""
    times = np.linspace(0, 1e-9, 1001)
    data = {"time": times, "v(a_0)": ramp(times, 100e-12, 0.95, 1.2), "v(a_n_0)": ramp(times, 100e-12 + lag, 1.2, 0.95),
            "v(y_0)": ramp(times, 170e-12, 0.85, 1.2), "v(y_n_0)": ramp(times, 170e-12, 1.2, 0.85)}
    for name in ("i(vvdd_0)", "i(vvss_0)", "i(vpdn_0)", "i(va_0)", "i(va_n_0)"):
        data[name] = np.zeros_like(times)
    return data


@pytest.mark.parametrize("lag", [4e-12, -4e-12])
def test_each_pin_of_a_pair_is_timed_from_its_own_crossing(lag):
    cell = buffer()
    found = ch.plan(cell, cell.ports, SETUP.legal)
    old, new = ch.outputs_of(found, (0,)), ch.outputs_of(found, (1,))
    timing, _ = ch.measure_edge(SETUP, found, SETUP.corners["tt"], pair_edge(lag), 0, 2e-15, "A", True, (0, 1e-9), old, new, "A")
    assert set(timing) == {(source, pin, kind) for source in ("A", "A_N") for pin, kind in (("Y", "rise"), ("Y_N", "fall"))}
    assert timing["A", "Y", "rise"][0] == pytest.approx(70e-12)
    assert timing["A_N", "Y", "rise"][0] == pytest.approx(70e-12 - lag)
    assert timing["A_N", "Y_N", "fall"][1] == timing["A", "Y_N", "fall"][1]


def test_complement_that_never_crosses_fails():
    cell = buffer()
    found = ch.plan(cell, cell.ports, SETUP.legal)
    data = pair_edge(0.0)
    data["v(a_n_0)"] = np.full_like(data["time"], 1.2)
    old, new = ch.outputs_of(found, (0,)), ch.outputs_of(found, (1,))
    with pytest.raises(ch.MeasurementError, match="A_N of copy 0 never falls"):
        ch.measure_edge(SETUP, found, SETUP.corners["tt"], data, 0, 2e-15, "A", True, (0, 1e-9), old, new, "A")


# a CMOS input, which has no complement

def cmos_edge():
    """The CMOS-to-CML converter's copy 0 through one rising edge of A from rail to rail: A crosses
    its midpoint at 150 ps, and Y and Y_N cross theirs at 220 ps."""
    times = np.linspace(0, 1e-9, 1001)
    data = {"time": times, "v(a_0)": ramp(times, 100e-12, 0.0, 1.2),
            "v(y_0)": ramp(times, 170e-12, 0.85, 1.2), "v(y_n_0)": ramp(times, 170e-12, 1.2, 0.85)}
    for name in ("i(vvdd_0)", "i(vvss_0)", "i(vpdn_0)", "i(va_0)"):
        data[name] = np.zeros_like(times)
    return data


def test_single_input_is_timed_from_its_own_crossing():
    cell = importlib.import_module("cells.cmos2cml").describe()
    setup = SETUP.for_cell(cell.name)
    found = ch.plan(cell, cell.ports, setup.legal)
    old, new = ch.outputs_of(found, (0,)), ch.outputs_of(found, (1,))
    timing, capacitance = ch.measure_edge(setup, found, setup.corners["tt"], cmos_edge(), 0, 2e-15, "A", True, (0, 1e-9), old, new, "A")
    assert set(timing) == {("A", "Y", "rise"), ("A", "Y_N", "fall")}
    assert timing["A", "Y", "rise"][0] == pytest.approx(70e-12)
    assert set(capacitance) == {"A"}


def test_single_input_short_of_its_rail_fails():
    cell = importlib.import_module("cells.cmos2cml").describe()
    setup = SETUP.for_cell(cell.name)
    found = ch.plan(cell, cell.ports, setup.legal)
    data = cmos_edge()
    data["v(a_0)"] = ramp(data["time"], 100e-12, 0.0, 0.5)
    old, new = ch.outputs_of(found, (0,)), ch.outputs_of(found, (1,))
    with pytest.raises(ch.MeasurementError, match="A of copy 0"):
        ch.measure_edge(setup, found, setup.corners["tt"], data, 0, 2e-15, "A", True, (0, 1e-9), old, new, "A")


# simulator output

@pytest.mark.parametrize(
    ("name", "message"),
    [
        ("wave_garbled.txt", "line 3"),
        ("wave_short_row.txt", "3 values for 4 columns"),
        ("wave_nan.txt", "not finite"),
        ("wave_backwards.txt", "does not rise"),
        ("wave_no_heading.txt", "no heading"),
        ("wave_empty.txt", "no heading"),
        ("absent.txt", "wrote no"),
    ],
)
def test_garbled_simulator_output_fails(name, message):
    with pytest.raises(ch.MeasurementError, match=message):
        waves(name)


def test_missing_column_fails():
    with pytest.raises(ch.MeasurementError, match="no column v"):
        ch.read_waves(CASES / "wave_rise.txt", ["v(a_n_0)"], 1e-9)


def test_run_that_stops_just_short_fails():
    waves("wave_rise.txt", end=1e-9)
    with pytest.raises(ch.MeasurementError, match="stops at"):
        waves("wave_rise.txt", end=1e-9 * (1 + 2e-6))


def test_static_power_from_every_source():
    currents = [{"i(vvdd_0)": 1.2, "i(vvss_0)": 0.0, "i(vpdn_0)": 1.2, "i(va_0)": 0.95, "i(va_n_0)": 1.2}]
    power, = ch.static_power((CASES / "static_ok.txt").read_text(), currents)
    assert power == pytest.approx(1.2 * 2.38775e-4 + 0.95 * 3.91e-14 + 1.2 * 2.91e-12)


@pytest.mark.parametrize("name", ["static_missing.txt", "static_garbled.txt"])
def test_static_power_with_a_lost_current_fails(name):
    currents = [{"i(vvdd_0)": 1.2, "i(vvss_0)": 0.0, "i(vpdn_0)": 1.2, "i(va_0)": 0.95, "i(va_n_0)": 1.2}]
    with pytest.raises(ngspice.SimulationError):
        ch.static_power((CASES / name).read_text(), currents)


# tables

def rows_for(found, delays, lag=0.0):
    """Row results in which each side state of A has its own delay; B and C get fixed ones. Each
    complement crosses lag later than its pin, so the output comes that much sooner after it."""
    rows = {}
    for stimulus in ch.stimuli(found):
        delay = delays.get(stimulus.side, 10e-12) if stimulus.related == "A" else 10e-12
        timing = {}
        for source, shift in ((stimulus.related, 0.0), (stimulus.related + "_N", lag)):
            for pin in ("Y", "Y_N"):
                for kind in ("rise", "fall"):
                    timing[source, pin, kind] = [(delay - shift + load * 1e3, 5e-12 + delay / 10, -1e-15) for load in (1e-15, 2e-15)]
        for slew in (10e-12, 20e-12):
            rows[stimulus, slew] = timing
    return rows


@pytest.mark.parametrize("order", [(30e-12, 20e-12, 25e-12), (20e-12, 25e-12, 30e-12)])
def test_slowest_side_state_is_taken(order):
    cell = and_or()
    found = ch.plan(cell, cell.ports, "1")
    sides = [stimulus.side for stimulus in ch.stimuli(found) if stimulus.related == "A"]
    delays = dict(zip(sides, order))
    capacitance = {pin: [1e-15] for pin in ("A", "A_N", "B", "B_N", "C", "C_N")}
    arcs, _ = ch.collect(found, ch.stimuli(found), rows_for(found, delays), capacitance, (10e-12, 20e-12), (1e-15, 2e-15))
    arc = next(arc for arc in arcs if (arc.pin, arc.related) == ("Y", "A"))
    assert arc.cell_rise[0][0] == pytest.approx(30e-12 + 1e-12)
    assert arc.rise_transition[0][0] == pytest.approx(5e-12 + 3e-12)
    assert arc.sense == "positive_unate"
    complement = next(arc for arc in arcs if (arc.pin, arc.related) == ("Y_N", "A"))
    assert complement.sense == "negative_unate"


@pytest.mark.parametrize("lag", [3e-12, -3e-12])
def test_complement_has_arcs_of_the_opposite_sense_from_its_own_crossing(lag):
    cell = and_or()
    found = ch.plan(cell, cell.ports, "1")
    sides = [stimulus.side for stimulus in ch.stimuli(found) if stimulus.related == "A"]
    delays = dict(zip(sides, (30e-12, 20e-12, 25e-12)))
    capacitance = {pin: [1e-15] for pin in ("A", "A_N", "B", "B_N", "C", "C_N")}
    arcs, _ = ch.collect(found, ch.stimuli(found), rows_for(found, delays, lag), capacitance, (10e-12, 20e-12), (1e-15, 2e-15))
    assert [(arc.pin, arc.related) for arc in arcs if arc.pin == "Y"] == [("Y", "A"), ("Y", "A_N"), ("Y", "B"), ("Y", "B_N"), ("Y", "C"), ("Y", "C_N")]
    senses = {(arc.pin, arc.related): arc.sense for arc in arcs}
    assert (senses["Y", "A_N"], senses["Y_N", "A_N"], senses["Y_N", "B"]) == ("negative_unate", "positive_unate", "negative_unate")
    own = next(arc for arc in arcs if (arc.pin, arc.related) == ("Y", "A"))
    other = next(arc for arc in arcs if (arc.pin, arc.related) == ("Y", "A_N"))
    assert other.cell_rise[0][0] == pytest.approx(own.cell_rise[0][0] - lag)
    assert other.rise_transition == own.rise_transition and other.fall_energy == own.fall_energy


def test_missing_arc_from_the_complement_fails():
    cell = and_or()
    found = ch.plan(cell, cell.ports, "1")
    rows = rows_for(found, {})
    for timing in rows.values():
        timing.pop(("A_N", "Y", "rise"), None)
    capacitance = {pin: [1e-15] for pin in ("A", "A_N", "B", "B_N", "C", "C_N")}
    with pytest.raises(ch.CharacterisationError, match="no rise of Y from A_N"):
        ch.collect(found, ch.stimuli(found), rows, capacitance, (10e-12, 20e-12), (1e-15, 2e-15))


def test_missing_row_fails():
    cell = and_or()
    found = ch.plan(cell, cell.ports, "1")
    rows = rows_for(found, {})
    rows.pop(next(iter(rows)))
    capacitance = {pin: [1e-15] for pin in ("A", "A_N", "B", "B_N", "C", "C_N")}
    with pytest.raises(ch.CharacterisationError, match="no rise of Y"):
        ch.collect(found, ch.stimuli(found), rows, capacitance, (10e-12, 20e-12), (1e-15, 2e-15))


def test_missing_capacitance_fails():
    cell = and_or()
    found = ch.plan(cell, cell.ports, "1")
    with pytest.raises(ch.CharacterisationError, match="no capacitance"):
        ch.collect(found, ch.stimuli(found), rows_for(found, {}), {"A": [1e-15]}, (10e-12, 20e-12), (1e-15, 2e-15))


# a cell with no inputs

def test_tie_has_one_state_and_no_stimulus():
    cell = tie()
    found = ch.plan(cell, cell.ports, SETUP.for_cell(cell.name).legal)
    assert (found.inputs, found.outputs) == ([], ["Y"])
    assert ch.legal_vectors(found) == [()]
    assert ch.stimuli(found) == []
    assert ch.outputs_of(found, ()) == {"Y": 1, "Y_N": 0}
    assert ch.when(found, ()) == "1"


def test_tie_gives_output_pins_and_no_arc():
    cell = tie()
    found = ch.plan(cell, cell.ports, "1")
    arcs, pins = ch.collect(found, [], {}, {}, (10e-12, 20e-12), (1e-15, 2e-15))
    assert (arcs, pins) == ([], [])


def test_legal_naming_pins_the_cell_lacks_fails():
    cell = tie()
    with pytest.raises(ch.CharacterisationError, match="legal names A, A_N, which is no input"):
        ch.plan(cell, cell.ports, SETUP.legal)


def test_tie_is_characterised():
    names = [cell.name for cell in ch.logic_cells(template_module.load())]
    assert names == ["tocml_buf_1", "tocml_tie_1", "tocml_carry2_1", "tocml_dlat_1", "tocml_and2_1", "tocml_xor2_1", "tocml_mux2_1",
                     "tocml_drv_1", "tocml_cmos2cml_1", "tocml_cml2cmos_1"]


def test_tie_static_deck_holds_no_input_source():
    cell, corner = tie(), SETUP.corners["tt"]
    own = SETUP.for_cell(cell.name)
    found = ch.plan(cell, cell.ports, own.legal)
    deck, currents, end = ch.static_deck(own, found, corner, Path("tie.spice"), [()])
    assert end is None
    assert currents == [{"i(vvdd_0)": 1.2, "i(vvss_0)": 0.0, "i(vpdn_0)": 1.2}]
    assert "xdut_0 y_0 y_n_0 vbn_0 pdn_0 vdd_0 vss_0 tocml_tie_1" in deck
    assert "print v(y_0)" in deck and "print v(y_n_0)" in deck
    assert "vvbn_0" not in deck


def constant_levels(name):
    cell = tie()
    found = ch.plan(cell, cell.ports, "1")
    ch.static_levels(SETUP, found, SETUP.corners["tt"], (CASES / name).read_text(), [()])


@pytest.mark.parametrize("name", ["static_tie_ok.txt", "static_tie_near.txt"])
def test_constant_output_at_its_levels_passes(name):
    constant_levels(name)


@pytest.mark.parametrize(
    ("name", "message"),
    [("static_tie_high_zero.txt", "Y_N of tocml_tie_1 .* 0.951 V"), ("static_tie_low_one.txt", "Y of tocml_tie_1 .* 1.149 V")],
)
def test_constant_output_just_past_its_level_fails(name, message):
    with pytest.raises(ch.MeasurementError, match=message):
        constant_levels(name)


@pytest.mark.parametrize("name", ["static_tie_missing.txt", "static_tie_garbled.txt", "static_ok.txt"])
def test_constant_output_lost_by_the_simulator_fails(name):
    with pytest.raises(ngspice.SimulationError, match="no value for v"):
        constant_levels(name)


def test_tie_static_power_is_the_tail_current_times_vdd():
    power, = ch.static_power((CASES / "static_tie_ok.txt").read_text(), [{"i(vvdd_0)": 1.2, "i(vvss_0)": 0.0, "i(vpdn_0)": 1.2}])
    assert power == pytest.approx(1.2 * 1.18725e-4)


def test_fixture_cells_are_the_library_cells_it_names():
    names = {"tocml_buf_1", "tocml_bias_1"}
    assert ch.fixture_cells(IDEAL, names) == []
    assert ch.fixture_cells(SETUP, names) == ["tocml_bias_1"]
    setup = ch.Setup({}, fixture="xbias VBN PDN VDD VSS tocml_bias_1\nxspare VBN PDN VDD VSS tocml_bias_1")
    assert ch.fixture_cells(setup, names) == ["tocml_bias_1"]
    lines = ch.header(SETUP.corners["tt"], Path("/cell.spice"), [Path("/bias.spice")])
    assert lines[1:3] == ['.include "/cell.spice"', '.include "/bias.spice"']


def test_fixture_cell_without_its_netlist_fails(tmp_path):
    setup = ch.Setup({}, fixture="xbias VBN PDN VDD VSS tocml_tie_1")
    known = {"tocml_tie_1": tie()}
    (tmp_path / "tocml_tie_1.spice").write_text(".subckt tocml_tie_1 Y Y_N VBN PDN VDD VSS\n.ends\n")
    assert ch.fixture_netlists(setup, known, lambda cell: tmp_path / f"{cell.name}.spice") == (tmp_path / "tocml_tie_1.spice",)
    with pytest.raises(ch.CharacterisationError, match="tocml_tie_1 has no netlist"):
        ch.fixture_netlists(setup, known, lambda cell: tmp_path / "absent" / f"{cell.name}.spice")


# against a hand calculation

def test_light_load_delay_against_rc(tmp_path):
    """The buffer's delay at the lightest load, from the description's netlist at tt, against 0.69 R C.
    R and C come from a small AC run in the same deck: 1 A of AC current into Y of two static copies,
    one in each input state, gives the node admittance G + j w C at 100 MHz. R is 1 / G with the pair
    device off, and C is the mean of both states, load included."""
    cell, corner = buffer(), SETUP.corners["tt"]
    netlist, bias = tmp_path / "buf.spice", tmp_path / "bias.spice"
    netlist.write_text(ch.schematic_netlist(cell))
    bias.write_text(ch.schematic_netlist(library.get("tocml_bias_1")))
    found = ch.plan(cell, ch.ports_of(netlist, cell.name), SETUP.legal)
    stimulus, = ch.stimuli(found)
    load, line = ch.LOADS[0], ch.timeline(10e-12)

    lines = ["* light load against 0.69 R C", *ch.header(corner, netlist, [bias])]
    lines += ch.copy_lines(SETUP, found, corner, 0, ch.input_waves(SETUP, found, stimulus, line, corner.vdd), load)
    for copy, level in ((1, 0), (2, 1)):
        held = {}
        for pin, value in ch.levels_of(found, (level,)).items():
            volts = ch.rails(SETUP, pin, corner.vdd)[value]
            held[pin] = [(0.0, volts), (1e-9, volts)]
        lines += ch.copy_lines(SETUP, found, corner, copy, held, load)
        lines.append(f"iprobe_{copy} 0 {ch.node('Y', copy)} dc 0 ac 1")
    names = ch.probes(SETUP, found, corner, 1)
    lines += [f".option {ch.OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    lines += [f"tran {ch.STEP / 4:.3g} {line.end:.6g} 0 {ch.STEP:.3g}", f"wrdata waves.txt {' '.join(names)}"]
    lines += ["ac lin 1 100meg 100meg"]
    for copy in (1, 2):
        lines += [f"let g{copy} = real(1 / v(y_{copy}))", f"let b{copy} = imag(1 / v(y_{copy}))", f"print g{copy} b{copy}"]
    lines += ["quit", ".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", tmp_path / "run")

    data = ch.read_waves(tmp_path / "run" / "waves.txt", names, line.end)
    timing, _ = ch.measure_row(SETUP, found, corner, stimulus, line, [load], data)
    admittance = ngspice.values(log, ["g1", "b1", "g2", "b2"])
    resistance = 1 / admittance["g2"]
    capacitance = (admittance["b1"] + admittance["b2"]) / 2 / (2 * math.pi * 100e6)
    expected = 0.69 * resistance * capacitance
    assert 2.5e3 < resistance < 3.5e3
    assert 3e-15 < capacitance < 20e-15

    # this deck gives 1.12 (fall) and 1.29 (rise) times 0.69 R C, and the bounds catch a factor of 2 either way
    for key in (("A", "Y", "rise"), ("A", "Y", "fall"), ("A", "Y_N", "rise"), ("A", "Y_N", "fall")):
        delay = timing[key][0][0]
        assert 0.85 < delay / expected < 1.6, (key, delay, expected)
        # A_N's ramp is centred where A's is, so its own crossing gives the same delay
        assert timing[("A_N", *key[1:])][0][0] == pytest.approx(delay, abs=0.01e-12)

    exchanged = dict(data)
    exchanged["v(y_0)"], exchanged["v(y_n_0)"] = data["v(y_n_0)"], data["v(y_0)"]
    with pytest.raises(ch.MeasurementError, match="its function says"):
        ch.measure_row(SETUP, found, corner, stimulus, line, [load], exchanged)


def test_tie_static_power_against_its_tail_current(tmp_path):
    """The tie's static power at tt, from the description's netlists, against hand figures.
    With the ideal fixture it is VDD times 120 uA, within 10 % because the tail mirrors the diode
    at another drain voltage. With the bias cell as fixture, on a supply of its own, it is VDD times
    0.30 VDD over the 3 kOhm load, within 15 % for the sheet resistance and contacts."""
    cell, corner = tie(), SETUP.corners["tt"]
    netlist, bias = tmp_path / "tie.spice", tmp_path / "bias.spice"
    netlist.write_text(ch.schematic_netlist(cell))
    bias.write_text(ch.schematic_netlist(library.get("tocml_bias_1")))
    found = ch.plan(cell, ch.ports_of(netlist, cell.name), "1")

    ideal, = ch.StaticTask(IDEAL, found, corner, netlist, [()])(tmp_path / "ideal")
    assert ideal == pytest.approx(corner.vdd * 120e-6, rel=0.1)

    own, = ch.StaticTask(SETUP.for_cell(cell.name), found, corner, netlist, [()], (bias,))(tmp_path / "own")
    assert own == pytest.approx(corner.vdd * 0.30 * corner.vdd / 3e3, rel=0.15)


# a cell whose input passes to each output only in some side states

def two_outputs():
    pins = [Pin("A", "input", "A_N"), Pin("B", "input", "B_N"), Pin("C", "input", "C_N"),
            Pin("X", "output", "X_N"), Pin("Z", "output", "Z_N")]
    return Cell(name="tocml_two_1", sites=1, devices=[], pins=pins, function={"X": "A B", "Z": "A C"})


def switching_rows(found, delays):
    """Rows that hold only the outputs that each stimulus switches, as the measurement gives them."""
    rows = {}
    for stimulus in ch.stimuli(found):
        delay = delays.get((stimulus.related, stimulus.side), 10e-12)
        timing = {}
        for source in (stimulus.related, stimulus.related + "_N"):
            for pin in ch.switched(found, stimulus):
                for kind in ("rise", "fall"):
                    timing[source, pin, kind] = [(delay + load * 1e3, 5e-12, -1e-15) for load in (1e-15, 2e-15)]
        for slew in (10e-12, 20e-12):
            rows[stimulus, slew] = timing
    return rows


@pytest.mark.parametrize("both, only_x", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_arc_takes_only_the_side_states_that_pass_it(both, only_x):
    cell = two_outputs()
    found = ch.plan(cell, cell.ports, "1")
    delays = {("A", (("B", 1), ("C", 1))): both, ("A", (("B", 1), ("C", 0))): only_x, ("A", (("B", 0), ("C", 1))): 90e-12}
    capacitance = {pin: [1e-15] for pin in ("A", "A_N", "B", "B_N", "C", "C_N")}
    arcs, _ = ch.collect(found, ch.stimuli(found), switching_rows(found, delays), capacitance, (10e-12, 20e-12), (1e-15, 2e-15))

    x = next(arc for arc in arcs if (arc.pin, arc.related) == ("X", "A"))
    z = next(arc for arc in arcs if (arc.pin, arc.related) == ("Z", "A"))
    assert x.cell_rise[0][0] == pytest.approx(max(both, only_x) + 1e-12)
    assert z.cell_fall[0][0] == pytest.approx(90e-12 + 1e-12)


def test_switched_outputs_follow_the_function():
    cell = two_outputs()
    found = ch.plan(cell, cell.ports, "1")
    switched = {(stimulus.related, stimulus.side): ch.switched(found, stimulus) for stimulus in ch.stimuli(found)}

    assert switched["A", (("B", 1), ("C", 0))] == {"X", "X_N"}
    assert switched["A", (("B", 0), ("C", 1))] == {"Z", "Z_N"}
    assert switched["A", (("B", 1), ("C", 1))] == {"X", "X_N", "Z", "Z_N"}


def test_arc_that_no_legal_side_state_passes_fails():
    cell = two_outputs()
    # with C held at 0, A never reaches Z
    found = ch.plan(cell, cell.ports, "(A ^ A_N) & (B ^ B_N) & (C ^ C_N) & !C")
    capacitance = {pin: [1e-15] for pin in ("A", "A_N", "B", "B_N", "C", "C_N")}
    with pytest.raises(ch.CharacterisationError, match="passes A to Z"):
        ch.collect(found, ch.stimuli(found), switching_rows(found, {}), capacitance, (10e-12, 20e-12), (1e-15, 2e-15))


# a cell that is not unate in its inputs

def exclusive():
    pins = [Pin("A", "input", "A_N"), Pin("B", "input", "B_N"), Pin("Y", "output", "Y_N")]
    return Cell(name="tocml_xor_1", sites=1, devices=[], pins=pins, function={"Y": "A ^ B"})


@pytest.mark.parametrize("low, high", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_non_unate_arc_takes_the_slower_edge_of_its_input(low, high):
    cell = exclusive()
    found = ch.plan(cell, cell.ports, "1")
    delays = {("A", (("B", 0),)): low, ("A", (("B", 1),)): high}
    capacitance = {pin: [1e-15] for pin in ("A", "A_N", "B", "B_N")}
    arcs, _ = ch.collect(found, ch.stimuli(found), switching_rows(found, delays), capacitance, (10e-12, 20e-12), (1e-15, 2e-15))

    senses = {(arc.pin, arc.related): arc.sense for arc in arcs}
    assert set(senses.values()) == {"non_unate"}
    assert len(senses) == 8
    arc = next(arc for arc in arcs if (arc.pin, arc.related) == ("Y", "A"))
    assert arc.cell_rise[0][0] == pytest.approx(30e-12 + 1e-12)
    assert arc.cell_fall[0][0] == pytest.approx(30e-12 + 1e-12)


# fixtures held by sources

def test_held_fixture_drops_the_bias_cell_and_its_supply():
    held = ch.held(SETUP, ["A", "A_N", "Y", "Y_N", "VBN", "PDN", "VDD", "VSS"], {"tocml_bias_1"})
    assert held.fixture == ""
    assert (held.levels, held.bias, held.legal) == (SETUP.levels, SETUP.bias, SETUP.legal)


def test_held_fixture_keeps_what_the_bias_cell_does_not_feed():
    setup = ch.Setup({}, fixture="ebias bias_vdd VSS VDD VSS 1\nxbias VBN PDN bias_vdd VSS tocml_bias_1\n"
                                 "xterm Y Y_N VBN PDN VDD VSS tocml_term_1\nrfeed inner VBN 10k\nvinner inner 0 0.5")
    held = ch.held(setup, ["Y", "Y_N", "VBN", "PDN", "VDD", "VSS"], {"tocml_bias_1"})
    assert held.fixture.splitlines() == ["xterm Y Y_N VBN PDN VDD VSS tocml_term_1", "rfeed inner VBN 10k", "vinner inner 0 0.5"]


def test_held_fixture_without_a_bias_cell_is_unchanged():
    assert ch.held(IDEAL, ["VBN", "VSS"], {"tocml_bias_1"}).fixture == IDEAL.fixture


# parallel fingers

def merged_devices(text):
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sg13_lv_nmos" in words:
            devices[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return devices


def test_parallel_fingers_become_one_device_with_m():
    devices = merged_devices(ch.merge_fingers((CASES / "fingers.spice").read_text()))
    nodes, sizes = devices["X0"]
    assert sorted([nodes[0], nodes[2]]) == ["Y", "tail"] and sizes["m"] == "2" and sizes["as"] == sizes["ad"] == "0.38p"
    assert devices["X5"][1]["m"] == "3"


def test_finger_turned_round_joins_with_its_drain_and_source_sizes_exchanged():
    devices = merged_devices(ch.merge_fingers((CASES / "fingers.spice").read_text()))
    nodes, sizes = devices["X2"]
    assert sizes["m"] == "2"
    big = "ad" if nodes[0] == "Y" else "as"
    assert sizes[big] == "0.68p" and sizes["pd" if big == "ad" else "ps"] == "4.68u"


def test_fingers_of_other_sizes_or_unknown_parameters_stay_apart():
    devices = merged_devices(ch.merge_fingers((CASES / "fingers.spice").read_text()))
    assert devices["X4"][1]["w"] == "1u" and devices["X4"][1]["m"] == "1"
    # sa is no size that the merge knows to be symmetric, so the turned tail finger is not joined
    assert devices["X7"][1]["m"] == "1" and devices["X8"][1]["m"] == "1"
    assert set(devices) == {"X0", "X2", "X4", "X5", "X7", "X8"}


def test_lines_other_than_kit_transistors_are_kept():
    text = ch.merge_fingers((CASES / "fingers.spice").read_text())
    assert "XR1 VDD Y VSS rppd w=0.5u l=5u" in text and "XR2 VDD Y VSS rppd w=0.5u l=5u" in text
    assert "C0 Y VSS 1.5f" in text and text.splitlines()[1].startswith(".subckt fingers")


def test_garbled_device_line_fails():
    with pytest.raises(ch.CharacterisationError, match="cannot read the device line"):
        ch.merge_fingers("X0 Y A tail VSS sg13_lv_nmos w=2u 0.13u\n")


def test_merged_netlist_names_its_source(tmp_path):
    path = ch.merged(CASES / "fingers.spice", tmp_path)
    assert path.read_text().startswith("* tests/cases/fingers.spice with its parallel fingers joined")
    with pytest.raises(ch.CharacterisationError, match="does not exist"):
        ch.merged(tmp_path / "absent.spice", tmp_path / "out")


# settling

def test_settling_grows_with_the_heaviest_load_past_its_floor():
    floor_load = ch.SETTLE / (ch.SETTLE_TAU * ch.LOAD_OHMS)
    assert ch.settling([floor_load * 0.99]) == ch.SETTLE
    assert ch.settling([floor_load * 1.01, 2e-15]) == pytest.approx(ch.SETTLE * 1.01)
    assert ch.settling([2e-15, floor_load * 1.01]) == pytest.approx(ch.SETTLE * 1.01)
    line = ch.timeline(60e-12, [160e-15])
    assert line.starts[1] - line.starts[0] == pytest.approx(line.ramp + ch.SETTLE_TAU * ch.LOAD_OHMS * 160e-15)


def test_loads_that_settle_within_the_floor_share_a_deck_apart_from_the_heavier():
    floor_load = ch.SETTLE / (ch.SETTLE_TAU * ch.LOAD_OHMS)
    assert ch.load_groups([floor_load * 1.01, 2e-15, floor_load]) == ((2e-15, floor_load), (floor_load * 1.01,))
    assert ch.load_groups([10e-15, 2e-15]) == ((2e-15, 10e-15),)
    assert ch.load_groups([160e-15]) == ((160e-15,),)
    assert sum(ch.load_groups(ch.LOADS), ()) == tuple(sorted(ch.LOADS))
