"""Adds the EXTBlock layer that Magic leaves out of IHP's rppd resistors to a GDS, in place."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(layout):
    # the kit's PCell covers the body and both contact heads, as its pSD does
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd") or psd is None:
            continue
        shapes = cell.shapes(extblock)
        shapes.clear()
        for polygon in db.Region(cell.shapes(psd)).merged().each():
            shapes.insert(polygon)
            count += 1
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    path = Path(arguments.gds)
    if not path.is_file():
        print(f"extblock: {path}: no such file", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(str(path))
    if add_extblock(layout) == 0:
        print(f"extblock: {path}: no rppd cell", file=sys.stderr)
        return 1
    layout.write(str(path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
