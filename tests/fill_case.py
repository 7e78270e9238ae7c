# Small fill cases

# Run as: $PYTHON_EXE tests/fill_case.py OUT.gds WIDTH HEIGHT [LAYER/DATATYPE X0 Y0 X1 Y1 ...]
# Writes one top cell named case with a prBoundary frame of WIDTH by HEIGHT
# and the given boxes, all in nanometres. A layer of "top" adds a second top
# cell holding that box, for a layout with two top cells.
import sys

import klayout.db as db


def main():
    if len(sys.argv) < 4 or (len(sys.argv) - 4) % 5:
        raise SystemExit("fill_case.py: usage OUT.gds WIDTH HEIGHT [LAYER/DATATYPE X0 Y0 X1 Y1 ...]")
    output, width, height = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    cell.shapes(layout.layer(189, 0)).insert(db.Box(0, 0, width, height))

    # Draw each box on its layer
    fields = sys.argv[4:]
    for at in range(0, len(fields), 5):
        name, numbers = fields[at], [int(value) for value in fields[at + 1:at + 5]]
        if name == "top":
            other = layout.create_cell("other")
            other.shapes(layout.layer(8, 0)).insert(db.Box(*numbers))
            continue
        layer, datatype = (int(part) for part in name.split("/"))
        cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*numbers))
    layout.write(output)
    print(f"fill_case.py: wrote {output}")


if __name__ == "__main__":
    main()
