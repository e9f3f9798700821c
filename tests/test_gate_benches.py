from pathlib import Path
from string import Template

import pytest

from benches import margin, runner, width_study
from tocml import ngspice

CASES = Path(__file__).parent / "cases"
STAND_INS = ("fake_buf.sp", "fake_carry2.sp", "fake_dlat.sp", "fake_gates.sp")
FAKE = Template("".join((CASES / name).read_text() for name in STAND_INS))
GATES = ("and2", "xor2", "mux2")
LEVELS = {"y_high": 0.01, "y_low": 0.31, "yn_high": 0.01, "yn_low": 0.31, "y_tau": "20p", "yn_tau": "20p"}
LEVELS |= {f"{net}_{level}": value for net in ("w", "wn", "v", "vn") for level, value in (("low", 0.3), ("high", 0.0), ("tau", "20p"))}
LEVELS |= {"q_low": 0.3, "q_high": 0.0, "qn_low": 0.3, "qn_high": 0.0, "q_leak": 0}
LEVELS |= {f"{cell}_{net}_{level}": value for cell in (*GATES, "cmos2cml") for net in ("y", "yn")
           for level, value in (("low", 0.3), ("high", 0.0))}
FIGURES = [f"{cell}_{name}" for cell in GATES for name in ("mv", "high_mv", "tail_ua")]


def swing(folder, netlist=None, **changes):
    netlist = netlist if netlist is not None else FAKE.substitute(LEVELS | changes)
    log = runner.simulate(runner.BENCHES / "swing.sp", folder, **runner.corners()["tt"], netlist=netlist,
                          params={"with_latch": 0})
    return runner.figures(log, FIGURES)


# the swing deck's gate figures, on behavioural gates

@pytest.mark.parametrize("lower", [("y", "yn", "y"), ("yn", "y", "yn")])
def test_gate_swing_is_the_lesser_net(tmp_path, lower):
    drops = dict(zip(GATES, (0.29, 0.28, 0.27)))
    found = swing(tmp_path, **{f"{cell}_{net}_low": drops[cell] for cell, net in zip(GATES, lower)})

    for cell in GATES:
        assert found[f"{cell}_mv"] == pytest.approx(1000 * drops[cell], abs=0.05), cell


@pytest.mark.parametrize("first, second", [("y", "yn"), ("yn", "y")])
def test_gate_high_level_is_the_lower_high_just_past_the_limits(tmp_path, first, second):
    highs = {f"{cell}_{first}_high": 0.0505 for cell in GATES} | {f"{cell}_{second}_high": 0.02 for cell in GATES}
    found = swing(tmp_path, **highs)

    for cell in GATES:
        assert found[f"{cell}_high_mv"] == pytest.approx(50.5, abs=0.05), cell
        assert found[f"{cell}_mv"] == pytest.approx(249.5, abs=0.05), cell


def test_a_gate_with_its_output_exchanged_swings_negative(tmp_path):
    exchanged = {f"{cell}_{net}_{level}": value for cell in GATES for net in ("y", "yn")
                 for level, value in (("low", 0.0), ("high", 0.3))}
    found = swing(tmp_path, **exchanged)

    for cell in GATES:
        assert found[f"{cell}_mv"] == pytest.approx(-300.0, abs=0.05), cell


def test_a_missing_gate_fails_the_deck(tmp_path):
    netlist = FAKE.substitute(LEVELS).replace(".subckt tocml_xor2_1", ".subckt tocml_other_1")
    with pytest.raises(ngspice.SimulationError):
        swing(tmp_path, netlist)


# the margin script's gates

def printed(swings=(290, 290, 290), highs=(15, 15, 15)):
    return "".join(f"{cell}_mv = {swing}\n{cell}_high_mv = {high}\n" for cell, swing, high in zip(GATES, swings, highs))


