# Tile geometry rules

import os
import re
import sys

import klayout.db as db

RULES = ("guard_ring", "tap_rows", "edge_dummies")
LONGEST_RUN = 8

# Drawn layers of the kit's layers_def.drc, datatype 0, so that the fillers (x/22) take no part
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)

# Conductors from GatPoly up to Metal5, each joined to the next through its via
CONDUCTORS = (("gatpoly", (5, 0)), ("cont", (6, 0)), ("metal1", (8, 0)), ("via1", (19, 0)),
              ("metal2", (10, 0)), ("via2", (29, 0)), ("metal3", (30, 0)), ("via3", (49, 0)),
              ("metal4", (50, 0)), ("via4", (66, 0)), ("metal5", (67, 0)))
METAL_TEXTS = {(8, 25): "metal1", (10, 25): "metal2", (30, 25): "metal3", (50, 25): "metal4",
               (67, 25): "metal5"}

# Magic labels each data bitcell's inner nets xbR_C_q, xbR_C_qb and xbR_C_rn
BITCELL_LABEL = re.compile(r"^xb(\d+)_(\d+)_(q|qb|rn)$")


class Undecided(Exception):
    pass


# Write nanometres as micrometres
def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


# Name a box in micrometres
def place(box):
    return f"x {um(box.left)} to {um(box.right)} um, y {um(box.bottom)} to {um(box.top)} um"


