import dataclasses
from pathlib import Path

import pytest

from blocks import rails

ROW = Path(__file__).parent / "cases" / "rails_row.def"
WIDTH = 122.88


@pytest.fixture(scope="module")
def library():
    return rails.library_sizes()[0]


def variant(tmp_path, replacements, name="variant.def"):
    text = ROW.read_text()
    for old, new, count in replacements:
        assert old in text
        text = text.replace(old, new, count)
    path = tmp_path / name
    path.write_text(text)
    return path


def run(path, library, tail, bias):
    return rails.check(rails.read_def(path), library, tail, bias)


# hand calculation of the row: a buffer at each end, the bias cell between them,
# fed through a stack of three 8-cut vias and a 2 um strap at each end of each rail

def test_one_row_against_hand_calculation(library):
    tail, bias = 120e-6, 200e-6
    sheet1 = 0.135 * (1 + 3400e-6 * 100)
    sheet4 = 0.103 * (1 + 3500e-6 * 100)
    # each end feeds one buffer and half of the bias cell
    end = tail + bias / 2
    strap = sheet4 * 2.0 / 1.8
    stack = 3 * 20.0 / 8
    buffer_centre, bias_centre, stack_x = 4.08, 61.44, 0.90
    at_buffer = end * (stack + strap) + end * sheet1 * (buffer_centre - stack_x) / 0.9
    at_bias = at_buffer + bias / 2 * sheet1 * (bias_centre - buffer_centre) / 0.9

    lines, faults, figures = run(ROW, library, tail, bias)

    assert faults == []
    assert figures["VSS Metal1"] == pytest.approx(end, rel=1e-6)
    assert figures["VSS Metal4"] == pytest.approx(end, rel=1e-6)
    assert figures["VSS Via1"] == pytest.approx(end / 8, rel=1e-6)
    assert figures["VSS drop"] == pytest.approx(at_bias, rel=1e-6)
    assert figures["VDD drop"] == pytest.approx(at_bias, rel=1e-6)
    assert figures["VSS difference"] == pytest.approx(at_bias - at_buffer, rel=1e-6)


# each limit, just under and just past; the bias cell is 0.2 mA

@pytest.mark.parametrize("factor, fails", [(0.999, False), (1.001, True)])
def test_rail_segment_at_its_limit(library, factor, fails):
    end = 0.45e-3 * factor
    _, faults, _ = run(ROW, library, end - 0.1e-3, 0.2e-3)
    assert bool(faults) == fails
    assert all("Metal1" in fault for fault in faults)


@pytest.mark.parametrize("factor, fails", [(0.999, False), (1.001, True)])
def test_via_cut_at_its_limit(tmp_path, library, factor, fails):
    path = variant(tmp_path, [("ROWCOL 2 4", "ROWCOL 1 1", 1)])
    end = 0.2e-3 * factor
    _, faults, _ = run(path, library, end - 0.1e-3, 0.2e-3)
    assert bool(faults) == fails
    assert all("Via1" in fault for fault in faults)


@pytest.mark.parametrize("factor, fails", [(0.999, False), (1.001, True)])
def test_narrow_strap_at_its_limit(tmp_path, library, factor, fails):
    path = variant(tmp_path, [("Metal4 1800", "Metal4 200", 4)])
    end = 0.3e-3 * factor
    _, faults, _ = run(path, library, end - 0.1e-3, 0.2e-3)
    assert bool(faults) == fails
    assert all("Metal4" in fault for fault in faults)


@pytest.mark.parametrize("factor, fails", [(0.999, False), (1.001, True)])
def test_vss_difference_at_its_limit(library, factor, fails):
    # a large bias current and small tails, so only the difference comes near its limit
    middle = 0.135 * (1 + 3400e-6 * 100) * (61.44 - 4.08) / 0.9
    bias = 2 * 3e-3 * factor / middle
    _, faults, figures = run(ROW, library, 10e-6, bias)
    assert figures["VSS difference"] == pytest.approx(3e-3 * factor, rel=1e-6)
    assert bool(faults) == fails
    assert all("VSS difference" in fault for fault in faults)


# the worst segment first and last

def mirrored(block):
    sizes = {"left": 8.16, "right": 8.16, "bias0": 106.56}
    flip = {"N": "FN", "FN": "N"}

    def point(xy):
        return (round(WIDTH - xy[0], 6), xy[1])

    block.wires = [dataclasses.replace(wire, start=point(wire.start), end=point(wire.end)) for wire in block.wires]
    block.vias = [dataclasses.replace(via, point=point(via.point)) for via in block.vias]
    block.pins = [(net, layer, (WIDTH - x1, y0, WIDTH - x0, y1)) for net, layer, (x0, y0, x1, y1) in block.pins]
    block.cells = [(name, master, round(WIDTH - x - sizes[name], 6), y, flip[orient]) for name, master, x, y, orient in block.cells]
    return block


