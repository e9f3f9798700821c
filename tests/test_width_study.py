import json
from pathlib import Path

import pytest

from benches import margin, width_study
from tocml import ngspice

CASES = Path(__file__).parent / "cases"
LOG = CASES / "margin_figures.txt"
TEMPLATE = {"stacked_pair_w": 12.0, "holding_pair_w": 12.0, "and2_pair_w": 8.0}
DRAWN = {"carry2": 12.0, "dlat": 12.0, "and2": 8.0, "xor2": 12.0, "mux2": 12.0}
CELLS = tuple(DRAWN)


def passing(cell="carry2", **changes):
    figures = {name: (300.0 if kind == "min" else 20.0 if bound else 0) for name, (kind, bound) in width_study.bounds(cell).items()}
    return figures | changes


def just_past(cell, name):
    kind, bound = width_study.bounds(cell)[name]
    return bound - 0.01 if kind == "min" else bound + (1 if name == "hold_failures" else 0.01)


def at_bounds(cell):
    return {name: bound for name, (kind, bound) in width_study.bounds(cell).items()}


def usual(width):
    """Every cell misses a bound under its drawn width and passes at or over it."""
    return {cell: passing(cell) if width >= DRAWN[cell] else passing(cell, low_supply_mismatch_mv=240.0) for cell in CELLS}


def study_lines(measure, drawn=DRAWN):
    return [f"{cell}_w{width:g}_{name} = {value}" for width in width_study.WIDTHS for cell, figures in measure(width).items()
            if drawn[cell] != width for name, value in figures.items()]


def log_lines(measure, drawn=DRAWN):
    return [f"{cell}_{name} = {value}" for cell in CELLS for name, value in measure(drawn[cell])[cell].items()]


def judge(monkeypatch, tmp_path, log=None, study=None, template=TEMPLATE):
    """The judge's exit code on a margin log (a path or lines) and the study's lines; by default the committed log and
    the usual study."""
    monkeypatch.setattr(width_study.template_module, "load", lambda path=None: {"bias_point": dict(template)})
    if log is None:
        log = LOG
    elif not isinstance(log, Path):
        (tmp_path / "command.log").write_text("".join(f"{line}\n" for line in log))
        log = tmp_path / "command.log"
    figures = tmp_path / "figures.txt"
    if study is not None:
        figures.write_text("".join(f"{line}\n" for line in study))
    return width_study.main(["--judge", str(log), "--figures", str(figures)])


