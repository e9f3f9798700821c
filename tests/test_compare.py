import json
import math
import re
import tomllib
from pathlib import Path

import pytest

from benches import compare, runner
from tocml import ROOT, characterise, liberty, ngspice

CASES = Path(__file__).parent / "cases"
KIT = ngspice.KIT / "libs.ref" / "sg13g2_stdcell"
BUF = compare.PAIRS[0]
PS = 1e-12


# the slowest arc

def test_worst_takes_the_greater_delay_in_either_order():
    assert compare.worst({"A rise": 40 * PS, "A fall": 45 * PS}) == ("A fall", 45 * PS)
    assert compare.worst({"A fall": 45 * PS, "A rise": 40 * PS}) == ("A fall", 45 * PS)


def test_worst_takes_a_delay_just_after_the_input_and_refuses_one_at_it():
    assert compare.worst({"A rise": 1e-18}) == ("A rise", 1e-18)
    with pytest.raises(compare.CompareError):
        compare.worst({"A rise": 40 * PS, "A fall": 0.0})


@pytest.mark.parametrize("delay", [-5 * PS, math.nan, math.inf])
def test_worst_refuses_a_delay_that_is_no_time(delay):
    with pytest.raises(compare.CompareError):
        compare.worst({"A rise": 40 * PS, "A fall": delay})


def test_worst_refuses_no_arcs():
    with pytest.raises(compare.CompareError):
        compare.worst({})


# the equal-power rate

def test_crossover_by_hand():
    # 146.65 uW of the CML buffer against 13.09 fJ a transition and 0.09 nW of leakage:
    # (146.65e-6 - 0.09e-9) / 13.09e-15 = 11.20 GHz
    assert compare.crossover(146.65e-6, 0.09e-9, 13.09e-15) == pytest.approx(11.20e9, rel=1e-3)


def test_crossover_counts_every_transition_of_a_bit():
    one = compare.crossover(291.5e-6, 0.25e-9, 14.57e-15, 1)

    assert compare.crossover(291.5e-6, 0.25e-9, 14.57e-15, 2) == pytest.approx(one / 2)


def test_crossover_just_above_the_leakage_and_at_it():
    assert compare.crossover(1.000001e-6, 1e-6, 1e-15) > 0
    with pytest.raises(compare.CompareError):
        compare.crossover(1e-6, 1e-6, 1e-15)
    with pytest.raises(compare.CompareError):
        compare.crossover(1e-6, 2e-6, 1e-15)


def test_crossover_needs_energy():
    assert compare.crossover(1e-4, 1e-10, 1e-21) > 0
    with pytest.raises(compare.CompareError):
        compare.crossover(1e-4, 1e-10, 0.0)
    with pytest.raises(compare.CompareError):
        compare.crossover(1e-4, 1e-10, 1e-15, 0)


@pytest.mark.parametrize("figures", [(math.nan, 1e-10, 1e-15), (1e-4, -1e-10, 1e-15), (1e-4, 1e-10, math.inf)])
def test_crossover_refuses_what_is_no_power(figures):
    with pytest.raises(compare.CompareError):
        compare.crossover(*figures)


# the kit cell's energy

def energy_of(charges, leakage=0.0):
    pair = compare.Pair("kit", "tocml_buf_1", "sg13g2_buf_1", 1, 1, (), compare.EDGE_WINDOWS, compare.EDGE_STOP, ("kit",), (), "kit")
    copy = compare.Copy("kit", "sg13g2_buf_1", {"A": compare.DATA}, "A", compare.DATA.edges, ("X",))
    return compare.energy(pair, copy, {f"kit_q{index}": -charge for index, charge in enumerate(charges)}, 1.0, leakage)


@pytest.mark.parametrize("charges", [(20e-15, -1e-15), (-1e-15, 20e-15)])
def test_energy_takes_a_window_that_returns_charge_in_either_order(charges):
    assert energy_of(charges) == pytest.approx(9.5e-15)


