"""Checks a drawn cell against the template record."""

import klayout.db as kdb

from tocml.layout import PIN, read_top


class TemplateBreach(ValueError):
    pass


def _pins(gds_path, name):
    layout, top = read_top(gds_path, name, TemplateBreach)
    dbu = layout.dbu
    found = {}
    for metal, pair in PIN.items():
        index = layout.find_layer(*pair)
        if index is None:
            continue
        marks = kdb.Region(top.begin_shapes_rec(index)).merged()
        for text in kdb.Texts(top.begin_shapes_rec(index)).each():
            under = marks.interacting(kdb.Region(text.bbox().enlarged(1, 1)))
            if under.is_empty():
                raise TemplateBreach(f"{name}: label {text.string} on {metal} has no pin shape")
            box = under.bbox()
            found.setdefault(text.string, []).append(
                (metal, box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
            )
    return found


def _close(a, b):
    return abs(a - b) < 1e-6


def check(cell, template, gds_path):
    pins = _pins(gds_path, cell.name)
    width = cell.width(template)
    height = template.height
    for port in cell.ports:
        if port not in pins:
            raise TemplateBreach(f"{cell.name}: port {port} has no pin in the layout")

    # rails
    rails = template["rails"]
    half = rails["width"] / 2
    for net, centre in (("VSS", 0.0), ("VDD", height)):
        wanted = (rails["layer"], 0.0, centre - half, width, centre + half)
        if not any(all(_close(a, b) if isinstance(a, float) else a == b for a, b in zip(shape, wanted)) for shape in pins[net]):
            raise TemplateBreach(f"{cell.name}: {net} is not a {rails['width']} um {rails['layer']} rail across the cell at y = {centre}")

    # bias tracks
    bias = template["bias"]
    for net, index in (("VBN", bias["vbn_track"]), ("PDN", bias["pdn_track"])):
        y = template.track_y(index)
        wanted = (bias["layer"], 0.0, y - bias["width"] / 2, width, y + bias["width"] / 2)
        if not any(all(_close(a, b) if isinstance(a, float) else a == b for a, b in zip(shape, wanted)) for shape in pins[net]):
            raise TemplateBreach(f"{cell.name}: {net} is not on its {bias['layer']} track at y = {y:.3f} across the cell")

    # differential pins
    layer = template["pins"]["layer"]
    pitch = template["tracks"]["pitch_x"]
    for pin in cell.pins:
        centres = []
        for name in filter(None, (pin.name, pin.complement)):
            shapes = [shape for shape in pins[name] if shape[0] == layer]
            if len(shapes) != 1:
                raise TemplateBreach(f"{cell.name}: pin {name} needs exactly one {layer} shape, has {len(shapes)}")
            _, left, _, right, _ = shapes[0]
            centre = (left + right) / 2
            steps = (centre - template["tracks"]["offset_x"]) / pitch
            if abs(steps - round(steps)) > 1e-6:
                raise TemplateBreach(f"{cell.name}: pin {name} at x = {centre:.3f} is off the {pitch} um tracks")
            if right - left + 1e-9 < template["pins"]["width"]:
                raise TemplateBreach(f"{cell.name}: pin {name} is narrower than {template['pins']['width']} um")
            centres.append(centre)
        if pin.complement and not _close(centres[1] - centres[0], pitch):
            raise TemplateBreach(
                f"{cell.name}: {pin.complement} must lie on the track right of {pin.name}, "
                f"they are at x = {centres[0]:.3f} and {centres[1]:.3f}"
            )
    return True
