"""usage: $PYTHON_EXE layout/inductance.py [--table PATH] [--budgets PATH] [--layout FOLDER]
       $PYTHON_EXE layout/inductance.py digest CELL GDS

Holds the solved inductance of doc/inductance.md against the values that
spice/budgets.spice carries, and the table against the drawing it was solved from.
"""

import argparse
import hashlib
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "inductance.md"
BUDGETS = ROOT / "spice" / "budgets.spice"
LAYOUT = ROOT / "build" / "layout"

SELF_HEADER = ["Cell", "Loop", "Feeds", "Solved (pH)"]
MUTUAL_HEADER = ["Cell", "Loop", "Sources", "Mutual (pH)", "Coupling"]
DIGEST_HEADER = ["Cell", "Drawing digest"]

# couplings below this magnitude are left out of the top level
NEGLECTED = 0.1
# a carried coupling is the solved one rounded up to two digits
ROUNDING = 0.01

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NAME = r"[a-z][a-z0-9_]*"


class InductanceError(Exception):
    pass


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# drawing digest


def digest(cell, gds):
    """Hash of the flattened geometry and labels of CELL, blind to the dates Magic writes into the GDS."""
    try:
        import klayout.db as db
    except ImportError:
        raise InductanceError(f"the klayout module is missing from {sys.executable}; run under $PYTHON_EXE")
    gds = Path(gds)
    if not gds.is_file():
        raise InductanceError(f"{shown(gds)}: missing, run make layout")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise InductanceError(f"{shown(gds)}: no cell {cell}")

    # Shapes are merged per layer, so the digest follows the drawn area and
    # not the way Magic cuts it into tiles.
    lines = [f"dbu {layout.dbu:.6g}"]
    for index in sorted(layout.layer_indexes(), key=lambda index: (layout.get_info(index).layer, layout.get_info(index).datatype)):
        info = layout.get_info(index)
        polygons = []
        for polygon in db.Region(top.begin_shapes_rec(index)).merged().each():
            rings = [[(point.x, point.y) for point in polygon.each_point_hull()]]
            rings += [[(point.x, point.y) for point in polygon.each_point_hole(hole)] for hole in range(polygon.holes())]
            polygons.append("/".join(";".join(f"{x},{y}" for x, y in ring) for ring in rings))
        labels = []
        for text in db.Texts(top.begin_shapes_rec(index)).each():
            trans = text.trans
            labels.append(f"{text.string!r} {trans.disp.x},{trans.disp.y} {trans.rot} {int(trans.is_mirror())}")
        if polygons or labels:
            lines.append(f"layer {info.layer}/{info.datatype}")
            lines += [f"polygon {item}" for item in sorted(polygons)]
            lines += [f"label {item}" for item in sorted(labels)]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]


# doc/inductance.md


def split_row(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def table(lines, header, path):
    """Rows of the first table whose header starts with the given columns, as dicts with their line numbers."""
    for start, line in enumerate(lines):
        if line.startswith("|") and split_row(line)[: len(header)] == header:
            break
    else:
        return None
    columns = split_row(lines[start])
    where = f"{shown(path)}:{start + 2}"
    if start + 1 >= len(lines) or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[start + 1].strip()):
        raise InductanceError(f"{where}: the table of {', '.join(header)} has no rule under its header")
    rows = []
    for count in range(start + 2, len(lines)):
        line = lines[count]
        if not line.startswith("|"):
            break
        cells = split_row(line)
        if len(cells) != len(columns):
            raise InductanceError(f"{shown(path)}:{count + 1}: expected {len(columns)} columns, got '{line}'")
        rows.append((count + 1, dict(zip(columns, cells))))
    if not rows:
        raise InductanceError(f"{where}: the table of {', '.join(header)} has no rows")
    return rows


def value(text, where):
    try:
        result = float(text)
    except ValueError:
        raise InductanceError(f"{where}: '{text}' is not a number")
    if not math.isfinite(result):
        raise InductanceError(f"{where}: '{text}' is not finite")
    return result


def read_table(path=TABLE):
    """Solved sources, couplings and drawing digests of doc/inductance.md."""
    path = Path(path)
    if not path.is_file():
        raise InductanceError(f"{shown(path)}: missing, run make em")
    lines = path.read_text().splitlines()

    solved = []
    rows = table(lines, SELF_HEADER, path)
    if rows is None:
        raise InductanceError(f"{shown(path)}: no table of solved inductance")
    for count, row in rows:
        where = f"{shown(path)}:{count}"
        match = re.fullmatch(rf"({NAME})(?: \(({NAME})\))?", row["Loop"])
        if not re.fullmatch(NAME, row["Cell"]) or not match or not re.fullmatch(NAME, row["Feeds"]):
            raise InductanceError(f"{where}: cannot read cell, loop and feeds of '{lines[count - 1]}'")
        figure = value(row["Solved (pH)"], where)
        if figure <= 0:
            raise InductanceError(f"{where}: solved inductance {figure} pH is not positive")
        source = match.group(2) or match.group(1)
        solved.append(dict(cell=row["Cell"], loop=match.group(1), source=source, feeds=row["Feeds"], solved=figure, where=where))

    couplings = []
    for count, row in table(lines, MUTUAL_HEADER, path) or []:
        where = f"{shown(path)}:{count}"
        match = re.fullmatch(rf"({NAME}), ({NAME})", row["Sources"])
        if not re.fullmatch(NAME, row["Cell"]) or not re.fullmatch(NAME, row["Loop"]) or not match:
            raise InductanceError(f"{where}: cannot read cell, loop and sources of '{lines[count - 1]}'")
        coupling = value(row["Coupling"], where)
        value(row["Mutual (pH)"], where)
        if abs(coupling) > 1:
            raise InductanceError(f"{where}: coupling {coupling} is larger than 1")
        couplings.append(dict(cell=row["Cell"], loop=row["Loop"], first=match.group(1), second=match.group(2),
                              coupling=coupling, where=where))

    digests = {}
    for count, row in table(lines, DIGEST_HEADER, path) or []:
        where = f"{shown(path)}:{count}"
        if not re.fullmatch(NAME, row["Cell"]) or not re.fullmatch(r"[0-9a-f]{16}", row["Drawing digest"]):
            raise InductanceError(f"{where}: cannot read cell and digest of '{lines[count - 1]}'")
        if row["Cell"] in digests:
            raise InductanceError(f"{where}: a second digest for {row['Cell']}")
        digests[row["Cell"]] = row["Drawing digest"]
    return solved, couplings, digests


