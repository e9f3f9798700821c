import re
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


# a cell left out of the deck is not placed, so a cell that would short the supply runs, and none of its figures
# is printed. ngspice still expands it, so the netlist must hold it
LEFT_OUT = {"with_carry2": ("carry2",), "with_latch": ("dlat",), "with_and2": ("and2",), "with_xor2": ("xor2",),
            "with_mux2": ("mux2",), "with_others": ("buf", "tie", "cmos2cml", "cml2cmos")}
OWN_FIGURES = {"carry2": "carry2_w_mv", "dlat": "dlat_mv", "and2": "and2_mv", "xor2": "xor2_mv", "mux2": "mux2_mv",
               "buf": "buf_mv", "tie": "tie_mv", "cmos2cml": "cmos2cml_mv", "cml2cmos": "cml2cmos_high_v"}


def shorted(netlist, cells):
    for cell in cells:
        pattern = rf"(?ims)^(\.subckt tocml_{cell}_1 [^\n]*\n).*?^(\.ends\b[^\n]*)$"
        assert re.search(pattern, netlist), cell
        netlist = re.sub(pattern, r"\1vshort VDD VSS 0\n\2", netlist)
    return netlist


@pytest.mark.parametrize("param", list(LEFT_OUT))
def test_a_cell_left_out_is_not_placed_and_prints_no_figure(tmp_path, param):
    netlist = shorted(FAKE.substitute(LEVELS), LEFT_OUT[param])
    log = runner.simulate(runner.BENCHES / "swing.sp", tmp_path, **runner.corners()["tt"], netlist=netlist, params={param: 0})

    kept = [name for cell, name in OWN_FIGURES.items() if cell not in LEFT_OUT[param]]
    assert len(runner.figures(log, kept)) == len(kept)
    for cell in LEFT_OUT[param]:
        with pytest.raises(ngspice.SimulationError, match="printed no value"):
            runner.figures(log, [OWN_FIGURES[cell]])


@pytest.mark.parametrize("param", ["with_carry2", "with_latch"])
def test_a_shorted_cell_that_is_kept_fails_the_deck(tmp_path, param):
    netlist = shorted(FAKE.substitute(LEVELS), LEFT_OUT[param])
    with pytest.raises(ngspice.SimulationError):
        runner.simulate(runner.BENCHES / "swing.sp", tmp_path, **runner.corners()["tt"], netlist=netlist)


def test_a_run_with_only_the_latch_sweeps_nothing(tmp_path):
    params = {name: 0 for name in LEFT_OUT} | {"with_latch": 1}
    netlist = shorted(FAKE.substitute(LEVELS), [cell for name, cells in LEFT_OUT.items() if name != "with_latch" for cell in cells])
    log = runner.simulate(runner.BENCHES / "swing.sp", tmp_path, **runner.corners()["tt"], netlist=netlist, params=params)

    assert runner.figures(log, ["dlat_mv"])["dlat_mv"] == pytest.approx(300.0, abs=0.1)
    printed = {line.split("=")[0].strip() for line in log.splitlines() if re.match(r"\s*\w+\s*=\s*\S+\s*$", line)}
    assert printed == {"q_at", "qn_at", "dlat_tail_ua", "dlat_mv", "dlat_high_mv", "dlat_lost"}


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

def test_study_netlist_draws_the_gates_at_the_width_studied():
    netlist = width_study.netlist(16.0)

    for cell in GATES:
        body = netlist.split(f".SUBCKT tocml_{cell}_1")[1].split(".ENDS")[0]
        widths = {line.split("w=")[1].split()[0] for line in body.splitlines() if " l=130n" in line}
        assert widths == {"16u"}, cell
