import re
from pathlib import Path

import pytest

from blocks.rowtest import generate
from tocml import ROOT, liberty, library, loads
from tocml import lines as line_rule

CASES = Path(__file__).parent / "cases"
FILES = [CASES / "loads_tt.lib", CASES / "loads_ss.lib"]
CELLS = {cell.name: cell for cell in library.cells()}


def variant(tmp_path, corner, old, new):
    """Both case files, with the first old in one corner's replaced by new."""
    paths = []
    for path in FILES:
        text = path.read_text()
        if path.name == f"loads_{corner}.lib":
            assert old in text
            text = text.replace(old, new, 1)
        target = tmp_path / path.name
        target.write_text(text)
        paths.append(target)
    return paths


def fanout(count, exchanged=()):
    """buf0 drives x to count buffers, those in exchanged with their A on x_N."""
    netlist = generate.Netlist()
    netlist.inputs.append("in")
    netlist.buffer("in", "x")
    netlist.wires.append("x")
    for index in range(count):
        netlist.gate("tocml_buf_1", {"A": "x_N" if index in exchanged else "x"}, f"y{index}")
        netlist.wires.append(f"y{index}")
    return netlist


def snapshot(netlist):
    return {name: dict(pins) for _, name, pins in netlist.instances}


def origin(netlist, net, before):
    """The net of the original netlist that reaches net through the inserted buffers."""
    while True:
        for master, name, pins in netlist.instances:
            if master == "tocml_buf_1" and name not in before and net in (pins["Y"], pins["Y_N"]):
                net = pins["A"] if net == pins["Y"] else pins["A_N"]
                break
        else:
            return net


def assert_same_function(netlist, before):
    for master, name, pins in netlist.instances:
        if name not in before:
            continue
        for pin in CELLS[master].inputs:
            if pin.complement:
                assert pins[pin.complement] in (pins[pin.name] + "_N", pins[pin.name].removesuffix("_N"))
            for port in (pin.name, pin.complement):
                if port:
                    assert origin(netlist, pins[port], before) == before[name][port], f"{name}/{port}"


# reading the Liberty files

def test_capacitance_is_the_larger_and_limit_the_smaller_of_the_corners():
    limits = loads.read(FILES)

    # A is larger at tt and A_N at ss; the limit of Y is smaller at ss and that of Y_N at tt
    assert limits.capacitance[("tocml_buf_1", "A")] == 20.0
    assert limits.capacitance[("tocml_buf_1", "A_N")] == 21.0
    assert limits.max_capacitance[("tocml_buf_1", "Y")] == 95.0
    assert limits.max_capacitance[("tocml_buf_1", "Y_N")] == 90.0


def test_a_constant_output_has_no_limit():
    limits = loads.read(FILES)

    assert limits.max_capacitance[("tocml_tie_1", "Y")] is None
    assert ("tocml_buf_1", "VBN") not in limits.capacitance


def test_picofarads_are_read_as_such(tmp_path):
    limits = loads.read(variant(tmp_path, "tt", "capacitive_load_unit (1, ff)", "capacitive_load_unit (1, pf)"))

    assert limits.capacitance[("tocml_buf_1", "A")] == 20000.0
    assert limits.max_capacitance[("tocml_buf_1", "Y")] == 95.0


@pytest.mark.parametrize("corner, old", [("tt", "      max_capacitance : 100;\n"), ("ss", "      max_capacitance : 95;\n")])
def test_an_output_without_max_capacitance_fails(tmp_path, corner, old):
    with pytest.raises(loads.LoadError, match=rf"loads_{corner}\.lib: tocml_buf_1/Y: the output has no max_capacitance$"):
        loads.read(variant(tmp_path, corner, old, ""))


def test_a_constant_output_with_an_arc_needs_a_limit(tmp_path):
    paths = variant(tmp_path, "ss", 'function : "1";', 'function : "1";\n      timing () {\n        related_pin : "VBN";\n      }')

    with pytest.raises(loads.LoadError, match=r"tocml_tie_1/Y: the output has no max_capacitance"):
        loads.read(paths)


