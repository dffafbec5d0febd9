"""Adds what Magic leaves out of the kit's resistors: EXTBlock (111/0) over each rppd and rhigh,
and nSD (7/0) over each rhigh, both on the resistor's own pSD (14/0)."""

import sys

import klayout.db as db

ADDED = {"rppd": [(111, 0)], "rhigh": [(111, 0), (7, 0)]}


def main(path):
    layout = db.Layout()
    layout.read(path)
    implant = layout.layer(14, 0)
    resistors = [(cell, kind) for cell in layout.each_cell() for kind in ADDED if cell.name.startswith(kind + "_")]
    if not resistors:
        sys.exit(f"{path} holds no rppd or rhigh cell")
    for cell, kind in resistors:
        if cell.shapes(implant).is_empty():
            sys.exit(f"{cell.name} in {path} has no pSD to copy")
        for layer in ADDED[kind]:
            cell.shapes(layout.layer(*layer)).insert(db.Region(cell.shapes(implant)).merged())
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
