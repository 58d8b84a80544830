"""usage: python3 layout/straps.py [STRAPS.txt ...]

Closed-form strap estimates, beside the solved figures of doc/inductance.md.
With no argument every build/layout/CELL/straps.txt is read, and a drawn cell
without one is an error. The folder of a straps.txt names its cell.
"""

import importlib.util
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MU0 = 4e-7 * math.pi * 1e6  # pH/um

# gap from the top of the Metal1 ground to the underside of each metal, in um,
# from the PDK's typical interconnect stack; Metal1 itself is taken over the
# silicon surface
HEIGHTS = {
    "metal1": 1.08,
    "metal2": 0.50,
    "metal3": 1.53,
    "metal4": 2.56,
    "metal5": 3.59,
    "metal6": 4.93,
    "metal7": 9.73,
}
VIAS = {"via1", "via2", "via3", "via4", "via5", "via6"}
ALIASES = {"via": "via1", "v1": "via1", "v2": "via2", "v3": "via3", "v4": "via4", "v5": "via5", "v6": "via6"}
for level in range(1, 8):
    ALIASES[f"m{level}"] = ALIASES[f"met{level}"] = f"metal{level}"

TABLE = ROOT / "doc" / "inductance.md"

# an estimate further than this from its solve is not used
AGREEMENT = 0.2


class StrapError(Exception):
    pass


def effective_permittivity(width, height, permittivity):
    ratio = width / height
    return (permittivity + 1) / 2 + (permittivity - 1) / 2 / math.sqrt(1 + 12 / ratio)


def impedance(width, height, permittivity=1.0):
    # quasi-static microstrip formulas of Pozar, Microwave Engineering, 4th ed.,
    # section 3.8, eq. 3.195 and 3.196
    ratio = width / height
    root = math.sqrt(effective_permittivity(width, height, permittivity))
    if ratio <= 1:
        return 60 / root * math.log(8 / ratio + ratio / 4)
    return 120 * math.pi / (root * (ratio + 1.393 + 0.667 * math.log(ratio + 1.444)))


def inductance_per_um(width, height):
    # a strip over a ground plane in air has the same inductance as in its
    # dielectric, so L' = Z0(air) / c0 = mu0 Z0(air) / eta0
    return MU0 * impedance(width, height) / (120 * math.pi)


def inductance(length, width, layer):
    # A via path stands on the ground rather than over it. It is taken as a
    # strap whose height equals its own rise, which is pessimistic for the wide
    # arrays drawn here.
    layer = ALIASES.get(layer, layer)
    if layer in VIAS:
        height = length
    elif layer in HEIGHTS:
        height = HEIGHTS[layer]
    else:
        raise StrapError(f"unknown layer {layer}")
    return length * inductance_per_um(width, height)


def read_straps(path):
    path = Path(path)
    if not path.is_file():
        raise StrapError(f"{path}: missing")
    straps = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        where = f"{path}:{number}"
        if len(fields) not in (4, 5) or (len(fields) == 5 and fields[4] != "distributed"):
            raise StrapError(f"{where}: expected NAME LENGTH_UM WIDTH_UM LAYER [distributed], got '{line}'")
        name, length, width, layer = fields[:4]
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9]*(\.[A-Za-z0-9]+)?_[A-Za-z0-9_]+", name):
            raise StrapError(f"{where}: bad name '{name}', expected BUDGET[.BRANCH]_PART")
        if name in straps:
            raise StrapError(f"{where}: {name} listed twice")
        try:
            length, width = float(length), float(width)
        except ValueError:
            raise StrapError(f"{where}: length and width must be numbers, got '{line}'")
        if not (length > 0 and width > 0 and math.isfinite(length) and math.isfinite(width)):
            raise StrapError(f"{where}: length and width must be positive, got '{line}'")
        try:
            value = inductance(length, width, layer)
        except StrapError as error:
            raise StrapError(f"{where}: {error}")
        # current drawn evenly along a bar fed from one end sees a third of its inductance
        straps[name] = value / 3 if len(fields) == 5 else value
    if not straps:
        raise StrapError(f"{path}: no straps")
    return straps


def combine(straps):
    """Parts of one budget add in series; its branches (BUDGET.BRANCH_PART) join in parallel."""
    series, branches = {}, {}
    for name, value in straps.items():
        head = name.split("_", 1)[0]
        budget, _, branch = head.partition(".")
        series.setdefault(budget, 0.0)
        if branch:
            branches.setdefault(budget, {})
            branches[budget][branch] = branches[budget].get(branch, 0.0) + value
        else:
            series[budget] += value
    totals = {}
    for budget, value in series.items():
        paths = branches.get(budget, {})
        if len(paths) == 1:
            raise StrapError(f"{budget} has a single branch; name its parts without one")
        totals[budget] = value + (1 / sum(1 / path for path in paths.values()) if paths else 0.0)
    return totals, branches


def solved(path=None):
    """Solved figures of doc/inductance.md by cell and fed parameter."""
    spec = importlib.util.spec_from_file_location("inductance", ROOT / "layout" / "inductance.py")
    inductance = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(inductance)
    try:
        rows, _, _ = inductance.read_table(path or TABLE)
    except inductance.InductanceError as error:
        raise StrapError(str(error))
    found = {}
    for row in rows:
        key = (row["cell"], row["feeds"])
        if key in found:
            raise StrapError(f"{row['where']}: {row['feeds']} of {row['cell']} fed by two sources")
        found[key] = row["solved"]
    return found


def default_files():
    files = []
    for folder in sorted((ROOT / "build" / "layout").glob("*/")):
        if (folder / "done").exists() or (folder / "straps.txt").exists():
            files.append(folder / "straps.txt")
    if not files:
        raise StrapError("no drawn cell under build/layout")
    return files


def main(argv):
    try:
        files = [Path(arg) for arg in argv[1:]] or default_files()
        figures = solved()
        for path in files:
            straps = read_straps(path)
            for name, value in straps.items():
                print(f"{name} = {value:.2f} pH")
            totals, branches = combine(straps)
            for budget, total in totals.items():
                for branch, value in branches.get(budget, {}).items():
                    print(f"{budget}.{branch} = {value:.2f} pH")
                figure = figures.get((path.parent.name, f"lstrap_{budget}"))
                if figure is None:
                    print(f"lstrap_{budget} = {total:.2f} pH, not solved")
                    continue
                verdict = ", not used" if abs(total - figure) > AGREEMENT * figure else ""
                print(f"lstrap_{budget} = {total:.2f} pH, solved {figure:.2f} pH, solved / estimate {figure / total:.2f}{verdict}")
    except StrapError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
