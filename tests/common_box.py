# Drawn boxes of two cells and of the shapes they share

# Run as: $PYTHON_EXE tests/common_box.py A.gds B.gds
# Prints the box of each cell and the box of the layer-by-layer AND of the two,
# in nanometres, and exits non-zero on a missing or unreadable file.
import os
import sys

import klayout.db as db


def top_cell(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{os.path.basename(sys.argv[0])}: {path} has {len(tops)} top cells")
    return layout, tops[0]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("common_box.py: usage A.gds B.gds")
    (layout_a, cell_a), (layout_b, cell_b) = [top_cell(p) for p in sys.argv[1:]]
    common = db.Box()
    for index_a in layout_a.layer_indexes():
        info = layout_a.get_info(index_a)
        index_b = layout_b.find_layer(info)
        if index_b is None:
            continue
        shared = db.Region(cell_a.begin_shapes_rec(index_a)) & db.Region(cell_b.begin_shapes_rec(index_b))
        common += shared.bbox()
    for name, box, dbu in [("a", cell_a.bbox(), layout_a.dbu), ("b", cell_b.bbox(), layout_b.dbu),
                           ("common", common, layout_a.dbu)]:
        scale = dbu * 1000
        print(f"box {name} {round(box.left * scale)} {round(box.bottom * scale)} "
              f"{round(box.right * scale)} {round(box.top * scale)}")


if __name__ == "__main__":
    main()
