# Filler shapes of a filled case

# Run as: $PYTHON_EXE tests/fill_shapes.py FILLED.gds FILLER/DATATYPE [LAYER/DATATYPE ...]
# Prints for the filler layer its count of pieces, least width, widest box
# side, least space between pieces, density over the prBoundary frame and its
# least distance to the frame's edge, then for each drawn layer the least
# distance from the filler to it (0 where they overlap) and to its edges from
# either side, all in nanometres. A distance over 20000 nm prints as far.
import sys

import klayout.db as db

from common_box import top_cell

FAR = 20000


def region(layout, cell, name):
    layer, datatype = (int(part) for part in name.split("/"))
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def least(found):
    """The least distance in nanometres for which found(distance) holds, by doubling and then bisection."""
    high = 1
    while not found(high):
        if high >= FAR:
            return "far"
        high = min(2 * high, FAR)
    low = high // 2 if high > 1 else 0
    while high - low > 1:
        middle = (low + high) // 2
        if found(middle):
            high = middle
        else:
            low = middle
    return high


def main():
    if len(sys.argv) < 3:
        raise SystemExit("fill_shapes.py: usage FILLED.gds FILLER/DATATYPE [LAYER/DATATYPE ...]")
    layout, cell = top_cell(sys.argv[1])
    if layout.dbu != 0.001:
        raise SystemExit(f"fill_shapes.py: {sys.argv[1]} is not drawn in nanometres")
    filler = region(layout, cell, sys.argv[2])
    frame = region(layout, cell, "189/0")
    if frame.is_empty():
        raise SystemExit(f"fill_shapes.py: {sys.argv[1]} has no prBoundary frame")

    # Sizes of the pieces
    pieces = list(filler.each())
    width = least(lambda d: not filler.width_check(d + 1).is_empty()) if pieces else "none"
    widest = max((max(p.bbox().width(), p.bbox().height()) for p in pieces), default="none")
    space = least(lambda d: not filler.space_check(d + 1).is_empty()) if len(pieces) > 1 else "none"
    density = filler.area() / frame.area()
    edge = least(lambda d: not (filler - frame.sized(-d - 1)).is_empty()) if pieces else "none"
    print(f"filler {sys.argv[2]} count {len(pieces)} width {width} widest {widest} space {space} "
          f"density {density:.6f} edge {edge}")

    # Distances to drawn layers
    for name in sys.argv[3:]:
        drawn = region(layout, cell, name)
        if drawn.is_empty() or not pieces:
            print(f"gap {name} none edges none")
            continue
        if not (filler & drawn).is_empty():
            gap = 0
        else:
            gap = least(lambda d: not (filler & drawn.sized(d + 1)).is_empty())
        edges = least(lambda d: not (filler & (drawn.sized(d + 1) - drawn.sized(-d - 1))).is_empty())
        inside = not (filler & drawn).is_empty()
        print(f"gap {name} {gap} edges {edges} inside {int(inside)}")


if __name__ == "__main__":
    main()
