"""GDS of a routed block from its DEF, the cells' LEF and the cells' own GDS.

Run with KLayout's Python ($PYTHON_EXE), from the repository:
    $PYTHON_EXE blocks/gds.py --def build/rowtest/rowtest.def --out build/rowtest/rowtest.gds
"""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# IHP SG13G2 layer numbers: drawing, pin and text datatypes
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
CUTS = {"Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66}
DRAWING, PIN, TEXT = 0, 2, 25
# DEF orientation: KLayout's rotation in quarter turns and mirror about X before it
ORIENTATIONS = {"N": (0, False), "W": (1, False), "S": (2, False), "E": (3, False),
                "FS": (0, True), "FW": (1, True), "FN": (2, True), "FE": (3, True)}


class GdsError(Exception):
    pass


def tech_lef():
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    if not path.is_file():
        raise GdsError(f"no technology LEF at {path}")
    return path


def write_map(path):
    """KLayout's LEF/DEF map: routing, special routing and vias on drawing datatypes."""
    lines = [f"{name} NET,SPNET,VIA {number} {DRAWING}" for name, number in METALS.items()]
    lines += [f"{name} VIA {number} {DRAWING}" for name, number in CUTS.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_block(def_path, lefs, cell_gds, map_path):
    """The DEF with every macro taken from its own GDS, which must exist."""
    for path in [def_path, *lefs, *cell_gds.values()]:
        if not Path(path).is_file():
            raise GdsError(f"{path} is missing")

    macros = []
    for name, path in cell_gds.items():
        layout = db.Layout()
        layout.read(str(path))
        if not layout.has_cell(name):
            raise GdsError(f"{path} has no cell {name}")
        macros.append(layout)

    config = db.LEFDEFReaderConfiguration()
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.macro_layouts = macros
    # take every macro from its GDS, never from its LEF
    config.macro_resolution_mode = 2
    config.map_file = str(Path(map_path).resolve())
    config.create_other_layers = False
    config.produce_pins = False
    config.produce_labels = False
    config.produce_lef_pins = False
    config.produce_obstructions = False
    config.produce_blockages = False
    config.produce_cell_outlines = False
    config.produce_regions = False
    config.produce_via_geometry = True
    config.produce_routing = True
    config.produce_special_routing = True
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(str(def_path), options)
    return layout


def block_pins(def_path):
    """(net, layer, box in DEF units, DEF units a micron) for every placed pin."""
    text = Path(def_path).read_text(errors="replace")
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    body = re.search(r"^\s*PINS \d+ ;(.*?)^\s*END PINS", text, re.M | re.S)
    if not units or not body or "END DESIGN" not in text:
        raise GdsError(f"{def_path} has no pins section or is cut off")
    pins = []
    for entry in body[1].split(";"):
        net = re.search(r"\+ NET (\S+)", entry)
        if not net:
            continue
        for port in re.split(r"\+ PORT", entry):
            place = re.search(r"\+ (?:PLACED|FIXED|COVER) \( (-?\d+) (-?\d+) \) (\w+)", port)
            if not place:
                continue
            x, y, orient = int(place[1]), int(place[2]), place[3]
            if orient not in ORIENTATIONS:
                raise GdsError(f"pin {net[1]} has the orientation {orient}")
            turn, mirror = ORIENTATIONS[orient]
            move = db.Trans(turn, mirror, x, y)
            for layer, *corners in re.findall(r"\+ LAYER (\S+)[^(]*\( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", port):
                pins.append((net[1], layer, move * db.Box(*map(int, corners)), int(units[1])))
    if not pins:
        raise GdsError(f"{def_path} has no placed pin")
    return pins


def add_pins(layout, top, pins):
    """Each block pin as metal, pin shape and a label at its centre."""
    for net, layer, box, units in pins:
        if layer not in METALS:
            raise GdsError(f"pin {net} is on {layer}, which has no GDS layer here")
        factor = units * layout.dbu
        scaled = box if abs(factor - 1) < 1e-9 else box * (1 / factor)
        number = METALS[layer]
        for datatype in (DRAWING, PIN):
            top.shapes(layout.layer(number, datatype)).insert(scaled)
        top.shapes(layout.layer(number, TEXT)).insert(db.Text(net, db.Trans(scaled.center().x, scaled.center().y)))


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--def", dest="def_path", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--lef", type=Path, nargs="+", default=sorted(Path("views/lef").glob("*.lef")))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of the cells' GDS")
    arguments = parser.parse_args()

    try:
        lefs = [tech_lef(), *arguments.lef]
        text = arguments.def_path.read_text(errors="replace") if arguments.def_path.is_file() else ""
        masters = sorted(set(re.findall(r"^\s*- \S+ (tocml_\w+)", text, re.M)))
        if not masters:
            raise GdsError(f"{arguments.def_path} is missing or places no tocml cell")
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        map_path = write_map(arguments.out.with_suffix(".map"))
        layout = read_block(arguments.def_path, lefs, {name: arguments.gds / f"{name}.gds" for name in masters}, map_path)
        design = re.search(r"^\s*DESIGN (\S+)", text, re.M)[1]
        if not layout.has_cell(design):
            raise GdsError(f"the DEF reader made no cell {design}")
        top = layout.cell(design)
        for name in masters:
            if not layout.has_cell(name) or layout.cell(name).is_empty():
                raise GdsError(f"{name} came out empty, so its GDS was not used")
        add_pins(layout, top, block_pins(arguments.def_path))
    except (GdsError, RuntimeError) as error:
        print(f"gds: {error}", file=sys.stderr)
        return 1

    top.write(str(arguments.out))
    print(f"gds: wrote {arguments.out}, top cell {design}, {len(masters)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
