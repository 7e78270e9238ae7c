# Layers on which two cells differ

# Run as: $PYTHON_EXE tests/same_shapes.py A.gds B.gds
# Prints a line for each layer whose shapes differ between the two top cells,
# and one for differing labels, or the word same. Exits non-zero on a missing
# or unreadable file.
import sys

import klayout.db as db

from common_box import top_cell


def labels(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            found.add((info.layer, info.datatype, text.string, text.x, text.y))
    return found


def main():
    if len(sys.argv) != 3:
        raise SystemExit("same_shapes.py: usage A.gds B.gds")
    (layout_a, cell_a), (layout_b, cell_b) = [top_cell(p) for p in sys.argv[1:]]
    if layout_a.dbu != layout_b.dbu:
        raise SystemExit("same_shapes.py: the two files have different database units")

    # Compare every layer that either file holds
    layers = {(info.layer, info.datatype) for layout in (layout_a, layout_b)
              for info in (layout.get_info(i) for i in layout.layer_indexes())}
    differing = 0
    for layer, datatype in sorted(layers):
        regions = []
        for layout, cell in ((layout_a, cell_a), (layout_b, cell_b)):
            index = layout.find_layer(layer, datatype)
            regions.append(db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)))
        difference = regions[0] ^ regions[1]
        if not difference.is_empty():
            print(f"differs {layer}/{datatype}")
            differing += 1

    # Compare the labels with their layers and places
    if labels(layout_a, cell_a) != labels(layout_b, cell_b):
        print("differs labels")
        differing += 1
    if differing == 0:
        print("same")


if __name__ == "__main__":
    main()