def test_worst_segment_first_or_last_gives_one_answer(library):
    block = rails.read_def(ROW)
    # the right buffer draws nothing, so the worst segment is at the left end
    block.cells = [cell for cell in block.cells if cell[0] != "right"]
    forward = rails.check(block, library, 120e-6, 200e-6)

    block = rails.read_def(ROW)
    block.cells = [cell for cell in block.cells if cell[0] != "right"]
    block.wires.reverse()
    block.vias.reverse()
    block.cells.reverse()
    backward = rails.check(block, library, 120e-6, 200e-6)

    block = rails.read_def(ROW)
    block.cells = [cell for cell in block.cells if cell[0] != "right"]
    turned = rails.check(mirrored(block), library, 120e-6, 200e-6)

    assert "x 0.90 to 4.08" in " ".join(forward[0])
    assert "x 118.80 to 121.98" in " ".join(turned[0])
    for other in (backward, turned):
        assert other[2] == pytest.approx(forward[2], rel=1e-9)


def test_difference_takes_the_farther_tail_in_either_order(tmp_path, library):
    # the left buffer sits beside the bias cell, the right one far from it
    path = variant(tmp_path, [("- left tocml_buf_1 + PLACED ( 0 2000 ) N", "- left tocml_buf_1 + PLACED ( 8160 2000 ) N", 1),
                              ("- bias0 tocml_bias_1 + PLACED ( 8160 2000 ) N", "- bias0 tocml_bias_1 + PLACED ( 0 2000 ) N", 1)])
    block = rails.read_def(path)
    first = rails.check(block, library, 120e-6, 200e-6)
    block.cells.reverse()
    second = rails.check(block, library, 120e-6, 200e-6)
    assert "and right" in first[0][-1] and "and right" in second[0][-1]
    assert first[2]["VSS difference"] == pytest.approx(second[2]["VSS difference"], rel=1e-12)


# inputs that the check cannot read

def test_main_passes_the_row_and_fails_a_violation(tmp_path, capsys):
    assert rails.main([str(ROW)]) == 0
    assert "rails: PASS" in capsys.readouterr().out
    # one cut a level carries 0.22 mA
    path = variant(tmp_path, [("ROWCOL 2 4", "ROWCOL 1 1", 1)])
    assert rails.main([str(path)]) == 1
    assert "rails: FAIL" in capsys.readouterr().out


def test_missing_def_fails(tmp_path, capsys):
    assert rails.main([str(tmp_path / "none.def")]) == 2
    assert "is missing" in capsys.readouterr().out


@pytest.mark.parametrize(
    "replacements, says",
    [
        ([("END DESIGN", "", 1)], "not a whole DEF"),
        ([("( 900 0 ) ( 900 2000 )", "( 9x0 0 ) ( 900 2000 )", 1)], "not a number"),
        ([("SPECIALNETS 2 ;", "SPECIAL 2 ;", 1)], "no SPECIALNETS"),
        ([("tocml_bias_1", "tocml_nokit_1", 1)], "does not describe"),
        ([("( 900 2000 ) via2_3_1800_900_2_4_480_480", "( 900 2000 ) via9_1800", 1)], "does not define"),
        ([("+ PLACED ( 0 2000 ) N", "+ PLACED ( 0 4000 ) N", 1)], "has no Metal1"),
        ([("+ PLACED ( 0 2000 ) N", "+ PLACED ( 0 2000 ) E", 1)], "orientation E"),
        ([("- VSS + NET VSS", "- VSX + NET VSX", 1)], "no pin of VSS"),
        ([("+ FIXED ( 121980 0 ) N", "+ FIXED ( 121980 300 ) N", 1), ("+ FIXED ( 900 0 ) N", "+ FIXED ( 900 300 ) N", 1)],
         "no pin of VSS meets"),
        ([("NEW Metal2 0 + SHAPE STRIPE ( 900 2000 ) via2_3_1800_900_2_4_480_480\n", "", 1),
          ("NEW Metal2 0 + SHAPE STRIPE ( 121980 2000 ) via2_3_1800_900_2_4_480_480\n", "", 1)], "no path on VSS"),
        ([("( 0 9560 ) ( 122880 9560 )", "( 0 9560 ) ( 122880 9000 )", 1)], "neither horizontal"),
    ],
)
def test_garbled_def_fails(tmp_path, capsys, replacements, says):
    path = variant(tmp_path, replacements)
    assert rails.main([str(path)]) == 2
    out = capsys.readouterr().out
    assert "cannot check" in out and says in out


# where each cell's current enters and leaves

@pytest.mark.parametrize("name, vdd, vss", [
    ("tocml_buf_1", 120e-6, 120e-6), ("tocml_carry2_1", 240e-6, 240e-6), ("tocml_cml2cmos_1", 120e-6, 120e-6),
    ("tocml_drv_1", 0.0, 120e-6), ("tocml_term_1", 120e-6, 0.0), ("tocml_bias_1", 0.25e-3, 0.25e-3),
])
def test_a_line_draws_its_tail_from_vdd_at_the_termination(library, name, vdd, vss):
    cell = library[name][0]
    assert rails.supply_currents(cell, 120e-6) == pytest.approx({"VDD": vdd, "VSS": vss})