@pytest.mark.parametrize("swings, highs", [((280, 270, 260), (12, 22, 32)), ((260, 270, 280), (32, 22, 12))])
def test_levels_read_each_gate_on_its_own(tmp_path, swings, highs):
    found = margin.levels("", margin.CASES["slow"], tmp_path, cells=GATES,
                          simulate=lambda *args, **options: printed(swings, highs))

    assert found == {cell: {"swing_mv": swing, "high_mv": high, "lost": 0} for cell, swing, high in zip(GATES, swings, highs)}


@pytest.mark.parametrize("log", ["", printed().replace("xor2_mv", "xor2_mw"), printed().replace("mux2_high_mv = 15", "mux2_high_mv = 1.5e+1x"),
                                 printed().replace("and2_mv = 290", "and2_mv = nan"), printed() + "and2_high_mv = 15\n"])
def test_levels_refuse_a_missing_or_garbled_gate_figure(tmp_path, log):
    with pytest.raises(ngspice.SimulationError):
        margin.levels("", margin.CASES["slow"], tmp_path, cells=GATES, simulate=lambda *args, **options: log)


def test_gates_leave_the_latch_out_and_take_the_worst_of_each_gate(tmp_path):
    seen = []

    def simulate(deck, folder, process, vdd, temp, res, netlist, mismatch, seed, params):
        seen.append(params["with_latch"])
        # seed 4 is the AND2's worst and seed 6 the MUX2's, each in the swing and in the high level
        swings = (260 if seed == 4 else 290, 285, 255 if seed == 6 else 290)
        highs = (45 if seed == 4 else 15, 20, 48 if seed == 6 and process == "ss" else 15)
        return printed(swings, highs)

    found = margin.measure("", tmp_path, samples=7, jobs=2, simulate=simulate, cells=GATES)

    assert set(seen) == {0}
    assert set(found) == set(GATES)
    assert (found["and2"]["low_supply_mismatch_mv"], found["and2"]["mismatch_high_mv"]) == (260, 45)
    assert (found["xor2"]["slow_mismatch_mv"], found["xor2"]["mismatch_high_mv"]) == (285, 20)
    assert (found["mux2"]["slow_mismatch_mv"], found["mux2"]["slow_mismatch_high_mv"]) == (255, 48)
    assert found["mux2"]["hot_mismatch_high_mv"] == 15
    assert "hold_failures" not in found["mux2"]


@pytest.mark.parametrize("cells, prefixed", [(["and2", "xor2", "mux2"], True), (["mux2"], False), (["xor2", "xor2"], False)])
def test_margin_names_each_cell_where_it_judges_more_than_one(monkeypatch, tmp_path, capsys, cells, prefixed):
    def measure(netlist, folder, samples, jobs, cells):
        return {cell: {"slow_mismatch_mv": 280.0 + index} for index, cell in enumerate(cells)}

    monkeypatch.setattr(margin, "measure", measure)
    monkeypatch.setattr(margin, "netlist_of", lambda bench, args: ("", tmp_path))
    code = margin.main(["--cell", *cells, "--bench", "gates"])
    lines = capsys.readouterr().out.splitlines()

    assert code == 0
    if prefixed:
        assert lines == ["and2_slow_mismatch_mv = 280", "xor2_slow_mismatch_mv = 281", "mux2_slow_mismatch_mv = 282"]
    else:
        assert lines == ["slow_mismatch_mv = 280"]