def test_energy_needs_a_positive_mean_over_its_windows():
    assert energy_of((1.001e-15, -1e-15)) > 0
    with pytest.raises(compare.CompareError, match="no positive mean"):
        energy_of((1e-15, -1e-15))
    with pytest.raises(compare.CompareError, match="no positive mean"):
        energy_of((20e-15, 1e-15), leakage=3e-5)


def test_energy_refuses_a_window_that_is_no_number():
    with pytest.raises(compare.CompareError, match="window 1"):
        energy_of((20e-15, math.nan))


# the simulator's output

def test_readings_take_an_integral_with_its_bounds():
    log = "kit_q0              =  -1.53743e-14 from=  2.50000e-10 to=  7.50000e-10\n"

    assert compare.readings(log, ["kit_q0"]) == {"kit_q0": -1.53743e-14}


@pytest.mark.parametrize("log", [
    "cml_y_t1 = 8.6e-10\n",
    "cml_y_t0 = 3.6e-10\ncml_y_t0 = 3.7e-10\n",
    "cml_y_t0 = failed\n",
    "cml_y_t0 = 3.6e-10 at= 1e-9 more\n",
    "",
], ids=["missing", "repeated", "garbled", "trailing", "empty"])
def test_readings_refuse_a_missing_repeated_or_garbled_value(log):
    with pytest.raises(compare.CompareError):
        compare.readings(log, ["cml_y_t0"])


def test_buffer_figures_from_a_logged_run():
    values = compare.readings((CASES / "compare_buf.txt").read_text(), [
        name for copy in BUF.copies for name in compare.names(BUF, copy)] + compare.leakage_names(BUF))
    ramp = liberty.ramp_length(compare.SLEW)
    figures = compare.pair_figures(BUF, values, 1.2, (0.95, 1.15), ramp, {"tocml_buf_1": 61.69, "sg13g2_buf_1": 7.2576})

    # hand figures from the log: the CML copy draws 122.21 uA, and the kit copy's charge of
    # 15.374 fC and 6.447 fC in its two windows gives (15.374 + 6.447) / 2 * 1.2 V = 13.09 fJ
    assert figures["static_uw"] == pytest.approx(122.21 * 1.2, rel=1e-3)
    assert figures["kit_energy_fj"] == pytest.approx(13.09, rel=2e-3)
    assert figures["crossover_ghz"] == pytest.approx(122.21e-6 * 1.2 / 13.09e-15 / 1e9, rel=2e-3)
    # Y rises 367.14 - 325 ps after the input's midpoint at 300 + 25 ps
    assert figures["delay_ps"] == pytest.approx(367.138 - 325, abs=0.01)
    assert figures["delay_arc"] == "cml: A rise to Y rise"
    assert figures["ratio"] == pytest.approx(figures["delay_ps"] / figures["kit_delay_ps"])


GATES = {"and2": (96.5853, "cml_b: B fall to Y_N rise", 0.981704), "xor2": (126.967, "cml_b1: B fall to Y_N fall", 0.987443),
         "mux2": (127.092, "cml_s10: S fall to Y_N fall", 0.723324)}


def gate_figures(name, change=None):
    """The figures of a gate's pair from its logged run at tt, with change(values) applied first."""
    pair = next(pair for pair in compare.PAIRS if pair.name == name)
    log = (CASES / f"compare_{name}_tt.txt").read_text()
    values = compare.readings(log, [name for copy in pair.copies for name in compare.names(pair, copy)] + compare.leakage_names(pair))
    if change:
        change(values)
    areas = {pair.cell: 174.18, pair.kit: 14.52}
    return compare.pair_figures(pair, values, 1.2, (0.95, 1.15), liberty.ramp_length(compare.SLEW), areas)


