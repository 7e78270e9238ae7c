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

# Magic labels the read node of every cell in the rows with its flattened
# schematic name: xbR_C_rn in the data columns, xlR_K_rn in the load columns
# and xrR_K_rn in the replica columns
READ_NODE_LABEL = re.compile(r"^x([blr])(\d+)_(\d+)_rn$")
KINDS = {"b": "column", "l": "load column", "r": "replica column"}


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
        self.columns, self.rows = self.find_cells()
        self.bands = self.find_bands()
        self.pitch = self.find_pitch()
        self.netlist = None

    # Group the read-node labels into columns and rows
    # Returns the columns as {name: x} and the tile's rows as {row: y}. Every
    # column must hold a label in every row of the tile, at one x, and each
    # row must stand at one y across the columns, or the rows of that column
    # are not known.
    def find_cells(self):
        cells = {}
        for _, string, x, y in self.texts:
            match = READ_NODE_LABEL.match(string)
            if match:
                kind, row, index = match.group(1), int(match.group(2)), int(match.group(3))
                cells.setdefault(f"{KINDS[kind]} {index}", {}).setdefault(row, set()).add((x, y))
        for kind, label, noun in (("b", "xbR_C_rn", "data columns"), ("r", "xrR_K_rn", "replica columns")):
            if not any(name.startswith(KINDS[kind] + " ") for name in cells):
                raise Undecided(f"no read-node label {label}, so the {noun} are unknown")
        columns, rows = {}, {}
        for name, found in cells.items():
            places = {place for spots in found.values() for place in spots}
            xs = {x for x, _ in places}
            if len(xs) > 1:
                raise Undecided(f"the read-node labels of {name} stand at {len(xs)} places across the rows, "
                                f"from x {um(min(xs))} to {um(max(xs))} um, so its band is unknown")
            columns[name] = xs.pop()
            for row, spots in found.items():
                if len(spots) > 1:
                    raise Undecided(f"{name} holds {len(spots)} read-node labels of row {row}")
                rows.setdefault(row, set()).add(next(iter(spots))[1])
        for row, ys in rows.items():
            if len(ys) > 1:
                raise Undecided(f"row {row} stands at {len(ys)} heights across the columns, "
                                f"from y {um(min(ys))} to {um(max(ys))} um")
        for name, found in cells.items():
            missing = sorted(set(rows) - set(found))
            if missing:
                listed = ", ".join(str(row) for row in missing[:4]) + (" and more" if len(missing) > 4 else "")
                raise Undecided(f"{name} has no read-node label in row {listed} of the tile, so its rows are unknown")
        return columns, {row: ys.pop() for row, ys in rows.items()}

    # Band of each column, between the middles of its read-node labels and its neighbours'
    # Columns alternate in mirror, so two neighbours' read nodes lie mirrored
    # about the edge that they share. The outer edges of the first and last
    # column lie one column pitch beyond their inner ones, and the pitch must
    # be the same across the tile.
    def find_bands(self):
        order = sorted(self.columns.items(), key=lambda item: item[1])
        xs = [x for _, x in order]
        if len(xs) < 3:
            raise Undecided(f"the tile holds {len(xs)} labelled columns, and the column pitch needs three")
        doubled = {high - low for low, high in zip(xs, xs[2:])}
        if len(doubled) > 1:
            raise Undecided(f"the read-node labels do not repeat at one column pitch, which takes "
                            f"{len(doubled)} values from {um(min(doubled) / 2)} to {um(max(doubled) / 2)} um")
        width = doubled.pop() // 2
        if width <= 0:
            raise Undecided("two columns share the x of their read-node labels, so their bands are unknown")
        edges = [(low + high) // 2 for low, high in zip(xs, xs[1:])]
        edges = [edges[0] - width] + edges + [edges[-1] + width]
        return {name: (edges[i], edges[i + 1]) for i, (name, _) in enumerate(order)}

    # Row pitch from the labels
    # The rows are mirrored in pairs, so the labels of rows i and i + 2 lie
    # two pitches apart where no tap row stands between them, and further
    # apart where one does.
    def find_pitch(self):
        heights = sorted(self.rows.values())
        spans = [high - low for low, high in zip(heights, heights[2:])]
        if not spans:
            raise Undecided("the tile holds fewer than three rows, so the row pitch is unknown")
        return min(spans) // 2

    # Columns from left to right
    def ordered(self):
        return sorted(self.bands, key=lambda name: self.bands[name][0])

    # Rows of the tile from the bottom up, as (row, y of its labels)
    def labelled_rows(self):
        return sorted(self.rows.items(), key=lambda item: item[1])

    # Outer edges of the labelled rows
    # Rows come in mirrored pairs, so the outer edge of the lowest row lies
    # one pitch below the middle of the two lowest labels, and likewise at
    # the top.
    def edges(self):
        rows = self.labelled_rows()
        return (rows[0][1] + rows[1][1]) // 2 - self.pitch, (rows[-2][1] + rows[-1][1]) // 2 + self.pitch

    # Line of the tile's columns and rows for the report
    def summary(self):
        counts = {kind: 0 for kind in KINDS.values()}
        for name in self.columns:
            counts[name.rsplit(" ", 1)[0]] += 1
        left = self.bands[self.ordered()[0]][0]
        right = self.bands[self.ordered()[-1]][1]
        return (f"{counts['column']} data, {counts['load column']} load and {counts['replica column']} replica "
                f"columns, each of {len(self.rows)} labelled rows, from x {um(left)} to {um(right)} um")

    # Classify the pitches beyond the labelled rows of a column, outwards
    # A pitch whose gates hold one on VSS is a dummy, the edge dummy's
    # devices or a dummy row, whose access devices and MN6 have their gates
    # on VSS as no data bitcell has. The replica and load cells hold their
    # access devices on VSS too, but each of them is a labelled row, and the
    # walk starts beyond those. A pitch without gates that holds both ties is
    # a tie row or the edge dummy's ties. Anything else ends the walk.
    # Returns the (kind, box) of each pitch, and the box that ended the walk.
    def walk(self, column, side):
        left, right = self.bands[column]
        low, high = self.edges()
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
# the tile and every read-node label, because the tile's ring surrounds the
# periphery and the drivers too. The ring is a merged pSD and Activ polygon
# with a hole that holds that extent, covered by Metal1, with contacts on
# each of its four sides.
def guard_ring(tile):
    extent = tile.gates.bbox()
    for _, string, x, y in tile.texts:
        if READ_NODE_LABEL.match(string):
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
    for column in tile.ordered():
        left, right = tile.bands[column]
        rows = tile.labelled_rows()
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
                misses.append(f"{column} has {len(run)} rows from {run[0][0]} to {run[-1][0]} without a "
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
    for column in tile.ordered():
        rows = tile.labelled_rows()
        for side, row in (("below", rows[0][0]), ("above", rows[-1][0])):
            found, stop = tile.walk(column, side)
            kinds = [kind for kind, _ in found]
            if kinds[-2:] == ["dummy", "ties"]:
                continue
            if kinds and kinds[-1] == "dummy":
                misses.append(f"{column} has a dummy {side} row {row} without NWell and substrate ties "
                              f"beyond it, at {place(stop)}")
            else:
                misses.append(f"{column} has no dummy with a gate on VSS {side} row {row}, at {place(stop)}")
    if misses:
        ends = "1 column end misses its dummy" if len(misses) == 1 else f"{len(misses)} column ends miss their dummy"
        return f"fail: {ends}, first {misses[0]}"
    return "pass"


# Judge every rule of one file
# Returns the line that names the tile's columns, if they are known, and the verdict line of each rule.
def check(path):
    name = os.path.splitext(os.path.basename(path))[0]
    try:
        tile = Tile(path)
    except Undecided as error:
        return [], [f"tile_rules: {name} {rule} error: cannot decide, {error}" for rule in RULES]
    verdicts = []
    for rule, judge in zip(RULES, (guard_ring, tap_rows, edge_dummies)):
        try:
            result = judge(tile)
        except Undecided as error:
            result = f"error: cannot decide, {error}"
        verdicts.append(f"tile_rules: {name} {rule} {result}")
    return [f"tile_rules: {name} holds {tile.summary()}"], verdicts


# Run as: $PYTHON_EXE checks/tile_rules.py TILE.gds [TILE.gds ...]
# Exits with 1 when a rule fails or cannot be decided, and with 2 on a wrong call.
def main():
    if len(sys.argv) < 2:
        print("tile_rules.py: usage TILE.gds [TILE.gds ...]", file=sys.stderr)
        return 2
    missed = 0
    for path in sys.argv[1:]:
        print(f"tile_rules: checking {path}", flush=True)
        notes, verdicts = check(path)
        for line in notes + verdicts:
            print(line, flush=True)
        missed += sum(not line.endswith(" pass") for line in verdicts)
    print(f"tile_rules: {missed} rules failed or undecided")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
