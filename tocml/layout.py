"""Drawing helpers shared by every cell: the template frame, vias and pins."""

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

CONT = 0.16
CONT_SPACE = 0.18
VIA = 0.19
VIA_SPACE = 0.22
# Metal1 enclosure of Via1 is 0.01 at least; 0.05 on two opposite sides keeps the end rule quiet
VIA_ENCLOSURE = 0.05


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def rect(component, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
    component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=LAYERS.get(layer, layer))


def pin(component, net, layer, x0, y0, x1, y1):
    rect(component, layer, x0, y0, x1, y1)
    rect(component, PIN[layer], x0, y0, x1, y1)
    component.add_label(net, position=(snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=PIN[layer])


def via1(component, x, y):
    """A single Via1 centred at (x, y), with Metal1 and Metal2 landing pads."""
    half = VIA / 2
    rect(component, "Via1", x - half, y - half, x + half, y + half)
    rect(component, "Metal1", x - half - VIA_ENCLOSURE, y - half - 0.01, x + half + VIA_ENCLOSURE, y + half + 0.01)
    rect(component, "Metal2", x - half - 0.005, y - half - VIA_ENCLOSURE, x + half + 0.005, y + half + VIA_ENCLOSURE)


def via2(component, x, y):
    half = VIA / 2
    rect(component, "Via2", x - half, y - half, x + half, y + half)
    rect(component, "Metal2", x - half - 0.005, y - half - VIA_ENCLOSURE, x + half + 0.005, y + half + VIA_ENCLOSURE)
    rect(component, "Metal3", x - half - VIA_ENCLOSURE, y - half - 0.005, x + half + VIA_ENCLOSURE, y + half + 0.005)


def via_stack(component, x, y):
    """Via1 and Via2 on one spot, the Metal2 between them widened to its least area."""
    via1(component, x, y)
    via2(component, x, y)
    rect(component, "Metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def contacts(component, x0, y0, x1, y1):
    """Fill a box with Cont on the 0.34 um pitch, centred; returns the count."""
    pitch = CONT + CONT_SPACE
    nx = max(1, int((x1 - x0 - CONT) // pitch) + 1)
    ny = max(1, int((y1 - y0 - CONT) // pitch) + 1)
    startx = (x0 + x1) / 2 - ((nx - 1) * pitch + CONT) / 2
    starty = (y0 + y1) / 2 - ((ny - 1) * pitch + CONT) / 2
    for i in range(nx):
        for j in range(ny):
            x = startx + i * pitch
            y = starty + j * pitch
            rect(component, "Cont", x, y, x + CONT, y + CONT)
    return nx * ny


def frame(component, cell, template, tap_rows=1):
    """Boundary, rails with their tap strips, wells, implants and the VBN and PDN tracks."""
    width = cell.width(template)
    height = template.height
    wells = template["wells"]
    rails = template["rails"]
    taps = template["taps"]
    side = wells["side_overhang"]

    rect(component, "prBoundary", 0, 0, width, height)

    # rails
    half = rails["width"] / 2
    pin(component, "VSS", "Metal1", 0, -half, width, half)
    pin(component, "VDD", "Metal1", 0, height - half, width, height + half)

    # wells and implants
    rect(component, "NWell", -side, wells["nwell_bottom"], width + side, wells["nwell_top"])
    rect(component, "pSD", -side, wells["psd_bottom"], width + side, wells["psd_top"])

    # tap strips are drawn here, not with ihp-gdsfactory's ptap1 and ntap1, because their
    # least size of 0.78 um and fixed implant margin cannot form strips that join by abutment
    pitch = CONT + CONT_SPACE
    strip = taps["activ_height"] + (tap_rows - 1) * pitch
    for centre in (0.0, height):
        rect(component, "Activ", 0, centre - strip / 2, width, centre + strip / 2)
        for site in range(cell.sites):
            x = template.track_x(site)
            for row in range(tap_rows):
                y = centre - (tap_rows - 1) * pitch / 2 + row * pitch
                rect(component, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)

    # VBN and PDN
    bias = template["bias"]
    for net, track in (("VBN", bias["vbn_track"]), ("PDN", bias["pdn_track"])):
        y = template.track_y(track)
        pin(component, net, bias["layer"], 0, y - bias["width"] / 2, width, y + bias["width"] / 2)
    return width, height


def new(name):
    # gdsfactory is imported here, so that reading a description does not load it
    import gdsfactory as gf

    return gf.Component(name)


SKIPPED = {(8, 2), (5, 2), (1, 2), (10, 2), (8, 25), (5, 25)}


def place(component, device, x, y, angle=0):
    """Copy a kit device's shapes into the cell, without its pin marks or labels."""
    import klayout.db as kdb

    transform = kdb.DCplxTrans(1.0, angle, False, x, y)
    layout = device.kcl.layout
    dbu = layout.dbu
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in SKIPPED:
            continue
        region = kdb.Region(device.begin_shapes_rec(index)).merged()
        for polygon in region.each():
            points = [transform * kdb.DPoint(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
            component.add_polygon([(snap(point.x), snap(point.y)) for point in points], layer=(info.layer, info.datatype))
    return transform


def shapes(device, layer):
    """Boxes of one layer of a kit device, in um, in the device's own frame."""
    import klayout.db as kdb

    dbu = device.kcl.layout.dbu
    region = kdb.Region(device.begin_shapes_rec(device.kcl.layout.layer(*layer))).merged()
    return [(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu) for box in (p.bbox() for p in region.each())]


def read_top(gds_path, name, error=ValueError):
    """The layout of a GDS file and its cell of the given name."""
    import klayout.db as kdb

    loaded = kdb.Layout()
    loaded.read(str(gds_path))
    top = loaded.cell(name)
    if top is None:
        raise error(f"{gds_path} has no cell {name}")
    return loaded, top