def test_margin_fails_when_a_gate_is_not_printed(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(margin, "netlist_of", lambda bench, args: ("", tmp_path))
    monkeypatch.setattr(runner, "simulate", lambda *args, **options: printed().replace("mux2_mv", "mux2_swing"))

    assert margin.main(["--cell", "and2", "xor2", "mux2", "--bench", "gates", "--samples", "1", "--jobs", "1"]) == 1
    assert "mux2_mv" in capsys.readouterr().err


# the width study's gates

def passing(**changes):
    figures = {name: (300.0 if kind == "min" else 20.0) for name, (kind, bound) in width_study.BOUNDS.items()}
    return figures | changes


@pytest.mark.parametrize("cell, failing, code", [
    ("and2", (), 0), ("and2", (8.0,), 1), ("and2", (8.0, 12.0, 16.0), 1),
    ("xor2", (8.0,), 0), ("xor2", (), 0), ("xor2", (8.0, 12.0), 1),
    ("mux2", (8.0,), 0), ("mux2", (), 0), ("mux2", (8.0, 12.0, 16.0), 1),
])
def test_study_holds_each_gate_to_its_template_item(monkeypatch, tmp_path, capsys, cell, failing, code):
    # the template draws the AND2 at 8 um and the XOR2 and the MUX2 at 12 um; the other gates pass as drawn
    drawn = {"and2": 8.0, "xor2": 12.0, "mux2": 12.0}

    def measure(netlist, folder, samples, jobs):
        width = float(Path(folder).name.removeprefix("w"))
        found = {other: passing(slow_mv=200.0) if width < drawn[other] else passing() for other in GATES}
        found[cell] = passing(hot_mismatch_high_mv=50.01) if width in failing else passing()
        return found | {"carry2": passing(slow_mv=200.0) if width < 12.0 else passing(),
                        "dlat": passing(hold_failures=1) if width < 12.0 else passing(hold_failures=0)}

    monkeypatch.setattr(margin, "measure", measure)
    monkeypatch.setattr(width_study, "netlist", lambda width=None: "")

    assert width_study.main(["--folder", str(tmp_path), "--jobs", "1"]) == code
    out = capsys.readouterr().out
    assert f"{cell}_w8_misses = {int(8.0 in failing)}" in out


# the XOR2 and the MUX2 are drawn with the carry cell's item, which is judged by all three together
@pytest.mark.parametrize("passing_at_8, code", [((), 0), (("mux2",), 0), (("xor2", "mux2"), 0),
                                                (("carry2", "xor2"), 0), (("carry2", "xor2", "mux2"), 1)])
def test_study_judges_a_shared_item_by_every_cell_drawn_with_it(monkeypatch, tmp_path, capsys, passing_at_8, code):
    def measure(netlist, folder, samples, jobs):
        width = float(Path(folder).name.removeprefix("w"))
        found = {cell: passing() if width >= 12.0 or cell in passing_at_8 else passing(low_supply_mismatch_mv=249.99)
                 for cell in ("carry2", "xor2", "mux2")}
        return found | {"and2": passing(), "dlat": passing(hold_failures=0 if width >= 12.0 else 1)}

    monkeypatch.setattr(margin, "measure", measure)
    monkeypatch.setattr(width_study, "netlist", lambda width=None: "")

    assert width_study.main(["--folder", str(tmp_path), "--jobs", "1"]) == code
    captured = capsys.readouterr()
    assert f"stacked_pair_w_narrowest_um = {8 if code else 12}" in captured.out
    if code:
        assert "carry2 and xor2 and mux2 is 8 um" in captured.err


@pytest.mark.parametrize("lost, message", [("low_supply_mismatch_mv", "low_supply_mismatch_mv"), (None, "no figures of xor2")])
def test_study_fails_when_a_gate_lacks_its_figures(monkeypatch, tmp_path, capsys, lost, message):
    def measure(netlist, folder, samples, jobs):
        found = {cell: passing() for cell in ("carry2", *GATES)} | {"dlat": passing(hold_failures=0)}
        if lost:
            del found["xor2"][lost]
        else:
            del found["xor2"]
        return found

    monkeypatch.setattr(margin, "measure", measure)
    monkeypatch.setattr(width_study, "netlist", lambda width=None: "")

    assert width_study.main(["--folder", str(tmp_path), "--jobs", "1"]) == 1
    assert message in capsys.readouterr().err


def test_study_netlist_draws_the_gates_at_the_width_studied():
    netlist = width_study.netlist(16.0)

    for cell in GATES:
        body = netlist.split(f".SUBCKT tocml_{cell}_1")[1].split(".ENDS")[0]
        widths = {line.split("w=")[1].split()[0] for line in body.splitlines() if " l=130n" in line}
        assert widths == {"16u"}, cell