def parsed(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def rows(out):
    """{(cell, width): the row's words} of the judge's table."""
    found = {}
    for line in out.splitlines():
        words = line.split()
        if words and words[0] in CELLS:
            found[(words[0], float(words[1]))] = words
    return found


# the judge on the committed margin log

def test_judge_passes_on_the_drawn_widths_of_the_margin_log(monkeypatch, tmp_path, capsys):
    code = judge(monkeypatch, tmp_path, study=study_lines(usual))
    out = capsys.readouterr().out

    assert code == 0
    table = rows(out)
    assert set(table) == {(cell, width) for cell in CELLS for width in width_study.WIDTHS}
    for (cell, width), words in table.items():
        assert words[2] == ("extracted" if width == DRAWN[cell] else "schematic")
    # the latch's count and the carry cell's least swing at the low supply, from the log
    assert table[("dlat", 12.0)][-2:] == ["0", "0"]
    assert "266.469" in table[("carry2", 12.0)]
    assert table[("carry2", 8.0)][-1] == "1"
    for item, width in TEMPLATE.items():
        assert f"{item}_narrowest_um = {width:g}" in out


@pytest.mark.parametrize("cell, name", [(cell, name) for cell in CELLS for name in width_study.bounds(cell)])
def test_a_drawn_width_just_past_a_bound_fails(monkeypatch, tmp_path, capsys, cell, name):
    lines = LOG.read_text().splitlines()
    changed = [f"{cell}_{name} = {just_past(cell, name):g}" if line.startswith(f"{cell}_{name} =") else line for line in lines]
    assert changed != lines

    assert judge(monkeypatch, tmp_path, log=changed, study=study_lines(usual)) == 1
    err = capsys.readouterr().err
    # the next width passes, so it is named as the narrowest
    assert f"the template's {width_study.ITEMS[cell]} is {DRAWN[cell]:g} um" in err
    assert f"is {DRAWN[cell] + 4:g} um" in err


@pytest.mark.parametrize("cell", CELLS)
def test_a_drawn_width_just_at_every_bound_passes(monkeypatch, tmp_path, cell):
    lines = [line for line in LOG.read_text().splitlines() if not line.startswith(f"{cell}_")]
    lines += [f"{cell}_{name} = {value}" for name, value in at_bounds(cell).items()]

    assert judge(monkeypatch, tmp_path, log=lines, study=study_lines(usual)) == 0


@pytest.mark.parametrize("item", ["stacked_pair_w", "holding_pair_w", "and2_pair_w"])
def test_a_narrower_width_that_just_passes_fails(monkeypatch, tmp_path, capsys, item):
    # the AND2 is drawn at 8 um, the narrowest width studied, so here the template draws it at 12 um
    template = TEMPLATE | {"and2_pair_w": 12.0}
    drawn = DRAWN | {"and2": 12.0}
    cells = [cell for cell, its in width_study.ITEMS.items() if its == item]

    def measure(width):
        found = {cell: passing(cell) if width >= drawn[cell] else passing(cell, low_supply_mismatch_mv=240.0) for cell in CELLS}
        return found | ({cell: at_bounds(cell) for cell in cells} if width == 8.0 else {})

    code = judge(monkeypatch, tmp_path, study=study_lines(measure, drawn), template=template)
    captured = capsys.readouterr()

    assert code == 1
    assert f"{item}_narrowest_um = 8" in captured.out
    assert f"the template's {item} is 12 um, and the narrowest that meets every bound of {' and '.join(cells)} is 8 um" in captured.err


def test_figures_in_either_order_give_one_table(monkeypatch, tmp_path, capsys):
    study = study_lines(usual)
    for folder in ("forward", "backward"):
        (tmp_path / folder).mkdir()
    assert judge(monkeypatch, tmp_path / "forward", study=study) == 0
    forward = capsys.readouterr().out
    log = list(reversed(LOG.read_text().splitlines()))

    assert judge(monkeypatch, tmp_path / "backward", log=log, study=list(reversed(study))) == 0
    assert capsys.readouterr().out == forward


# the XOR2 and the MUX2 are drawn with the carry cell's item, which is judged by all three together
@pytest.mark.parametrize("passing_at_8, code", [((), 0), (("mux2",), 0), (("xor2", "mux2"), 0), (("mux2", "carry2"), 0),
                                                (("carry2", "xor2"), 0), (("carry2", "xor2", "mux2"), 1)])
def test_a_shared_item_is_judged_by_every_cell_drawn_with_it(monkeypatch, tmp_path, capsys, passing_at_8, code):
    def measure(width):
        return usual(width) | {cell: passing(cell) for cell in passing_at_8 if width == 8.0}

    assert judge(monkeypatch, tmp_path, study=study_lines(measure)) == code
    captured = capsys.readouterr()
    assert f"stacked_pair_w_narrowest_um = {8 if code else 12}" in captured.out
    if code:
        assert "carry2 and xor2 and mux2 is 8 um" in captured.err


@pytest.mark.parametrize("carry, latch, code", [((8.0,), (8.0,), 0), ((), (8.0,), 1), ((8.0,), (), 1),
                                               ((8.0, 12.0), (8.0,), 1), ((8.0,), (8.0, 12.0), 1)])
def test_the_template_is_held_to_the_narrowest_widths(monkeypatch, tmp_path, carry, latch, code):
    # the tuples are the widths that fail; the XOR2 and the MUX2 pass where the carry cell passes
    def measure(width):
        found = {cell: passing(cell, slow_mv=200.0) if width in carry else passing(cell) for cell in ("carry2", "xor2", "mux2")}
        return found | {"dlat": passing("dlat", hold_failures=1) if width in latch else passing("dlat"), "and2": passing("and2")}

    assert judge(monkeypatch, tmp_path, log=log_lines(measure), study=study_lines(measure)) == code


@pytest.mark.parametrize("cell, failing, code", [
    ("and2", (), 0), ("and2", (8.0,), 1), ("and2", (8.0, 12.0, 16.0), 1),
    ("xor2", (8.0,), 0), ("xor2", (), 0), ("xor2", (8.0, 12.0), 1),
    ("mux2", (8.0,), 0), ("mux2", (), 0), ("mux2", (8.0, 12.0, 16.0), 1),
])
def test_each_gate_is_held_to_its_template_item(monkeypatch, tmp_path, capsys, cell, failing, code):
    def measure(width):
        return usual(width) | {cell: passing(cell, hot_mismatch_high_mv=50.01) if width in failing else passing(cell)}

    assert judge(monkeypatch, tmp_path, log=log_lines(measure), study=study_lines(measure)) == code
    row = rows(capsys.readouterr().out)[(cell, 8.0)]
    assert row[-1] == str(int(8.0 in failing))


# what the judge cannot read

GARBLED_LOGS = {
    "missing figure": lambda lines: [line for line in lines if not line.startswith("xor2_low_supply_mismatch_mv")],
    "not a number": lambda lines: [line.replace("266.469", "2.66e+02x") for line in lines],
    "nan": lambda lines: [line.replace("= 0", "= nan") if line.startswith("dlat_hold") else line for line in lines],
    "twice": lambda lines: lines + ["mux2_slow_mv = 296.34"],
    "empty": lambda lines: [],
}


@pytest.mark.parametrize("change", list(GARBLED_LOGS))
def test_a_garbled_margin_log_fails(monkeypatch, tmp_path, capsys, change):
    log = GARBLED_LOGS[change](LOG.read_text().splitlines())

    assert judge(monkeypatch, tmp_path, log=log, study=study_lines(usual)) == 1
    assert "command.log" in capsys.readouterr().err


def test_a_missing_margin_log_fails(monkeypatch, tmp_path, capsys):
    assert judge(monkeypatch, tmp_path, log=tmp_path / "none.log", study=study_lines(usual)) == 1
    assert "does not exist" in capsys.readouterr().err


GARBLED_STUDIES = {
    "missing figure": (lambda lines: [line for line in lines if not line.startswith("dlat_w16_hold_failures")], "no figure"),
    "not a figure": (lambda lines: lines + ["carry2_w8_slow_mv: 278"], "not a figure"),
    "not a number": (lambda lines: [line.replace("= 300.0", "= 3.0e+02x", 1) for line in lines], "not a figure"),
    "twice": (lambda lines: lines + [lines[0]], "twice"),
    # a file from a template that drew the carry cell at 8 um
    "drawn width": (lambda lines: lines + [f"carry2_w12_{name} = {value}" for name, value in passing().items()], "does not simulate"),
    "empty": (lambda lines: [], "no figure"),
}


@pytest.mark.parametrize("change", list(GARBLED_STUDIES))
def test_a_garbled_study_file_fails(monkeypatch, tmp_path, capsys, change):
    edit, message = GARBLED_STUDIES[change]

    assert judge(monkeypatch, tmp_path, study=edit(study_lines(usual))) == 1
    assert message in capsys.readouterr().err


def test_a_missing_study_file_fails(monkeypatch, tmp_path, capsys):
    assert judge(monkeypatch, tmp_path) == 1
    assert "make study" in capsys.readouterr().err


def test_a_template_without_an_item_fails(monkeypatch, tmp_path, capsys):
    template = {name: value for name, value in TEMPLATE.items() if name != "holding_pair_w"}

    assert judge(monkeypatch, tmp_path, study=study_lines(usual), template=template) == 1
    assert "holding_pair_w" in capsys.readouterr().err


# the study

def fake_netlist(width=None, widths=None):
    """The widths of a run in place of its netlist, for a stand-in measure to read back."""
    return json.dumps(widths)


def fake_measure(calls, failing_width=None):
    def measure(netlist, folder, samples, jobs, cells, together=False):
        widths = json.loads(netlist)
        assert tuple(widths) == cells and together
        calls.append(widths)
        if failing_width in widths.values():
            raise ngspice.SimulationError("ngspice failed")
        return {cell: usual(widths[cell])[cell] | {"slow_high_mv": 15.0} for cell in cells}
    return measure


def test_study_simulates_each_cell_only_where_it_is_not_drawn(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(width_study.template_module, "load", lambda path=None: {"bias_point": dict(TEMPLATE)})
    monkeypatch.setattr(margin, "measure", fake_measure(calls))
    monkeypatch.setattr(width_study, "netlist", fake_netlist)
    figures = tmp_path / "figures.txt"

    assert width_study.main(["--folder", str(tmp_path), "--figures", str(figures), "--jobs", "1"]) == 0
    # the AND2 at 12 um joins the run of the others at 8 um, in which it was left out at its drawn width
    assert calls == [{"carry2": 8.0, "dlat": 8.0, "xor2": 8.0, "mux2": 8.0, "and2": 12.0}, {cell: 16.0 for cell in CELLS}]
    # the file holds the bounds' figures of exactly these runs, which the judge then reads back
    assert parsed(figures.read_text().splitlines()) == parsed(study_lines(usual))
    assert width_study.study_figures(figures, DRAWN)["carry2"][8.0]["low_supply_mismatch_mv"] == 240.0


def test_a_failing_study_leaves_no_file(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(width_study.template_module, "load", lambda path=None: {"bias_point": dict(TEMPLATE)})
    monkeypatch.setattr(margin, "measure", fake_measure([], failing_width=16.0))
    monkeypatch.setattr(width_study, "netlist", fake_netlist)
    figures = tmp_path / "figures.txt"
    figures.write_text("carry2_w8_slow_mv = 300\n")

    assert width_study.main(["--folder", str(tmp_path), "--figures", str(figures), "--jobs", "1"]) == 1
    assert not figures.exists()
    assert "ngspice failed" in capsys.readouterr().err


@pytest.mark.parametrize("lost, message", [("low_supply_mismatch_mv", "no figure low_supply_mismatch_mv of xor2"),
                                           (None, "no figures of xor2")])
def test_study_fails_when_a_cell_lacks_its_figures(monkeypatch, tmp_path, capsys, lost, message):
    def measure(netlist, folder, samples, jobs, cells, together=False):
        found = {cell: passing(cell) for cell in cells}
        if "xor2" in found:
            if lost:
                del found["xor2"][lost]
            else:
                del found["xor2"]
        return found

    monkeypatch.setattr(width_study.template_module, "load", lambda path=None: {"bias_point": dict(TEMPLATE)})
    monkeypatch.setattr(margin, "measure", measure)
    monkeypatch.setattr(width_study, "netlist", fake_netlist)

    assert width_study.main(["--folder", str(tmp_path), "--figures", str(tmp_path / "figures.txt"), "--jobs", "1"]) == 1
    assert message in capsys.readouterr().err


def test_runs_hold_each_cell_once_and_as_few_runs_as_its_widths():
    assert width_study.packed({cell: 16.0 for cell in CELLS}) == [{cell: 8.0 for cell in CELLS}, {cell: 12.0 for cell in CELLS}]
    runs = width_study.packed({"carry2": 8.0, "dlat": 16.0, "and2": 12.0, "xor2": 8.0, "mux2": 8.0})
    assert runs == [{"carry2": 12.0, "dlat": 8.0, "and2": 8.0, "xor2": 12.0, "mux2": 12.0},
                    {"carry2": 16.0, "dlat": 12.0, "and2": 16.0, "xor2": 16.0, "mux2": 16.0}]
    assert all(len(run) == len(set(run)) for run in runs)


def test_a_run_together_keeps_every_cell_and_the_latch_step():
    together = margin.runs(("carry2", "dlat"), together=True)
    assert list(together) == ["all"]
    assert together["all"]["with_carry2"] == together["all"]["with_latch"] == 1 and together["all"]["step"] == margin.LATCH_STEP
    assert together["all"]["with_and2"] == together["all"]["with_others"] == 0
    assert "step" not in margin.runs(("carry2",), together=True)["all"]
    assert list(margin.runs(("carry2", "dlat"))) == ["sweep", "latch"]