GARBLED = {
    "unclosed": ("tt", "  }\n}\n", "  }\n", liberty.LibertyError, "groups are not closed"),
    "not a number": ("ss", "capacitance : 21;", "capacitance : 21f;", loads.LoadError, r"tocml_buf_1/A_N: capacitance '21f' is not a number"),
    "no unit": ("tt", "  capacitive_load_unit (1, ff);\n", "", loads.LoadError, "no capacitive_load_unit"),
    "unknown unit": ("ss", "capacitive_load_unit (1, ff)", "capacitive_load_unit (1, af)", loads.LoadError, r"cannot read capacitive_load_unit \(1, af\)"),
    "cell in one corner": ("ss", "cell (tocml_cml2cmos_1)", "cell (tocml_other_1)", loads.LoadError, r"loads_tt\.lib: no cell tocml_other_1, which"),
    "capacitance in one corner": ("ss", "      capacitance : 19;\n", "", loads.LoadError, "tocml_buf_1/A has no capacitance, which"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_a_garbled_liberty_fails(tmp_path, case):
    corner, old, new, error, message = GARBLED[case]
    with pytest.raises(error, match=message):
        loads.read(variant(tmp_path, corner, old, new))


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="does not exist"):
        loads.read([FILES[0], tmp_path / "tocml_ss.lib"])


# splitting nets

# four sinks on x: x_N carries A_N (21 fF) of each, or A (20 fF) where the sinks are exchanged,
# against the 90 fF of buf0/Y_N, so the wire that reaches the limit exactly is 1.5 or 2.5 fF. The
# larger load is then on x_N (90 fF) or on x (94 fF).
AT_LIMIT = [((), 1.5, ("buf0", "Y_N", 90.0, 90.0)), ((0, 1, 2, 3), 2.5, ("buf0", "Y", 94.0, 95.0))]


@pytest.mark.parametrize("exchanged, wire, largest", AT_LIMIT, ids=["true", "exchanged"])
def test_a_load_at_its_limit_stays(exchanged, wire, largest):
    netlist = fanout(4, exchanged)
    before = snapshot(netlist)
    model = loads.fit(netlist, CELLS, loads.read(FILES), wire, 0.0)

    assert snapshot(netlist) == before
    assert model.largest() == pytest.approx(largest)


@pytest.mark.parametrize("exchanged, wire, largest", AT_LIMIT, ids=["true", "exchanged"])
def test_a_load_just_over_its_limit_is_split(exchanged, wire, largest):
    netlist = fanout(4, exchanged)
    before = snapshot(netlist)
    model = loads.fit(netlist, CELLS, loads.read(FILES), wire + 0.01, 0.0)

    assert len(netlist.instances) == len(before) + 1
    assert model.overloads() == []
    assert_same_function(netlist, before)


def test_a_wide_fanout_becomes_a_tree_of_buffers():
    netlist = fanout(30, exchanged=range(0, 30, 3))
    before = snapshot(netlist)
    model = loads.fit(netlist, CELLS, loads.read(FILES), 1.0, 0.0)

    assert model.overloads() == []
    assert_same_function(netlist, before)
    # buffers that drive only buffers
    inserted = [pins for _, name, pins in netlist.instances if name not in before]
    inner = {pins["Y"] for pins in inserted} & {pins["A"] for pins in inserted}
    assert inner


def test_a_sink_too_heavy_for_a_buffer_fails():
    netlist = fanout(1)
    netlist.gate("tocml_and2_1", {"A": "in", "B": "x"}, "z")
    netlist.wires.append("z")

    with pytest.raises(loads.LoadError, match=r"^buf0/Y \(x\): and20/B alone loads a net with 92\.0 fF, pin and wire, over the 90 fF"):
        loads.fit(netlist, CELLS, loads.read(FILES), 0.0, 0.0)


def test_buffers_that_each_carry_one_load_fail():
    with pytest.raises(loads.LoadError, match=r"^buf0/Y \(x\): a tocml_buf_1 within its max_capacitance drives only one of the net's 4 loads"):
        loads.fit(fanout(4), CELLS, loads.read(FILES), 30.0, 0.0)


@pytest.mark.parametrize("wire, fails", [(0.5, False), (0.51, True)])
def test_a_block_output_stays_on_its_driver(wire, fails):
    # 89.5 fF of port and 0.5 fF of wire fill the 90 fF of buf0/Y_N
    netlist = generate.Netlist()
    netlist.inputs.append("in")
    netlist.buffer("in", "x")
    netlist.outputs.append("x")
    if fails:
        with pytest.raises(loads.LoadError, match=r"^buf0/Y \(x\): ports and sinks that cannot move"):
            loads.fit(netlist, CELLS, loads.read(FILES), wire, 89.5)
    else:
        assert loads.fit(netlist, CELLS, loads.read(FILES), wire, 89.5).overloads() == []


@pytest.mark.parametrize("port, fails", [(29.99, False), (30.01, True)])
def test_a_single_net_over_its_limit_fails(port, fails):
    netlist = generate.Netlist()
    netlist.inputs.append("in")
    netlist.instance("tocml_cml2cmos_1", {"A": "in", "A_N": "in_N", "Y": "out"})
    netlist.cmos_outputs.append("out")
    if fails:
        with pytest.raises(loads.LoadError, match=r"^cml2cmos0/Y \(out\): 30\.0 fF over its max_capacitance 30 fF, and a single net has no buffer"):
            loads.fit(netlist, CELLS, loads.read(FILES), 0.0, port)
    else:
        loads.fit(netlist, CELLS, loads.read(FILES), 0.0, port)


def test_a_termination_stays_on_its_line_driver():
    netlist = generate.Netlist()
    netlist.inputs.append("in")
    netlist.instance("tocml_drv_1", {"A": "in", "A_N": "in_N", "Y": "line", "Y_N": "line_N"})
    netlist.instance("tocml_term_1", {"A": "line", "A_N": "line_N"})
    netlist.wires.append("line")
    for index in range(5):
        netlist.buffer("line", f"y{index}")
        netlist.wires.append(f"y{index}")
    before = snapshot(netlist)
    model = loads.fit(netlist, CELLS, loads.read(FILES), 0.0, 0.0)

    assert len(netlist.instances) > len(before)
    assert model.overloads() == []
    assert snapshot(netlist)["term0"] == before["term0"]
    line_rule.check(netlist.instances, ["in", "in_N"], CELLS)
    assert_same_function(netlist, before)


def test_a_tie_has_no_limit():
    netlist = generate.Netlist()
    netlist.instance("tocml_tie_1", {"Y": "tie", "Y_N": "tie_N"})
    netlist.wires.append("tie")
    for index in range(10):
        netlist.buffer("tie", f"y{index}")
        netlist.wires.append(f"y{index}")
    before = snapshot(netlist)
    loads.fit(netlist, CELLS, loads.read(FILES), 10.0, 0.0)

    assert snapshot(netlist) == before


def test_a_cell_missing_from_the_liberty_fails():
    netlist = fanout(1)
    netlist.gate("tocml_xor2_1", {"A": "x", "B": "in"}, "z")
    netlist.wires.append("z")

    with pytest.raises(loads.LoadError, match=r"tocml_xor2_1 is in none of .*loads_tt\.lib"):
        loads.fit(netlist, CELLS, loads.read(FILES), 0.0, 0.0)


# the rowtest generator

def limited(tmp_path, limit):
    """The committed Liberty files with every max_capacitance set to limit."""
    folder = tmp_path / "lib"
    folder.mkdir()
    for corner in ("tt", "ss"):
        text = (ROOT / "views" / "lib" / f"tocml_{corner}.lib").read_text()
        text, count = re.subn(r"max_capacitance : [^;]+;", f"max_capacitance : {limit};", text)
        assert count
        (folder / f"tocml_{corner}.lib").write_text(text)
    return folder


def test_rowtest_is_split_within_its_limits_and_keeps_its_function(tmp_path):
    # 70 fF splits the fan-out of three buffers and the XOR2s' pairs into a MUX2
    netlist = generate.build()
    before = snapshot(netlist)
    model = generate.fit(netlist, limited(tmp_path, 70))

    assert model.overloads() == []
    assert len(netlist.instances) > len(before)
    assert_same_function(netlist, before)
    assert {master for master, name, _ in netlist.instances if name not in before} == {"tocml_buf_1"}
    generate.verilog(netlist)


def test_rowtest_over_its_limits_fails_with_a_line_for_each_output(tmp_path, capsys):
    out = tmp_path / "rowtest.v"

    assert generate.main(["--out", str(out), "--lib", str(limited(tmp_path, 40))]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert all(re.match(r"^generate: \w+/\w+ \(\w+\): ", line) for line in lines)
    assert any(line.startswith("generate: and23/Y (g1): carry20/B1 alone loads a net with 64.6 fF") for line in lines)
    assert not out.exists()


def test_rowtest_without_its_liberty_fails(tmp_path, capsys):
    out = tmp_path / "rowtest.v"

    assert generate.main(["--out", str(out), "--lib", str(tmp_path)]) == 1
    assert capsys.readouterr().err.splitlines() == [f"generate: {tmp_path / 'tocml_tt.lib'} does not exist"]
    assert not out.exists()


def test_settings_give_the_output_load(tmp_path):
    settings = tmp_path / "template.tcl"

    assert generate.main(["--out", str(tmp_path / "rowtest.v"), "--settings", str(settings), "--lib", str(limited(tmp_path, 1000))]) == 0
    assert f"set output_load {generate.OUTPUT_LOAD:g}\n" in settings.read_text()
