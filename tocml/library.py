"""The library's cells, in a fixed order, from the descriptions in cells/."""

import argparse
import importlib
import sys

from tocml import template as template_module
from tocml.cell import validate
from tocml.devices import DescriptionError
from tocml.template import TemplateError

MODULES = ("buf", "tie", "carry2", "dlat", "and2", "xor2", "mux2", "drv", "term", "cmos2cml", "cml2cmos", "bias", "tap", "fill")


def cells(template=None, modules=MODULES):
    template = template or template_module.load()
    found = []
    sources = {}
    for module in modules:
        source = f"cells/{module}.py"
        try:
            described = importlib.import_module(f"cells.{module}").cells()
        except DescriptionError as error:
            raise DescriptionError(f"{source}: {error}") from error
        for cell in described:
            cell.source = source
            try:
                validate(cell, template)
            except DescriptionError as error:
                raise DescriptionError(f"{source}: {error}") from error
            if cell.name in sources:
                raise DescriptionError(f"{source}: {cell.name}: the name is already taken in {sources[cell.name]}")
            sources[cell.name] = source
            found.append(cell)
    return found


def get(name, template=None):
    for cell in cells(template):
        if cell.name == name:
            return cell
    raise KeyError(f"no cell named {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the names of the library's cells")
    parser.add_argument("--without", nargs="*", default=[], metavar="KIND", help="leave out cells of these kinds (tap, fill)")
    args = parser.parse_args(argv)
    try:
        names = [cell.name for cell in cells() if cell.kind not in args.without]
    except (DescriptionError, TemplateError) as error:
        print(f"library: {error}", file=sys.stderr)
        return 1
    print(" ".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
