import pytest

from tocml import conform, layout, template as template_module
from tocml.cell import Cell, Pin


@pytest.fixture(scope="module")
def template():
    return template_module.load()


def draw(tmp_path, template, name, offsets=(0.0, 0.0), tracks=(3, 4), rail=None, skip=(), complement="A_N"):
    # the generic PDK is enough for plain rectangles, and far quicker to load than ihp's
    from gdsfactory.gpdk import PDK

    PDK.activate()
    cell = Cell(name=name, sites=8, devices=[], pins=[Pin("A", "input", complement)])
    component = layout.new(name)
    if rail is None:
        layout.frame(component, cell, template)
    else:
        half = rail / 2
        width = cell.width(template)
        layout.pin(component, "VSS", "Metal1", 0, -half, width, half)
        layout.pin(component, "VDD", "Metal1", 0, template.height - half, width, template.height + half)
        for net, index in (("VBN", 2), ("PDN", 15)):
            y = template.track_y(index)
            layout.pin(component, net, "Metal3", 0, y - 0.15, width, y + 0.15)
    for net, track, offset in zip(("A", "A_N"), tracks, offsets):
        if net in skip or net not in cell.ports:
            continue
        x = template.track_x(track) + offset
        layout.pin(component, net, "Metal2", x - 0.1, 3.0, x + 0.1, 4.2)
    path = tmp_path / f"{name}.gds"
    component.write_gds(path)
    return cell, path


def test_pins_on_adjacent_tracks_pass(tmp_path, template):
    cell, path = draw(tmp_path, template, "tocml_good_1")
    assert conform.check(cell, template, path)


@pytest.mark.parametrize("index, offsets", [(1, (0.005, 0.0)), (2, (0.0, -0.005))])
def test_pin_five_nanometres_off_track_fails(tmp_path, template, index, offsets):
    cell, path = draw(tmp_path, template, f"tocml_off_{index}", offsets=offsets)
    with pytest.raises(conform.TemplateBreach, match="off the"):
        conform.check(cell, template, path)


def test_complement_left_of_true_pin_fails(tmp_path, template):
    cell, path = draw(tmp_path, template, "tocml_swapped_1", tracks=(4, 3))
    with pytest.raises(conform.TemplateBreach, match="right of A"):
        conform.check(cell, template, path)


def test_pins_one_track_apart_fail(tmp_path, template):
    cell, path = draw(tmp_path, template, "tocml_apart_1", tracks=(3, 5))
    with pytest.raises(conform.TemplateBreach, match="right of A"):
        conform.check(cell, template, path)


def test_missing_pin_fails(tmp_path, template):
    cell, path = draw(tmp_path, template, "tocml_missing_1", skip=("A_N",))
    with pytest.raises(conform.TemplateBreach, match="A_N has no pin"):
        conform.check(cell, template, path)


def test_narrow_rail_fails(tmp_path, template):
    cell, path = draw(tmp_path, template, "tocml_rail_1", rail=template["rails"]["width"] - 0.01)
    with pytest.raises(conform.TemplateBreach, match="rail"):
        conform.check(cell, template, path)


def test_missing_layout_cell_fails(tmp_path, template):
    cell, path = draw(tmp_path, template, "tocml_named_1")
    cell.name = "tocml_other_1"
    with pytest.raises(conform.TemplateBreach, match="has no cell"):
        conform.check(cell, template, path)


# a converter's CMOS pin stands alone on its track

def test_single_pin_on_a_track_passes(tmp_path, template):
    cell, path = draw(tmp_path, template, "tocml_single_1", complement="")
    assert conform.check(cell, template, path)


def test_single_pin_five_nanometres_off_track_fails(tmp_path, template):
    cell, path = draw(tmp_path, template, "tocml_single_off_1", offsets=(0.005, 0.0), complement="")
    with pytest.raises(conform.TemplateBreach, match="A at x = .* is off the"):
        conform.check(cell, template, path)


def test_missing_single_pin_fails(tmp_path, template):
    cell, path = draw(tmp_path, template, "tocml_single_missing_1", skip=("A",), complement="")
    with pytest.raises(conform.TemplateBreach, match="port A has no pin"):
        conform.check(cell, template, path)