# spice/budgets.spice


def read_parameters(path=BUDGETS):
    """Every .param of the file, by lower-case name, as its text."""
    path = Path(path)
    if not path.is_file():
        raise InductanceError(f"{shown(path)}: missing")
    found = {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        text = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not text.lower().startswith(".param"):
            continue
        for name, setting in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", text[len(".param"):]):
            name = name.lower()
            if name in found:
                raise InductanceError(f"{shown(path)}:{count}: {name} set twice")
            found[name] = (setting, f"{shown(path)}:{count}")
    return found


def number(setting, where):
    """A spice number with its scale suffix, such as 4.9p or 0.73."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", setting.lower())
    if not match:
        raise InductanceError(f"{where}: '{setting}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# the check


def check(table_path=TABLE, budgets_path=BUDGETS, layout=LAYOUT):
    """Lines to print and the errors found, one a line."""
    solved, couplings, digests = read_table(table_path)
    parameters = read_parameters(budgets_path)
    errors = []

    cells = sorted({row["cell"] for row in solved + couplings} - {"reference"})
    if not cells:
        raise InductanceError(f"{shown(table_path)}: no drawn cell solved")
    for cell in cells:
        gds = Path(layout) / cell / f"{cell}.gds"
        if cell not in digests:
            errors.append(f"{shown(table_path)} records no drawing digest for {cell}; run make em")
        elif not gds.is_file():
            errors.append(f"{shown(gds)}: missing, run make layout")
        elif digest(cell, gds) != digests[cell]:
            errors.append(f"{shown(table_path)} was solved from another drawing of {cell}; run make em")

    lines = [f"{'cell':12} {'source':10} {'feeds':14} {'solved pH':>10} {'carried pH':>11} {'margin pH':>10}"]
    for row in solved:
        if row["cell"] == "reference":
            continue
        label = f"{row['cell']:12} {row['source']:10} {row['feeds']:14} {row['solved']:10.2f}"
        if row["feeds"] not in parameters:
            lines.append(f"{label} {'none':>11} {'none':>10}")
            errors.append(f"{row['cell']} {row['source']} feeds {row['feeds']}, which {shown(budgets_path)} does not set")
            continue
        setting, where = parameters[row["feeds"]]
        carried = number(setting, where) * 1e12
        lines.append(f"{label} {carried:11.2f} {carried - row['solved']:10.2f}")
        if row["solved"] > carried:
            errors.append(f"{row['cell']} {row['source']} solved at {row['solved']:.2f} pH over the "
                          f"{carried:.2f} pH that {row['feeds']} carries")

    # a loop solved with several sources has a coupling for every pair of them
    sources = {}
    for row in solved:
        sources.setdefault((row["cell"], row["loop"]), []).append(row["source"])
    listed = {(row["cell"], row["loop"], frozenset((row["first"], row["second"]))) for row in couplings}
    for (cell, loop), names in sources.items():
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                if (cell, loop, frozenset((first, second))) not in listed:
                    errors.append(f"{shown(table_path)} gives no coupling of {first} and {second} in {cell} {loop}")

    lines.append(f"{'cell':12} {'coupling':20} {'solved':>8} {'carried':>8}")
    for row in couplings:
        if abs(row["coupling"]) < NEGLECTED:
            continue
        name = f"k_{row['first']}_{row['second']}"
        label = f"{row['cell']:12} {name:20} {row['coupling']:8.3f}"
        if name not in parameters:
            lines.append(f"{label} {'none':>8}")
            errors.append(f"{row['cell']} coupling {row['coupling']:.3f} of {row['first']} and {row['second']} "
                          f"is not carried as {name} in {shown(budgets_path)}")
            continue
        setting, where = parameters[name]
        carried = number(setting, where)
        lines.append(f"{label} {carried:8.3f}")
        magnitude = abs(row["coupling"])
        if carried * row["coupling"] <= 0:
            errors.append(f"{name} = {setting} has the wrong sign for the solved coupling {row['coupling']:.3f}")
        elif not magnitude - 1e-9 <= abs(carried) < magnitude + ROUNDING - 1e-9:
            errors.append(f"{name} = {setting} is not the solved coupling {row['coupling']:.3f} rounded up to two digits")
    return lines, errors


def main(argv):
    if len(argv) > 1 and argv[1] == "digest":
        if len(argv) != 4:
            print("usage: inductance.py digest CELL GDS", file=sys.stderr)
            return 2
        try:
            print(digest(argv[2], argv[3]))
        except InductanceError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--budgets", default=str(BUDGETS))
    parser.add_argument("--layout", default=str(LAYOUT))
    arguments = parser.parse_args(argv[1:])
    try:
        lines, errors = check(Path(arguments.table), Path(arguments.budgets), Path(arguments.layout))
    except InductanceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for line in errors:
        print(f"error: {line}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