@pytest.mark.parametrize("name", sorted(GATES))
def test_gate_figures_from_a_logged_run(name):
    delay, arc, ratio = GATES[name]
    figures = gate_figures(name)

    # the bench printed these figures from the same run
    assert figures["delay_ps"] == pytest.approx(delay, rel=1e-5)
    assert figures["delay_arc"] == arc
    assert figures["ratio"] == pytest.approx(ratio, rel=1e-5)


@pytest.mark.parametrize("name, slow, other", [("xor2", "cml_b0", "cml_b1"), ("xor2", "cml_b1", "cml_b0"),
                                               ("mux2", "cml_s01", "cml_s10"), ("mux2", "cml_s10", "cml_s01")])
def test_gate_delay_is_the_slower_level_of_the_other_inputs(name, slow, other):
    def delay(values):
        # the slow copy's Y crosses 100 ps late at the input's rising edge
        values[f"{slow}_y_t0"] += 100 * PS

    figures = gate_figures(name, delay)

    assert figures["delay_arc"].startswith(f"{slow}: ")
    assert figures["arcs_ps"][figures["delay_arc"]] == pytest.approx(max(figures["arcs_ps"].values()))
    assert max(value for arc, value in figures["arcs_ps"].items() if arc.startswith(other)) < figures["delay_ps"] - 50


@pytest.mark.parametrize("line", ["cml_b1_y_n_t1", "kit_b0_x_l1", "kit_b1_q0", "i(vsupply_leak3)"])
def test_gate_log_with_a_missing_line_fails(line):
    log = (CASES / "compare_xor2_tt.txt").read_text()
    pair = next(pair for pair in compare.PAIRS if pair.name == "xor2")
    lines = [text for text in log.splitlines() if not text.startswith(f"{line} ")]
    assert len(lines) == len(log.splitlines()) - 1

    with pytest.raises(compare.CompareError, match="no value"):
        compare.readings("\n".join(lines), [name for copy in pair.copies for name in compare.names(pair, copy)] + compare.leakage_names(pair))


def test_gate_log_with_a_garbled_or_stuck_output_fails():
    def garble(values):
        values["cml_s01_y_t0"] = math.nan

    def stick(values):
        values["kit_s10_x_l1"] = values["kit_s10_x_l0"]

    with pytest.raises(compare.CompareError, match="not a time"):
        gate_figures("mux2", garble)
    with pytest.raises(compare.CompareError, match="no full transition"):
        gate_figures("mux2", stick)


def test_an_output_that_stops_short_of_its_level_fails():
    copy = BUF.copies[0]
    values = {"cml_y_l0": 0.95, "cml_y_l1": 1.15, "cml_y_l2": 0.95, "cml_y_t0": 360e-12, "cml_y_t1": 860e-12,
              "cml_y_n_l0": 1.15, "cml_y_n_l1": 0.95, "cml_y_n_l2": 1.15, "cml_y_n_t0": 360e-12, "cml_y_n_t1": 860e-12}

    assert len(compare.delays(BUF, copy, values, (0.95, 1.15), 50 * PS)) == 4
    with pytest.raises(compare.CompareError, match="no full transition"):
        compare.delays(BUF, copy, values | {"cml_y_l1": 1.1499}, (0.95, 1.15), 50 * PS)


# a second source: the kit's own Liberty

