# Small tile rule cases

import sys

import klayout.db as db

WIDTH = 5080
PITCH = 1180
CONTACT = 160
RING = 600
CLEARANCE = 1000
PREFIXES = {"b": "xb", "l": "xl", "r": "xr"}


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("tile_case")
        self.column = 0

    # Map x0 and x1 of the current column's frame into the tile, every odd column mirrored as in the tiles
    def span(self, x0, x1):
        if self.column % 2:
            right = (self.column + 1) * WIDTH
            return right - x1, right - x0
        left = self.column * WIDTH
        return left + x0, left + x1

    def box(self, layer, x0, y0, x1, y1):
        left, right = self.span(x0, x1)
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(left, y0, right, y1))

    def label(self, text, x, y):
        left, _ = self.span(x, x)
        self.cell.shapes(self.layout.layer(8, 25)).insert(db.Text(text, left, y))

    def contact(self, x, y):
        half = CONTACT // 2
        self.box((6, 0), x - half, y - half, x + half, y + half)

    # An NWell tie and a substrate tie right of it across the column, at height y
    def ties(self, y):
        self.box((1, 0), 3300, y - 200, 4000, y + 200)
        self.box((14, 0), 3200, y - 300, 4100, y + 300)
        self.contact(3650, y)
        self.box((31, 0), 1300, y - 590, 3100, y + 590)
        self.box((1, 0), 1600, y - 200, 2800, y + 200)
        self.contact(2200, y)

    # A gate across Activ with a poly contact
    def gate(self, y):
        self.box((1, 0), 3400, y - 300, 3800, y + 300)
        self.box((5, 0), 3200, y - 65, 4700, y + 65)
        self.box((5, 0), 4300, y - 150, 4700, y + 150)
        self.contact(4500, y)


# Read the options that name a column, as {option: [(column, rest), ...]}
# Refuse an option that no case knows, so that a mistyped fault is not drawn as a clean tile.
def column_options(options):
    found = {}
    for option in options:
        name, _, rest = option.partition(":")
        column, _, value = rest.partition(":")
        known = {"gap": rest == "", "floating": rest == "", "untapped": column.isdigit() and value == "",
                 "bare": column.isdigit() and value in ("below", "above"),
                 "unlabelled": column.isdigit() and value.isdigit(),
                 "shifted": column.isdigit() and value.lstrip("-").isdigit()}
        if not known.get(name, False):
            raise SystemExit(f"tile_case.py: {option} is no option of a case")
        if rest:
            found.setdefault(name, []).append((int(column), value))
    return found


