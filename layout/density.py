"""usage: python3 layout/density.py [CELL_FOLDER ...]

With no argument every drawn cell under build/layout is read. Each folder holds
CELL.gds and density.txt, whose lines are

    NAME CURRENT_MA LAYER X1 Y1 X2 Y2 [PIECES]

A metal line is a horizontal or vertical cut across the conductor; a contact or
via line is a box whose cuts are counted.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# GDS layer, datatype
LAYERS = {
    "contact": (6, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "via5": (125, 0),
    "metal6": (126, 0),
    "via6": (133, 0),
    "metal7": (134, 0),
}

# SG13G2 Process Specification, section 2.15, 11 years at 105 C
# metal: mA/um, and the whole-piece limit in mA up to the narrow width in um
METALS = {
    "metal1": (1.0, 0.36, 0.36),
    "metal2": (2.0, 0.30, 0.6),
    "metal3": (2.0, 0.30, 0.6),
    "metal4": (2.0, 0.30, 0.6),
    "metal5": (2.0, 0.30, 0.6),
    "metal6": (15.0, 0.0, 0.0),
    "metal7": (16.0, 0.0, 0.0),
}
# mA a cut, and the side of the kit's square cut in um
# The kit's PCells draw bar contacts, so a cut is counted as its area in squares.
CUTS = {
    "contact": (0.3, 0.16),
    "via1": (0.4, 0.19),
    "via2": (0.4, 0.19),
    "via3": (0.4, 0.19),
    "via4": (0.4, 0.19),
    "via5": (1.4, 0.42),
    "via6": (10.0, 0.9),
}
CUT_MARGIN = 1.5


class DensityError(Exception):
    pass


def read_paths(path):
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{path}: missing")
    paths = []
    names = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        where = f"{path}:{number}"
        if len(fields) not in (7, 8):
            raise DensityError(f"{where}: expected NAME CURRENT_MA LAYER X1 Y1 X2 Y2 [PIECES], got '{line}'")
        name, layer = fields[0], fields[2]
        if name in names:
            raise DensityError(f"{where}: {name} listed twice")
        names.add(name)
        if layer not in LAYERS:
            raise DensityError(f"{where}: unknown layer '{layer}'")
        try:
            current = float(fields[1])
            x1, y1, x2, y2 = (float(value) for value in fields[3:7])
            pieces = int(fields[7]) if len(fields) == 8 else 1
        except ValueError:
            raise DensityError(f"{where}: current, coordinates and pieces must be numbers, got '{line}'")
        if not (current > 0 and math.isfinite(current)):
            raise DensityError(f"{where}: current must be positive, got '{line}'")
        if layer in METALS:
            if (x1 != x2) == (y1 != y2):
                raise DensityError(f"{where}: a metal cut line must be horizontal or vertical, got '{line}'")
            if pieces < 1:
                raise DensityError(f"{where}: pieces must be at least 1, got '{line}'")
        elif x1 >= x2 or y1 >= y2:
            raise DensityError(f"{where}: a cut box needs X1 < X2 and Y1 < Y2, got '{line}'")
        paths.append(dict(name=name, current=current, layer=layer, points=(x1, y1, x2, y2), pieces=pieces))
    if not paths:
        raise DensityError(f"{path}: no paths")
    return paths


class Drawing:
    def __init__(self, gds):
        gds = Path(gds)
        if not gds.is_file():
            raise DensityError(f"{gds}: missing")
        self.layout = db.Layout()
        self.layout.read(str(gds))
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise DensityError(f"{gds}: expected one top cell, found {len(tops)}")
        self.top = tops[0]
        self.regions = {}

    def region(self, layer):
        if layer not in self.regions:
            index = self.layout.find_layer(*LAYERS[layer])
            shapes = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[layer] = shapes.merged()
        return self.regions[layer]

    def units(self, *values):
        return [int(round(value / self.layout.dbu)) for value in values]

    def widths(self, layer, x1, y1, x2, y2):
        """Lengths in um of the pieces of the layer that the cut line crosses."""
        line = db.Edges([db.Edge(*self.units(x1, y1, x2, y2))])
        inside = (line & self.region(layer)).merged()
        return sorted(edge.length() * self.layout.dbu for edge in inside.each())

    def cuts(self, layer, x1, y1, x2, y2):
        """Cuts of the layer inside the box, in squares of the kit's cut."""
        box = db.Region(db.Box(*self.units(x1, y1, x2, y2)))
        area = self.region(layer).inside(box).area() * self.layout.dbu ** 2
        return math.floor(area / CUTS[layer][1] ** 2 * 100 + 1e-6) / 100


def capacity(layer, amount):
    """Current in mA that the crossing may carry: amount is a list of widths or a cut count."""
    if layer in METALS:
        density, narrow, whole = METALS[layer]
        return sum(whole if width <= narrow else width * density for width in amount)
    return amount * CUTS[layer][0] / CUT_MARGIN


def check(paths, drawing):
    rows = []
    for path in paths:
        layer = path["layer"]
        if layer in METALS:
            widths = drawing.widths(layer, *path["points"])
            if len(widths) != path["pieces"]:
                raise DensityError(f"{path['name']}: the cut line crosses {len(widths)} pieces of {layer}, "
                                   f"expected {path['pieces']}")
            amount = widths
            drawn = f"{sum(widths):.2f} um"
        else:
            amount = drawing.cuts(layer, *path["points"])
            if amount == 0:
                raise DensityError(f"{path['name']}: no {layer} cut inside the box")
            drawn = f"{amount:g} cuts"
        limit = capacity(layer, amount)
        rows.append((path["name"], layer, drawn, path["current"], limit, path["current"] / limit))
    return rows


def default_folders():
    folders = [folder for folder in sorted((ROOT / "build" / "layout").glob("*/")) if (folder / "done").exists()]
    if not folders:
        raise DensityError("no drawn cell under build/layout")
    return folders


def main(argv):
    try:
        folders = [Path(arg) for arg in argv[1:]] or default_folders()
        over = []
        print(f"{'path':32} {'layer':8} {'drawn':>12} {'mA':>7} {'limit mA':>9} {'ratio':>6}")
        for folder in folders:
            paths = read_paths(folder / "density.txt")
            drawing = Drawing(folder / f"{folder.name}.gds")
            for name, layer, drawn, current, limit, ratio in check(paths, drawing):
                label = f"{folder.name}.{name}"
                print(f"{label:32} {layer:8} {drawn:>12} {current:7.2f} {limit:9.2f} {ratio:6.2f}")
                if ratio > 1:
                    over.append(f"{label} carries {current:.2f} mA against {limit:.2f} mA on {layer}")
    except DensityError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in over:
        print(f"error: {line}", file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
