# Density fill of a finished block

import json
import math
import os
import re
import sys

import klayout.db as db

# Fillers in the order they are drawn, with the keys of their rules in the
# kit's json file. Each entry of keep gives drawn layers and the key of the
# space that the filler keeps from them, and each entry of edges gives layers
# that the filler may lie in or out of, but keeps that space from their edges.
FILLERS = [
    {"name": "Activ", "filler": "activ_filler", "nofill": ["activ_nofill"],
     "density": ["activ_drw", "activ_mask"], "cut": [],
     "width": ("AFil_a1", "AFil_a"), "space": "AFil_b", "range": ("AFil_g", "AFil_g1"), "margin": "AFil_c",
     "keep": [(["activ_drw", "activ_mask", "activ_pin"], "AFil_c1"),
              (["cont_drw", "gatpoly_drw", "gatpoly_pin"], "AFil_c"),
              (["trans_drw"], "AFil_e"),
              (["pwell_block"], "AFil_i"),
              (["gatpoly_filler"], "GFil_d")],
     "edges": [(["nwell_drw", "nbulay_drw"], "AFil_d")]},
    # The kit gives no space between the two fillers. GatPoly:filler keeps
    # the space of GFil.d from Activ:filler as from drawn Activ, because both
    # are Activ on the mask and an overlap would draw a floating gate.
    {"name": "GatPoly", "filler": "gatpoly_filler", "nofill": ["gatpoly_nofill"],
     "density": ["gatpoly_drw"], "cut": [],
     "width": ("GFil_b", "GFil_a"), "space": "GFil_c", "range": ("GFil_g", None), "margin": "GFil_d",
     "keep": [(["activ_drw", "activ_mask", "activ_pin", "activ_filler", "gatpoly_drw", "gatpoly_pin",
                "cont_drw", "psd_drw", "nsd_block", "salblock_drw"], "GFil_d"),
              (["trans_drw"], "GFil_f")],
     "edges": [(["nwell_drw", "nbulay_drw"], "GFil_e")]},
] + [
    {"name": f"Metal{n}", "filler": f"metal{n}_filler", "nofill": [f"metal{n}_nofill", "nometfiller_drw"],
     "density": [f"metal{n}_drw"], "cut": [f"metal{n}_slit"],
     "width": ("MFil_a1", "MFil_a2"), "space": "MFil_b",
     "range": ("M1_j", "M1_k") if n == 1 else ("Mn_j", "Mn_k"), "margin": "MFil_c",
     "keep": [([f"metal{n}_drw", f"metal{n}_pin"], "MFil_c"), (["trans_drw"], "MFil_d")],
     "edges": []}
    for n in range(1, 6)
] + [
    {"name": f"TopMetal{n}", "filler": f"topmetal{n}_filler", "nofill": [f"topmetal{n}_nofill", "nometfiller_drw"],
     "density": [f"topmetal{n}_drw"], "cut": [f"topmetal{n}_slit"],
     "width": (f"TM{n}Fil_a", f"TM{n}Fil_a1"), "space": f"TM{n}Fil_b",
     "range": (f"TM{n}_c", f"TM{n}_d"), "margin": f"TM{n}Fil_c",
     "keep": [([f"topmetal{n}_drw", f"topmetal{n}_pin"], f"TM{n}Fil_c"), (["trans_drw"], f"TM{n}Fil_d")],
     "edges": []}
    for n in (1, 2)
]


# Values of the SG13G2 Layout Rules (Sections 5.6 and 5.18) that the kit's
# json files give larger, from before the rules' revision that lowered them.
# The rules' values are laid over the json files', so that metal filler fits
# the narrow free areas between the periphery cells.
LAYOUT_RULES = {"AFil_b": 0.42, "MFil_a1": 1.0, "MFil_b": 0.42}


def defaults():
    """Steps of the grid search in nanometres, and the density aimed at above each minimum."""
    return {
        "grid": 5,
        "size_step": 500,
        "extra_spaces": [0, 500, 1000, 2000, 4000, 8000],
        "headroom": 0.01,
    }


class FillError(Exception):
    pass


# Kit files

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FillError("PDK_ROOT is not set, and the kit's rule values lie under it")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout")


