# Small tile rule cases

import sys

import klayout.db as db

WIDTH = 5080
PITCH = 1180
CONTACT = 160
RING = 600
CLEARANCE = 1000


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("tile_case")

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(8, 25)).insert(db.Text(text, x, y))

    def contact(self, x, y):
        half = CONTACT // 2
        self.box((6, 0), x - half, y - half, x + half, y + half)

    # An NWell tie and a substrate tie right of it across a column, at height y
    def ties(self, x0, y):
        self.box((1, 0), x0 + 3300, y - 200, x0 + 4000, y + 200)
        self.box((14, 0), x0 + 3200, y - 300, x0 + 4100, y + 300)
        self.contact(x0 + 3650, y)
        self.box((31, 0), x0 + 1300, y - 590, x0 + 3100, y + 590)
        self.box((1, 0), x0 + 1600, y - 200, x0 + 2800, y + 200)
        self.contact(x0 + 2200, y)

    # A gate across Activ with a poly contact, returning the contact's place
    def gate(self, x0, y):
        self.box((1, 0), x0 + 3400, y - 300, x0 + 3800, y + 300)
        self.box((5, 0), x0 + 3200, y - 65, x0 + 4700, y + 65)
        self.box((5, 0), x0 + 4300, y - 150, x0 + 4700, y + 150)
        self.contact(x0 + 4500, y)
        return x0 + 4500, y


# Write a reduced tile of a number of columns
# The plan lists its pieces from the bottom up, comma separated: D for an
# edge dummy, T for a tap row, a number for that many bitcell rows and R
# with a number for that many dummy rows. Each bitcell row carries a gate
# and the labels xbR_C_q, _qb and _rn, each dummy row a gate held at VSS,
# each edge dummy a gate held at VSS and both ties, and each tap row both
# ties, all inside a guard ring whose Metal1 carries the VSS label. Option
# gap cuts the ring one contact wide, and floating leaves the dummies'
# gates off VSS.
def build(output, columns, plan, options):
    case = Case()
    y = 0
    row = 0
    straps = []
    for piece in plan.split(","):
        if piece == "D":
            # Devices next to the array and ties behind them, whichever end the dummy is at
            lower = y == 0
            device_y = y + (3 * PITCH) // 2 if lower else y + PITCH // 2
            tie_y = y + PITCH // 2 if lower else y + (3 * PITCH) // 2
            for c in range(columns):
                case.gate(c * WIDTH, device_y)
                case.ties(c * WIDTH, tie_y)
            straps.append(device_y)
            y += 2 * PITCH
        elif piece.startswith("R"):
            # Dummy rows, unlabelled, with their gates held at VSS
            for _ in range(int(piece[1:])):
                for c in range(columns):
                    case.gate(c * WIDTH, y + PITCH // 2)
                straps.append(y + PITCH // 2)
                y += PITCH
        elif piece == "T":
            for c in range(columns):
                case.ties(c * WIDTH, y + PITCH // 2)
            y += PITCH
        else:
            for _ in range(int(piece)):
                flipped = row % 2 == 0
                for c in range(columns):
                    x0 = c * WIDTH
                    case.gate(x0, y + PITCH // 2)
                    for kind, x, offset in (("q", 1380, 350), ("qb", 2400, 200), ("rn", 4410, 500)):
                        case.label(f"xb{row}_{c}_{kind}", x0 + x, y + (PITCH - offset if flipped else offset))
                row += 1
                y += PITCH
    right = columns * WIDTH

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
    for index in layout.layer_indexes():
        shapes = db.Region(top.shapes(index))
        if (shapes & gap).is_empty():
            continue
        kept = shapes - gap
        top.shapes(index).clear(db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths)
        top.shapes(index).insert(kept)
    layout.write(output)
    print(f"tile_case.py: wrote {output} with the ring cut at x {middle / 1000:g} um")


# Run as: $PYTHON_EXE tests/tile_case.py OUT.gds COLUMNS PLAN [gap] [floating]
#     or: $PYTHON_EXE tests/tile_case.py OUT.gds cut IN.gds
def main():
    arguments = sys.argv[1:]
    if len(arguments) == 3 and arguments[1] == "cut":
        cut(arguments[0], arguments[2])
    elif len(arguments) >= 3 and arguments[1].isdigit():
        build(arguments[0], int(arguments[1]), arguments[2], arguments[3:])
    else:
        raise SystemExit("tile_case.py: usage OUT.gds COLUMNS PLAN [gap] [floating], or OUT.gds cut IN.gds")


if __name__ == "__main__":
    main()
