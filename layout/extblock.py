"""Adds EXTBlock (111/0) over each rppd that Magic wrote, on the resistor's own pSD (14/0)."""

import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    implant, block = layout.layer(14, 0), layout.layer(111, 0)
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    if not resistors:
        sys.exit(f"{path} holds no rppd cell")
    for cell in resistors:
        if cell.shapes(implant).is_empty():
            sys.exit(f"{cell.name} in {path} has no pSD to copy")
        cell.shapes(block).insert(db.Region(cell.shapes(implant)).merged())
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