# Read a GDS file with one top cell
def read(path):
    if not os.path.isfile(path):
        raise Undecided(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Undecided(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Undecided(f"{path} has {len(tops)} top cells, and the check needs one")
    return layout, tops[0]


# Merge the shapes of one layer
def region(layout, top, pair):
    return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()


# Collect every label as (layer, text, x, y)
def texts(layout, top):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        iterator = top.begin_shapes_rec(index)
        iterator.shape_flags = db.Shapes.STexts
        while not iterator.at_end():
            text = iterator.shape().text.transformed(iterator.trans())
            found.append(((info.layer, info.datatype), text.string, text.x, text.y))
            iterator.next()
    return found


class Tile:
    def __init__(self, path):
        layout, top = read(path)
        self.activ = region(layout, top, ACTIV)
        self.psd = region(layout, top, PSD)
        self.nwell = region(layout, top, NWELL)
        self.cont = region(layout, top, CONT)
        self.metal1 = region(layout, top, METAL1)
        self.gates = self.activ & region(layout, top, GATPOLY)
        self.texts = texts(layout, top)

        # Find ties as Activ with a contact: in pSD outside NWell, or in NWell outside pSD
        # Magic writes no nSD, so an NWell tie is Activ in NWell that pSD leaves n-type.
        self.substrate_ties = ((self.activ & self.psd) - self.nwell).interacting(self.cont)
        self.nwell_ties = ((self.activ & self.nwell) - self.psd).interacting(self.cont)

        self.layout, self.top = layout, top
        self.columns = self.find_columns()
        self.pitch = self.find_pitch()
        self.netlist = None

    # Group the bitcell labels into columns of rows
    # Returns {column: {row: {kind: (x, y)}}} of the data columns.
    def find_columns(self):
        columns = {}
        for _, string, x, y in self.texts:
            match = BITCELL_LABEL.match(string)
            if match:
                row, column, kind = int(match.group(1)), int(match.group(2)), match.group(3)
                columns.setdefault(column, {}).setdefault(row, {})[kind] = (x, y)
        if not columns:
            raise Undecided("no bitcell label xbR_C_q, so no row or column is known")
        for column, rows in columns.items():
            for row, kinds in rows.items():
                if "q" not in kinds:
                    raise Undecided(f"the bitcell of row {row} and column {column} has no q label")
        return columns

    # Row pitch from the q labels
    # The rows are mirrored in pairs, so the labels of rows i and i + 2 lie
    # two pitches apart where no tap row stands between them, and further
    # apart where one does.
    def find_pitch(self):
        spans = []
        for rows in self.columns.values():
            heights = sorted(kinds["q"][1] for kinds in rows.values())
            spans += [high - low for low, high in zip(heights, heights[2:])]
        if not spans:
            raise Undecided("no column holds three bitcell rows, so the row pitch is unknown")
        return min(spans) // 2

    # Band of a column between the outermost of its bitcell labels, in x
    def band(self, column):
        xs = [x for kinds in self.columns[column].values() for x, _ in kinds.values()]
        return min(xs), max(xs)

    # Labelled rows of a column from the bottom up, as (row, y of its q label)
    def rows(self, column):
        return sorted(((row, kinds["q"][1]) for row, kinds in self.columns[column].items()),
                      key=lambda item: item[1])

    # Outer edges of the labelled rows of a column
    # Rows come in mirrored pairs, so the outer edge of the lowest row lies
    # one pitch below the middle of the two lowest labels, and likewise at
    # the top.
    def edges(self, column):
        rows = self.rows(column)
        if len(rows) < 2:
            raise Undecided(f"column {column} holds one bitcell row, so its row pairs are unknown")
        return (rows[0][1] + rows[1][1]) // 2 - self.pitch, (rows[-2][1] + rows[-1][1]) // 2 + self.pitch

    # Classify the pitches beyond the labelled rows of a column, outwards
    # A pitch whose gates hold one on VSS is a dummy, the edge dummy's
    # devices or a dummy row, whose access devices and MN6 have their gates
    # on VSS as no data bitcell has. A pitch without gates that holds both
    # ties is a tie row or the edge dummy's ties. Anything else ends the walk.
    # Returns the (kind, box) of each pitch, and the box that ended the walk.
    def walk(self, column, side):
        left, right = self.band(column)
        low, high = self.edges(column)
        found = []
        while True:
            step = len(found) * self.pitch
            if side == "below":
                box = db.Box(left, low - step - self.pitch, right, low - step)
            else:
                box = db.Box(left, high + step, right, high + step + self.pitch)
            gates = self.gates & db.Region(box)
            if not gates.is_empty() and self.held(gates):
                found.append(("dummy", box))
            elif gates.is_empty() and self.tied(box):
                found.append(("ties", box))
            else:
                return found, box

    # Pitches of the walk inside the edge dummy
    def inner(self, column, side):
        found, _ = self.walk(column, side)
        if [kind for kind, _ in found[-2:]] == ["dummy", "ties"]:
            return found[:-2]
        return found

    # Whether one of the gates is on the VSS net
    def held(self, gates):
        l2n, layers, vss = self.vss_net()
        for gate in gates.each():
            net = l2n.probe_net(layers["gatpoly"], gate.bbox().center())
            if net is not None and net.cluster_id == vss.cluster_id:
                return True
        return False

    # Whether a box holds both an NWell tie and a substrate tie
    def tied(self, box):
        window = db.Region(box)
        return not (self.nwell_ties & window).is_empty() and \
            not (self.substrate_ties & window).is_empty()

    # Extract the nets of the conductors and find VSS by its label
    def vss_net(self):
        if self.netlist is None:
            l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
            layers = {}
            for name, pair in CONDUCTORS:
                layers[name] = l2n.make_layer(self.layout.layer(*pair), name)
                l2n.connect(layers[name])
            for (lower, _), (upper, _) in zip(CONDUCTORS, CONDUCTORS[1:]):
                l2n.connect(layers[lower], layers[upper])
            l2n.extract_netlist()
            self.netlist = (l2n, layers)
        l2n, layers = self.netlist
        for pair, string, x, y in self.texts:
            if string == "VSS" and pair in METAL_TEXTS:
                net = l2n.probe_net(layers[METAL_TEXTS[pair]], db.Point(x, y))
                if net is not None:
                    return l2n, layers, net
        raise Undecided("no VSS label lies on metal, so the dummies' gate net is unknown")


# Rule guard_ring
# The array is taken as the extent of every gate (Activ under GatPoly) of
# the tile and every bitcell label, because the tile's ring surrounds the
# periphery and the drivers too. The ring is a merged pSD and Activ polygon
# with a hole that holds that extent, covered by Metal1, with contacts on
# each of its four sides.
def guard_ring(tile):
    extent = tile.gates.bbox()
    for _, string, x, y in tile.texts:
        if BITCELL_LABEL.match(string):
            extent += db.Point(x, y)
    ring_ties = (tile.activ & tile.psd).merged()
    for polygon in ring_ties.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if not (db.Region(extent) - inside).is_empty():
                continue
            return ring_sides(tile, polygon, inside.bbox())

    # Name the gap of an open ring from the shape that closing it adds
    for polygon in ring_ties.each():
        if extent.inside(polygon.bbox()):
            shape = db.Region(polygon)
            gap = (shape.sized(1000).sized(-1000) - shape).bbox()
            where = f"a gap at {place(gap)}" if not gap.empty() else f"its box at {place(polygon.bbox())}"
            return f"fail: the pSD and Activ around the devices at {place(extent)} is no closed ring, with {where}"
    return f"fail: no closed pSD and Activ ring surrounds the devices at {place(extent)}"


# Metal1 over the whole ring and contacts on every side
def ring_sides(tile, polygon, hole):
    ring = db.Region(polygon)
    bare = ring - tile.metal1
    if not bare.is_empty():
        return f"fail: the ring lacks Metal1 at {place(bare.bbox())}"
    outer = polygon.bbox()
    sides = {"bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
             "top": db.Box(outer.left, hole.top, outer.right, outer.top),
             "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
             "right": db.Box(hole.right, hole.bottom, outer.right, hole.top)}
    contacts = tile.cont & ring
    for name, box in sides.items():
        if (contacts & db.Region(box)).is_empty():
            return f"fail: the ring's {name} side has no contact at {place(box)}"
    return "pass"


# Rule tap_rows
# Each column's rows run from the labelled rows out to its edge dummies,
# with the dummy rows that the walk finds beyond the labelled ones. Two
# labelled neighbour rows are parted when the band between their labels
# holds an NWell tie and a substrate tie, and a tie row of the walk parts
# the rows on either side. A run of rows between partings or the column's
# ends may be eight rows long at most. The edge dummies themselves are the
# edge_dummies rule's.
def tap_rows(tile):
    misses = []
    for column in sorted(tile.columns):
        left, right = tile.band(column)
        rows = tile.rows(column)
        pieces = [(kind, "a dummy row", box.center().y) for kind, box in reversed(tile.inner(column, "below"))]
        for index, (row, y) in enumerate(rows):
            if index and tile.tied(db.Box(left, rows[index - 1][1], right, y)):
                pieces.append(("ties", "", y))
            pieces.append(("row", f"row {row}", y))
        pieces += [(kind, "a dummy row", box.center().y) for kind, box in tile.inner(column, "above")]
        run = []
        for kind, name, y in pieces + [("ties", "", 0)]:
            if kind in ("row", "dummy"):
                run.append((name, y))
                continue
            if len(run) > LONGEST_RUN:
                misses.append(f"column {column} has {len(run)} rows from {run[0][0]} to {run[-1][0]} without a "
                              f"tap row, at {place(db.Box(left, run[0][1], right, run[-1][1]))}")
            run = []
    if misses:
        runs = "1 run" if len(misses) == 1 else f"{len(misses)} runs"
        return f"fail: {runs} over {LONGEST_RUN} rows, first {misses[0]}"
    return "pass"


# Rule edge_dummies
# Beyond the labelled rows of each column, the walk must end with a pitch
# whose gates hold one on VSS (the dummy's devices) and then a pitch with
# both ties (the dummy's ties).
def edge_dummies(tile):
    misses = []
    for column in sorted(tile.columns):
        rows = tile.rows(column)
        for side, row in (("below", rows[0][0]), ("above", rows[-1][0])):
            found, stop = tile.walk(column, side)
            kinds = [kind for kind, _ in found]
            if kinds[-2:] == ["dummy", "ties"]:
                continue
            if kinds and kinds[-1] == "dummy":
                misses.append(f"column {column} has a dummy {side} row {row} without NWell and substrate ties "
                              f"beyond it, at {place(stop)}")
            else:
                misses.append(f"column {column} has no dummy with a gate on VSS {side} row {row}, at {place(stop)}")
    if misses:
        ends = "1 column end misses its dummy" if len(misses) == 1 else f"{len(misses)} column ends miss their dummy"
        return f"fail: {ends}, first {misses[0]}"
    return "pass"


# Judge every rule of one file
def check(path):
    name = os.path.splitext(os.path.basename(path))[0]
    try:
        tile = Tile(path)
    except Undecided as error:
        return [f"tile_rules: {name} {rule} error: cannot decide, {error}" for rule in RULES]
    lines = []
    for rule, judge in zip(RULES, (guard_ring, tap_rows, edge_dummies)):
        try:
            result = judge(tile)
        except Undecided as error:
            result = f"error: cannot decide, {error}"
        lines.append(f"tile_rules: {name} {rule} {result}")
    return lines


# Run as: $PYTHON_EXE checks/tile_rules.py TILE.gds [TILE.gds ...]
# Exits with 1 when a rule fails or cannot be decided, and with 2 on a wrong call.
def main():
    if len(sys.argv) < 2:
        print("tile_rules.py: usage TILE.gds [TILE.gds ...]", file=sys.stderr)
        return 2
    missed = 0
    for path in sys.argv[1:]:
        print(f"tile_rules: checking {path}", flush=True)
        for line in check(path):
            print(line, flush=True)
            missed += not line.endswith(" pass")
    print(f"tile_rules: {missed} rules failed or undecided")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
