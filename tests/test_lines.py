import pytest

from blocks.rowtest import generate
from tocml import library, lines

CELLS = {cell.name: cell for cell in library.cells()}
INPUTS = ["in", "in_N"]


def buffer(name, source, target):
    return ("tocml_buf_1", name, {"A": source, "A_N": source + "_N", "Y": target, "Y_N": target + "_N"})


def driver(name, source, target):
    return ("tocml_drv_1", name, {"A": source, "A_N": source + "_N", "Y": target, "Y_N": target + "_N"})


def termination(name, net, net_n):
    return ("tocml_term_1", name, {"A": net, "A_N": net_n})


def legal():
    """A buffer into a driver whose line ends in a termination and a buffer, and a second driver
    whose termination sits on its pair with the nets exchanged."""
    return [
        ("tocml_bias_1", "bias0", {}),
        buffer("buf0", "in", "near"),
        driver("drv0", "near", "line"),
        termination("term0", "line", "line_N"),
        buffer("buf1", "line", "far"),
        driver("drv1", "far", "back"),
        termination("term1", "back_N", "back"),
        buffer("buf2", "back_N", "out"),
    ]


def test_a_legal_netlist_passes():
    assert lines.check(legal(), INPUTS, CELLS) is None


def test_a_netlist_without_drivers_passes():
    assert lines.check([buffer("buf0", "in", "out")], INPUTS, CELLS) is None


def test_a_termination_on_a_buffer_fails():
    netlist = legal() + [termination("term2", "far", "far_N")]
    with pytest.raises(lines.LineError, match=r"^term2: tocml_term_1 on far, an output of buf1 \(tocml_buf_1\); only a tocml_drv_1"):
        lines.check(netlist, INPUTS, CELLS)


def test_a_termination_on_a_block_input_fails():
    netlist = legal() + [termination("term2", "in_N", "in")]
    with pytest.raises(lines.LineError, match=r"^term2: tocml_term_1 on the block input in_N; .* off-chip source"):
        lines.check(netlist, INPUTS, CELLS)


def test_a_driver_without_a_termination_fails():
    netlist = [instance for instance in legal() if instance[1] != "term1"]
    with pytest.raises(lines.LineError, match=r"^drv1: the pair back and back_N of tocml_drv_1 ends in no tocml_term_1"):
        lines.check(netlist, INPUTS, CELLS)


@pytest.mark.parametrize("count", [2, 3])
def test_a_driver_with_more_than_one_termination_fails(count):
    netlist = legal() + [termination(f"extra{index}", "line_N", "line") for index in range(count - 1)]
    with pytest.raises(lines.LineError, match=rf"^drv0: the pair line and line_N of tocml_drv_1 ends in {count} terminations \(term0, extra0"):
        lines.check(netlist, INPUTS, CELLS)


@pytest.mark.parametrize("nets", [("line", "back"), ("line", "loose"), ("loose", "loose_N")], ids=["two drivers", "one net", "undriven"])
def test_a_termination_off_one_driver_pair_fails(nets):
    netlist = legal() + [termination("term2", *nets)]
    with pytest.raises(lines.LineError, match=rf"^term2: tocml_term_1 on {nets[0]} and {nets[1]}, which are not the output pair of one tocml_drv_1"):
        lines.check(netlist, INPUTS, CELLS)


def test_a_termination_on_a_driver_and_a_block_input_names_the_input():
    netlist = legal() + [termination("term2", "line", "in")]
    with pytest.raises(lines.LineError, match="block input in;"):
        lines.check(netlist, INPUTS, CELLS)


# the rowtest generator calls the rule

def test_generator_refuses_a_driver_without_termination():
    netlist = generate.build()
    netlist.instance("tocml_drv_1", {"A": "in0", "A_N": "in0_N", "Y": "spare", "Y_N": "spare_N"})
    netlist.wires.append("spare")
    with pytest.raises(lines.LineError, match="drv1: the pair spare and spare_N"):
        generate.verilog(netlist)


def test_generator_refuses_a_termination_on_a_block_input():
    netlist = generate.build()
    netlist.instance("tocml_term_1", {"A": "clk", "A_N": "clk_N"})
    with pytest.raises(lines.LineError, match="term1: tocml_term_1 on the block input clk"):
        generate.verilog(netlist)


def test_generator_prints_the_refusal_on_one_line(tmp_path, monkeypatch, capsys):
    netlist = generate.build()
    netlist.instance("tocml_term_1", {"A": "clk", "A_N": "clk_N"})
    monkeypatch.setattr(generate, "build", lambda: netlist)

    assert generate.main(["--out", str(tmp_path / "rowtest.v")]) == 1
    assert capsys.readouterr().err.startswith("generate: term1: tocml_term_1 on the block input clk")
    assert not (tmp_path / "rowtest.v").exists()