# Write a reduced tile
# The columns are a string of kinds from left to right: b for a data column,
# l for a load column and r for a replica column, each counted from the
# first of its kind. The plan lists the pieces from the bottom up, comma
# separated: D for an edge dummy, T for a tap row, a number for that many
# bitcell rows and R with a number for that many dummy rows. Each bitcell
# row carries a gate and its read-node label (xbR_C_rn, xlR_K_rn or
# xrR_K_rn, with _q and _qb in a data column), each dummy row a gate held at
# VSS, each edge dummy a gate held at VSS and both ties, and each tap row
# both ties, all inside a guard ring whose Metal1 carries the VSS label.
# Options: gap cuts the ring one contact wide, floating leaves the dummies'
# gates off VSS, untapped:J draws no tap row in column J, bare:J:below and
# bare:J:above leave out column J's edge dummy at that end, unlabelled:J:R
# leaves out the labels of row R in column J, and shifted:J:N moves every
# label of column J by N nm in x.
def build(output, kinds, plan, options):
    if not kinds or set(kinds) - set(PREFIXES):
        raise SystemExit(f"tile_case.py: {kinds} is no string of column kinds b, l and r")
    named = column_options(options)
    untapped = {column for column, _ in named.get("untapped", [])}
    bare = {(column, side) for column, side in named.get("bare", [])}
    unlabelled = {(column, int(row)) for column, row in named.get("unlabelled", [])}
    shifted = {column: int(offset) for column, offset in named.get("shifted", [])}
    indices = [kinds[:c].count(kind) for c, kind in enumerate(kinds)]

    case = Case()
    y = 0
    row = 0
    straps = []
    for piece in plan.split(","):
        if piece == "D":
            # Devices next to the array and ties behind them, whichever end the dummy is at
            lower = y == 0
            side = "below" if lower else "above"
            device_y = y + (3 * PITCH) // 2 if lower else y + PITCH // 2
            tie_y = y + PITCH // 2 if lower else y + (3 * PITCH) // 2
            for c in range(len(kinds)):
                if (c, side) in bare:
                    continue
                case.column = c
                case.gate(device_y)
                case.ties(tie_y)
            straps.append(device_y)
            y += 2 * PITCH
        elif piece.startswith("R"):
            # Dummy rows, unlabelled, with their gates held at VSS
            for _ in range(int(piece[1:])):
                for c in range(len(kinds)):
                    case.column = c
                    case.gate(y + PITCH // 2)
                straps.append(y + PITCH // 2)
                y += PITCH
        elif piece == "T":
            for c in range(len(kinds)):
                if c not in untapped:
                    case.column = c
                    case.ties(y + PITCH // 2)
            y += PITCH
        else:
            for _ in range(int(piece)):
                flipped = row % 2 == 0
                for c, kind in enumerate(kinds):
                    case.column = c
                    case.gate(y + PITCH // 2)
                    if (c, row) in unlabelled:
                        continue
                    name = f"{PREFIXES[kind]}{row}_{indices[c]}"
                    spots = (("q", 1380, 350), ("qb", 2400, 200), ("rn", 4410, 500)) if kind == "b" \
                        else (("rn", 4410, 500),)
                    for suffix, x, offset in spots:
                        case.label(f"{name}_{suffix}", x + (shifted.get(c, 0) * (-1 if c % 2 else 1)),
                                   y + (PITCH - offset if flipped else offset))
                row += 1
                y += PITCH
    right = len(kinds) * WIDTH

    # Guard ring on VSS, its lower side cut by the gap option
    inner = db.Box(-CLEARANCE, -CLEARANCE, right + CLEARANCE, y + CLEARANCE)
    outer = inner.enlarged(RING, RING)
    middle = (outer.left + outer.right) // 2
    lower = [(outer.left, outer.right)]
    if "gap" in options:
        lower = [(outer.left, middle - CONTACT // 2), (middle + CONTACT // 2, outer.right)]
    sides = [db.Box(x0, outer.bottom, x1, inner.bottom) for x0, x1 in lower]
    sides += [db.Box(outer.left, inner.top, outer.right, outer.top),
              db.Box(outer.left, inner.bottom, inner.left, inner.top),
              db.Box(inner.right, inner.bottom, outer.right, inner.top)]
    case.column = 0
    for side in sides:
        for layer in ((1, 0), (14, 0), (8, 0)):
            case.box(layer, side.left, side.bottom, side.right, side.top)
        centre = side.center()
        case.contact(centre.x - CONTACT if side.width() > side.height() else centre.x, centre.y)
    case.label("VSS", outer.left + RING // 2, 0)

    # Hold the dummies' gates at VSS on a Metal1 strap to the ring
    if "floating" not in options:
        for strap in straps:
            case.box((8, 0), inner.left - 100, strap - 100, right, strap + 100)
    case.layout.write(output)
    print(f"tile_case.py: wrote {output}")


# Copy a layout with a gap one contact wide cut out of every layer across
# the lower ring side, a quarter along and clear of the VSS label in its middle
def cut(output, source):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cells()[0]
    extent = top.bbox()
    middle = (3 * extent.left + extent.right) // 4 // 5 * 5
    gap = db.Region(db.Box(middle - CONTACT // 2, extent.bottom, middle + CONTACT // 2,
                           extent.bottom + RING + CLEARANCE // 2))
    clear(layout, top, gap, layout.layer_indexes())
    layout.write(output)
    print(f"tile_case.py: wrote {output} with the ring cut at x {middle / 1000:g} um")


# Remove a region from the given layers of a top cell, flattening it first
def clear(layout, top, region, indexes):
    top.flatten(True)
    for index in indexes:
        shapes = db.Region(top.shapes(index))
        if (shapes & region).is_empty():
            continue
        kept = shapes - region
        top.shapes(index).clear(db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths)
        top.shapes(index).insert(kept)


# Copy a layout without the ties of one tap piece
# The piece lies between the read-node labels LOWER and UPPER of one column,
# and across that column from the middle between its labels and the left
# neighbour's (LEFT) to the middle between its labels and the right
# neighbour's (RIGHT). Activ, pSD and Cont go from that box.
def untap(output, source, lower, upper, left, right):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cells()[0]
    spots = {}
    for index in layout.layer_indexes():
        for text in db.Texts(top.begin_shapes_rec(index)).each():
            spots[text.string] = (text.x, text.y)
    for name in (lower, upper, left, right):
        if name not in spots:
            raise SystemExit(f"tile_case.py: {source} has no label {name}")
    x = spots[lower][0]
    box = db.Box((spots[left][0] + x) // 2, spots[lower][1], (x + spots[right][0]) // 2, spots[upper][1])
    indexes = [layout.find_layer(*pair) for pair in ((1, 0), (14, 0), (6, 0))]
    clear(layout, top, db.Region(box), [index for index in indexes if index is not None])
    layout.write(output)
    print(f"tile_case.py: wrote {output} without the ties at x {box.left / 1000:g} to {box.right / 1000:g} um")


# Run as: $PYTHON_EXE tests/tile_case.py OUT.gds COLUMNS PLAN [OPTION ...]
#     or: $PYTHON_EXE tests/tile_case.py OUT.gds cut IN.gds
#     or: $PYTHON_EXE tests/tile_case.py OUT.gds untap IN.gds LOWER UPPER LEFT RIGHT
def main():
    arguments = sys.argv[1:]
    if len(arguments) == 3 and arguments[1] == "cut":
        cut(arguments[0], arguments[2])
    elif len(arguments) == 7 and arguments[1] == "untap":
        untap(arguments[0], arguments[2], *arguments[3:])
    elif len(arguments) >= 3 and arguments[1] not in ("cut", "untap"):
        build(arguments[0], arguments[1], arguments[2], arguments[3:])
    else:
        raise SystemExit("tile_case.py: usage OUT.gds COLUMNS PLAN [OPTION ...], OUT.gds cut IN.gds, "
                         "or OUT.gds untap IN.gds LOWER UPPER LEFT RIGHT")


if __name__ == "__main__":
    main()
