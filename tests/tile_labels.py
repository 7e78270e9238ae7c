# Label texts of a cell

# Run as: $PYTHON_EXE tests/tile_labels.py CELL.gds
# Prints each distinct label text of the top cell on a line of its own, and
# exits non-zero on a missing or unreadable file.
import sys

import klayout.db as db

from common_box import top_cell


def main():
    if len(sys.argv) != 2:
        raise SystemExit("tile_labels.py: usage CELL.gds")
    layout, cell = top_cell(sys.argv[1])
    found = set()
    for index in layout.layer_indexes():
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            found.add(text.string)
    for name in sorted(found):
        print(name)


if __name__ == "__main__":
    main()