def read_rules():
    """Rule values in um, the process file's over the deck's defaults, merged as the density deck merges them."""
    folder = kit_folder()
    rules = {}
    for path in (os.path.join(folder, "tech", "drc", "rule_decks", "sg13g2_tech_default.json"),
                 os.path.join(folder, "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")):
        try:
            with open(path) as handle:
                rules.update(json.load(handle)["drc_rules"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise FillError(f"cannot read the kit's rule values from {path}: {error}")
    rules.update(LAYOUT_RULES)
    keys = {filler[field] for filler in FILLERS for field in ("space", "margin")}
    keys |= {key for filler in FILLERS for key in filler["width"] + filler["range"] if key}
    keys |= {key for filler in FILLERS for _, key in filler["keep"] + filler["edges"]}
    missing = sorted(key for key in keys if not isinstance(rules.get(key), (int, float)))
    if missing:
        raise FillError(f"the kit's rule values give no number for {', '.join(missing)}")
    return rules


def read_layers():
    """Layer and datatype of every name in the kit's layers_def.drc."""
    path = os.path.join(kit_folder(), "tech", "drc", "rule_decks", "layers_def.drc")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FillError(f"cannot read the kit's layer table {path}: {error}")
    layers = {name: (int(layer), int(datatype))
              for name, layer, datatype in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    names = {name for filler in FILLERS for name in [filler["filler"]] + filler["nofill"] + filler["density"]
             + filler["cut"] + [layer for names, _ in filler["keep"] + filler["edges"] for layer in names]}
    missing = sorted(names - set(layers))
    if missing:
        raise FillError(f"{path} gives no layer for {', '.join(missing)}")
    return layers


# Layout access

def read_layout(path):
    if not os.path.isfile(path):
        raise FillError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise FillError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FillError(f"{path} has {len(tops)} top cells, and fill needs exactly one")
    return layout, tops[0]


class Block:
    """A layout's top cell, read through the kit's layer names."""

    def __init__(self, layout, cell, layers):
        self.layout, self.cell, self.layers = layout, cell, layers
        self.read = {}

    def region(self, names):
        """The merged shapes of the named layers, read once until the next insert."""
        key = tuple(names)
        if key not in self.read:
            shapes = db.Region()
            for name in names:
                index = self.layout.find_layer(*self.layers[name])
                if index is not None:
                    shapes += db.Region(self.cell.begin_shapes_rec(index))
            self.read[key] = shapes.merged()
        return self.read[key].dup()

    def insert(self, name, shapes):
        self.cell.shapes(self.layout.layer(*self.layers[name])).insert(shapes)
        self.read.clear()

    def chip(self):
        """The area that the density deck divides by: prBoundary, else EdgeSeal's boundary, else the extent."""
        for name in ("prboundary_drw", "edgeseal_bound"):
            shapes = self.region([name])
            if not shapes.is_empty():
                return name, shapes
        return "extent", db.Region(self.cell.bbox())


# Geometry

def rectangles(frame, width, height, pitch_x, pitch_y, x0, y0):
    """A grid of rectangles across the box, as the AND of rows and columns, with one at (x0, y0) from its corner."""
    rows, columns = db.Region(), db.Region()
    for y in range(frame.bottom + y0 % pitch_y - pitch_y, frame.top, pitch_y):
        rows.insert(db.Box(frame.left, y, frame.right, y + height))
    for x in range(frame.left + x0 % pitch_x - pitch_x, frame.right, pitch_x):
        columns.insert(db.Box(x, frame.bottom, x + width, frame.top))
    return rows & columns


def clip(shapes, free, least, space):
    """Pieces of the shapes in the free region that keep the least width and the filler space."""
    shrink = least // 2 - 1
    pieces = (shapes & free).sized(-shrink).sized(shrink).merged()

    # Drop pieces with a neck under the least width
    # The opening leaves the two arms of a piece clipped into an L, which can
    # meet across a diagonal narrower than the least width.
    narrow = pieces.width_check(least).polygons(1)
    pieces = pieces.not_interacting(narrow)

    # Drop pieces that face another piece, or a part of themselves, under the space
    close = pieces.space_check(space).polygons(1)
    return pieces.not_interacting(close)


class Layer:
    """One filler's rule values in database units, its limits and its free region."""

    def __init__(self, block, filler, rules, chip, options):
        self.block, self.filler, self.rules, self.options = block, filler, rules, options
        self.dbu = block.layout.dbu
        self.unit = self.to_grid(options["grid"] / 1000, True)
        self.frame = chip.bbox()
        self.chip_area = chip.area()
        low_key, high_key = filler["range"]
        self.low = rules[low_key]
        self.high = rules[high_key] if high_key else None
        self.aim = self.low + options["headroom"]

        # The drawn density layers with any earlier filler, less the cut,
        # are measured once, so that each trial adds only the area of its own
        # pieces outside them (see density)
        drawn = block.region(filler["density"] + [filler["filler"]])
        cut = block.region(filler["cut"])
        self.drawn_area = (drawn - cut).area()
        taken = (drawn + cut).merged()
        self.least = self.to_grid(rules[filler["width"][0]], True)
        self.most = self.to_grid(rules[filler["width"][1]], False)
        self.space = self.to_grid(rules[filler["space"]], True)

        # Keep filler clear of the block's edge, so that a neighbour's shapes there stay clear too
        margin = max(self.to_grid(rules[filler["margin"]], True), (self.space + 1) // 2)
        self.window = chip.sized(-margin)

        # Grow the drawn layers by the spaces that the filler keeps from them
        blocked = block.region(filler["nofill"])
        for names, key in filler["keep"]:
            blocked += block.region(names).sized(self.to_grid(rules[key], True))
        for names, key in filler["edges"]:
            space = self.to_grid(rules[key], True)
            shapes = block.region(names)
            blocked += shapes.sized(space) - shapes.sized(-space)
        self.blocked = blocked + block.region([filler["filler"]]).sized(self.space)

        # The part of the drawn, filler and cut shapes that lies outside the
        # blocked region, where a trial's pieces can reach it: only cut
        # shapes outside the drawn layers, since every filler keeps a space
        # from its own drawn layers and from earlier filler
        self.outside = taken - self.blocked
        self.before = self.density(db.Region())

    def to_grid(self, value_um, up):
        """A rule value in database units on the drawing grid, rounded up for minima and down for maxima."""
        steps = value_um * 1000 / self.options["grid"]
        steps = math.ceil(steps - 1e-9) if up else math.floor(steps + 1e-9)
        return int(round(steps * self.options["grid"] / (self.dbu * 1000)))

    def density(self, added):
        """Density with the added shapes: the area of (drawn + added) - cut over the chip's.

        The added shapes must lie outside the blocked region, as every trial's
        pieces do, because they are clipped to the free region. Their area
        then adds to the drawn area less the part that meets a shape outside
        the blocked region."""
        return (self.drawn_area + (added - self.outside).area()) / self.chip_area

    def needed(self):
        return self.before < self.aim and (self.high is None or self.before <= self.high)

    def free(self, more=None):
        """The window without the blocked region, closed first so that no gap in it is under the filler space."""
        blocked = self.blocked if more is None else self.blocked + more
        half = (self.space + 1) // 2
        return self.window - blocked.merged().sized(half).sized(-half)

    def sizes(self):
        step = self.to_grid(self.options["size_step"] / 1000, True)
        return sorted(set(list(range(self.least, self.most, step)) + [self.most]))

    def pitches(self, size):
        for extra in self.options["extra_spaces"]:
            pitch = size + self.space + self.to_grid(extra / 1000, True)
            for offset in (0, pitch // 2 // self.unit * self.unit):
                yield pitch, offset

    def trials(self):
        """Every grid of squares, clipped to the free region, as (density, text, shapes)."""
        free = self.free()
        found = []
        if free.is_empty():
            return found
        for size in self.sizes():
            for pitch, offset in self.pitches(size):
                placed = clip(rectangles(self.frame, size, size, pitch, pitch, offset, offset),
                              free, self.least, self.space)
                if not placed.is_empty():
                    text = f"squares of {size * self.dbu:.3f} um at {pitch * self.dbu:.3f} um pitch"
                    found.append((self.density(placed), text, placed))
        return found

    def allowed(self, value):
        return self.high is None or value <= self.high


def sparsest(layer, trials):
    """The sparsest trial that reaches the aim without passing the maximum, else the densest allowed."""
    allowed = sorted((trial for trial in trials if layer.allowed(trial[0])), key=lambda trial: trial[0])
    for trial in allowed:
        if trial[0] >= layer.aim:
            return trial
    return allowed[-1] if allowed else None


def front_trials(activ, poly):
    """Rows of Activ squares between rows of GatPoly bars, each a GFil.d space from the next.

    Both fillers compete for the same free area, so they are drawn as one
    pattern and tried together. Returns ((density, text, shapes) of Activ,
    the same of GatPoly) pairs."""
    activ_free = activ.free()
    found = []
    if activ_free.is_empty():
        return found
    away = poly.to_grid(poly.rules["GFil_d"], True)
    for size in activ.sizes():
        for pitch_x, offset in activ.pitches(size):
            bar = min(pitch_x - poly.space, poly.most)
            for height in poly.sizes():
                pitch_y = size + height + 2 * away
                placed = clip(rectangles(activ.frame, size, size, pitch_x, pitch_y, offset, 0),
                              activ_free, activ.least, activ.space)
                bars = rectangles(poly.frame, bar, height, pitch_x, pitch_y, offset, size + away)
                poly_placed = clip(bars, poly.free(placed.sized(away)), poly.least, poly.space)
                text = f"squares of {size * activ.dbu:.3f} um at {pitch_x * activ.dbu:.3f} by {pitch_y * activ.dbu:.3f} um pitch"
                poly_text = f"bars of {bar * poly.dbu:.3f} by {height * poly.dbu:.3f} um between the Activ rows"
                found.append(((activ.density(placed), text, placed), (poly.density(poly_placed), poly_text, poly_placed)))
    return found


def fill_front(block, rules, chip, options):
    """Fill Activ and GatPoly, as one pattern where both need filler."""
    activ = Layer(block, FILLERS[0], rules, chip, options)
    poly = Layer(block, FILLERS[1], rules, chip, options)
    if activ.needed() and poly.needed():
        pairs = [pair for pair in front_trials(activ, poly) if activ.allowed(pair[0][0])]
        reaching = [pair for pair in pairs if pair[0][0] >= activ.aim and pair[1][0] >= poly.aim]
        if reaching:
            chosen = min(reaching, key=lambda pair: (pair[0][0], pair[1][0]))
        elif pairs:
            chosen = max(pairs, key=lambda pair: min(pair[0][0] / activ.aim, pair[1][0] / poly.aim))
        else:
            chosen = (None, None)
        return [figures(activ, chosen[0]), figures(poly, chosen[1])]

    # Read GatPoly again once Activ:filler is drawn, so that it keeps its space from it
    first = figures(activ, sparsest(activ, activ.trials()) if activ.needed() else None)
    poly = Layer(block, FILLERS[1], rules, chip, options)
    return [first, figures(poly, sparsest(poly, poly.trials()) if poly.needed() else None)]


def fill_back(block, filler, rules, chip, options):
    layer = Layer(block, filler, rules, chip, options)
    return figures(layer, sparsest(layer, layer.trials()) if layer.needed() else None)


def figures(layer, trial):
    """Draw the chosen trial and return the layer's figures."""
    result = {"name": layer.filler["name"], "before": layer.before, "after": layer.before,
              "low": layer.low, "high": layer.high, "text": "no filler", "count": 0}
    if trial is not None and trial[0] > layer.before:
        value, text, placed = trial
        # The trials' densities rest on the pieces lying outside the blocked
        # region, so the chosen one is measured again in full
        shapes = layer.block.region(layer.filler["density"] + [layer.filler["filler"]]) + placed
        full = (shapes.merged() - layer.block.region(layer.filler["cut"])).area() / layer.chip_area
        if full != value:
            raise FillError(f"{layer.filler['name']}: the chosen filler gives a density of {percent(full)} "
                            f"measured in full, not the {percent(value)} of its trial")
        layer.block.insert(layer.filler["filler"], placed)
        result.update(after=value, text=f"{placed.count()} pieces of {text}", count=placed.count())
    return result


def percent(value):
    return "none" if value is None else f"{value * 100:.2f}%"


def fill(input_path, output_path, options=None):
    """Fill every layer of the input's top cell and write it. Returns the figures and the failures."""
    options = {**defaults(), **(options or {})}
    rules = read_rules()
    layers = read_layers()
    layout, cell = read_layout(input_path)
    block = Block(layout, cell, layers)
    source, chip = block.chip()
    print(f"fill.py: {cell.name} chip area {chip.area() * layout.dbu ** 2:.3f} um2 from the {source}")

    print("fill.py: filling Activ and GatPoly")
    results = fill_front(block, rules, chip, options)
    for filler in FILLERS[2:]:
        print(f"fill.py: filling {filler['name']}")
        results.append(fill_back(block, filler, rules, chip, options))

    failures = []
    for result in results:
        print(f"fill.py: {result['name']} before {percent(result['before'])} after {percent(result['after'])} "
              f"range {percent(result['low'])} to {percent(result['high'])}, {result['text']}")
        if result["after"] < result["low"]:
            failures.append(f"{result['name']} density {percent(result['after'])} after fill is under "
                            f"the kit's minimum of {percent(result['low'])}")
        if result["high"] is not None and result["after"] > result["high"]:
            failures.append(f"{result['name']} density {percent(result['after'])} after fill is over "
                            f"the kit's maximum of {percent(result['high'])}")

    # Write the layout even when a layer misses its range, so that the fill can be looked at
    layout.write(output_path)
    print(f"fill.py: wrote {output_path}")
    return results, failures


def main():
    if len(sys.argv) != 3:
        print("fill.py: usage IN.gds OUT.gds", file=sys.stderr)
        return 2
    try:
        results, failures = fill(sys.argv[1], sys.argv[2])
    except FillError as error:
        print(f"fill.py: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"fill.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
