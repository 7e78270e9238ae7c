# Ring shapes of a cell

# Run as: $PYTHON_EXE tests/ring_shapes.py CELL.gds
# Prints, for Activ, pSD and Metal1, the count of merged polygons and of their
# holes, the box of the layer and the box of its one hole (or none), then a
# line of contacts as x0 y0 x1 y1 groups, all in nanometres. Exits non-zero on
# a missing or unreadable file.
import sys

import klayout.db as db

from common_box import top_cell

LAYERS = [("activ", 1, 0), ("psd", 14, 0), ("metal1", 8, 0)]
CONTACT = (6, 0)


def region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def nm(box, dbu):
    scale = dbu * 1000
    return f"{round(box.left * scale)} {round(box.bottom * scale)} {round(box.right * scale)} {round(box.top * scale)}"


def main():
    if len(sys.argv) != 2:
        raise SystemExit("ring_shapes.py: usage CELL.gds")
    layout, cell = top_cell(sys.argv[1])
    dbu = layout.dbu

    # Outline and holes of each ring layer
    for name, layer, datatype in LAYERS:
        shapes = region(layout, cell, layer, datatype)
        polygons = list(shapes.each())
        holes = sum(polygon.holes() for polygon in polygons)
        hole = "none"
        if len(polygons) == 1 and holes == 1:
            hole = nm(db.Polygon(list(polygons[0].each_point_hole(0))).bbox(), dbu)
        box = nm(shapes.bbox(), dbu) if polygons else "none"
        print(f"layer {name} polygons {len(polygons)} holes {holes} box {box} hole {hole}")

    # Contact cuts in a fixed order
    cuts = sorted(nm(polygon.bbox(), dbu) for polygon in region(layout, cell, *CONTACT).each())
    print("contacts " + " ".join(cuts))


if __name__ == "__main__":
    main()