@pytest.fixture(scope="module")
def kit_library():
    return liberty.read(KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


def kit_schematic(cell):
    text = (KIT / "cdl" / "sg13g2_stdcell.cdl").read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b", text)
    assert found, cell
    return re.sub(r"(?im)^(m\S*\s)", r"X\1", found.group(0))


def test_kit_buffer_against_its_liberty(tmp_path, kit_library):
    # the table point nearest to 30 ps and 10 fF, taking the load on a log scale: 18.6 ps and 23.4 fF.
    # the unit stage runs before extraction, so the kit's schematic stands in for its layout, which
    # adds about 1 fF on X
    library = kit_library
    timing = library.first("cell", "sg13g2_buf_1").first("pin", "X").first("timing")
    slews, loads, _ = liberty.table(library, timing.first("cell_rise"), "sg13g2_buf_1")
    slew, load = slews.index(0.0186), loads.index(0.0234)

    kit = BUF.copies[1]
    pair = compare.Pair("kit_buf", "sg13g2_buf_1", "sg13g2_buf_1", 1, 1, (kit,), compare.EDGE_WINDOWS,
                        compare.EDGE_STOP, ("kit",), ({"A": 0},), "kit_buf")
    corner = runner.corners()["tt"]
    header = runner.header(corner["process"], corner["vdd"], corner["temp"], corner["res"])
    netlist = kit_schematic("sg13g2_buf_1")
    ramp = liberty.ramp_length(18.6e-12)
    text = runner.compose(compare.deck(pair, netlist, 1.2, (0.0, 1.2), ramp, load=23.4e-15), netlist, header, {})
    values = compare.readings(ngspice.run(text, tmp_path), compare.names(pair, kit) + compare.leakage_names(pair))
    found = compare.delays(pair, kit, values, (0.12, 1.08), ramp)

    for kind, arc in (("cell_rise", "kit: A rise to X rise"), ("cell_fall", "kit: A fall to X fall")):
        table_ps = liberty.table(library, timing.first(kind), kind)[2][slew][load] * 1e3
        assert 0.85 * table_ps < found[arc] / PS < 1.1 * table_ps, kind

    # the Liberty's internal energy leaves out the load, which takes C V2 on a rising output
    power = library.first("cell", "sg13g2_buf_1").first("pin", "X").first("internal_power")
    internal = [liberty.table(library, power.first(kind), kind)[2][slew][load] * 1e-12 for kind in ("rise_power", "fall_power")]
    hand = 23.4e-15 * 1.2 ** 2 / 2 + sum(internal) / 2
    assert 0.85 * hand < compare.energy(pair, kit, values, 1.2, -values["i(vsupply_leak0)"]) < 1.15 * hand


def test_areas_of_the_kit_lef_equal_its_liberty(kit_library):
    for pair in compare.PAIRS:
        stated = float(kit_library.first("cell", pair.kit).attributes["area"])
        assert compare.lef_area(compare.KIT_LEF, pair.kit) == pytest.approx(stated, rel=1e-4), pair.kit


def test_area_of_a_missing_macro_fails():
    with pytest.raises(compare.CompareError):
        compare.lef_area(compare.KIT_LEF, "sg13g2_nokit_1")
    with pytest.raises(compare.CompareError):
        compare.lef_area(CASES / "no_such.lef", "sg13g2_buf_1")


# the cells compared

def test_every_built_cell_with_a_neighbour_is_compared():
    assert [pair.name for pair in compare.built({"tocml_buf_1", "tocml_tie_1", "tocml_dlat_1"})] == ["buf", "dlat"]
    assert [pair.name for pair in compare.built({"tocml_mux2_1", "tocml_xor2_1", "tocml_and2_1"})] == ["and2", "xor2", "mux2"]


def test_pairs_of_the_carry_cell_move_every_input_once():
    carry = next(pair for pair in compare.PAIRS if pair.cell == "tocml_carry2_1")

    assert sorted(copy.moving for copy in carry.copies if copy.cml) == ["A0", "A1", "B0", "B1"]
    assert sorted(copy.moving for copy in carry.copies if not copy.cml) == ["A1", "A2", "B1"]


FUNCTIONS = {
    "and2": lambda levels: levels["A"] & levels["B"],
    "xor2": lambda levels: levels["A"] ^ levels["B"],
    "mux2": lambda levels: levels["A1"] if levels["S"] else levels["A0"],
}


@pytest.mark.parametrize("name", sorted(FUNCTIONS))
def test_gates_move_each_input_both_ways_where_it_is_binate(name):
    pair = next(pair for pair in compare.PAIRS if pair.name == name)
    senses = {}
    for copy in pair.copies:
        held = {pin: wave.start for pin, wave in copy.inputs.items()}
        low, high = (FUNCTIONS[name](held | {copy.moving: level}) for level in (0, 1))
        assert low != high, copy.name
        senses.setdefault((copy.cml, copy.moving), set()).add("positive" if high else "negative")

    binate = {"and2": set(), "xor2": {"A", "B"}, "mux2": {"S"}}[name]
    assert {pin for (_, pin), found in senses.items() if len(found) == 2} == binate
    assert {cml for cml, _ in senses} == {True, False}


# the report

def record(corner, **changes):
    figures = {"cell": "tocml_buf_1", "kit": "sg13g2_buf_1", "kit_count": 1, "transitions": 1,
               "delay_ps": 42.1, "delay_arc": "cml: A rise to Y rise", "kit_delay_ps": 77.7,
               "kit_delay_arc": "kit: A fall to X fall", "ratio": 0.542, "area_um2": 61.69, "kit_area_um2": 7.26,
               "static_ua": 122.2, "static_uw": 146.7, "kit_leakage_nw": 0.093, "kit_energy_fj": 13.1,
               "crossover_ghz": 11.2} | changes
    return {"corner": corner, "vdd": 1.2, "temp": 25, "netlists": "signoff", "revision": "abc1234",
            "pairs": {"buf": figures}}


def write(folder, corner, content):
    path = Path(folder) / f"{corner}.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_report_has_a_row_for_each_corner(tmp_path):
    for corner in compare.CORNERS:
        write(tmp_path, corner, record(corner))
    compare.write_report(tmp_path / "compare.md", tmp_path)
    text = (tmp_path / "compare.md").read_text()

    assert "Generated by" in text
    rows = [line for line in text.splitlines() if line.startswith("| tocml_buf_1 | sg13g2_buf_1 |")]
    assert [row.split("|")[3].strip() for row in rows] == ["tt", "ss"]
    assert "| 42.1 | 77.7 | 0.54 |" in rows[0]


def test_report_fails_without_a_corner(tmp_path):
    write(tmp_path, "tt", record("tt"))
    with pytest.raises(compare.CompareError, match="corner ss"):
        compare.write_report(tmp_path / "compare.md", tmp_path)
    assert not (tmp_path / "compare.md").exists()


@pytest.mark.parametrize("content", [
    "{\"corner\": \"ss\", ",
    record("tt"),
    record("ss", crossover_ghz=0.0),
    record("ss", delay_ps=None),
    record("ss", kit_energy_fj="13.1"),
    record("ss", ratio=math.nan),
    {"corner": "ss", "vdd": 1.08, "temp": 125, "pairs": {}},
], ids=["garbled", "other corner", "zero", "null", "text", "nan", "no pairs"])
def test_report_refuses_a_garbled_or_incomplete_corner(tmp_path, content):
    write(tmp_path, "tt", record("tt"))
    write(tmp_path, "ss", content)
    with pytest.raises(compare.CompareError):
        compare.write_report(tmp_path / "compare.md", tmp_path)


def test_report_refuses_corners_that_compare_other_cells(tmp_path):
    write(tmp_path, "tt", record("tt"))
    other = record("ss")
    other["pairs"]["dlat"] = other["pairs"]["buf"] | {"cell": "tocml_dlat_1", "kit": "sg13g2_dlhq_1"}
    write(tmp_path, "ss", other)
    with pytest.raises(compare.CompareError):
        compare.write_report(tmp_path / "compare.md", tmp_path)


# signoff's configurations

def test_signoff_gives_the_bench_every_cell_it_compares():
    config = tomllib.loads((ROOT / "signoff" / "tocml.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "compare")

    assert {pair.cell for pair in compare.PAIRS} | {compare.BIAS} <= set(bench["cell"])


def test_kit_configuration_lists_every_neighbour():
    listed = tomllib.loads((ROOT / "signoff" / "kit.toml").read_text())["library"]["cells"]

    assert {pair.kit for pair in compare.PAIRS} <= set(listed)
