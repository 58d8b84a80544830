import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SOURCE = Path(__file__).resolve().parent.parent / "layout" / "density.py"
spec = importlib.util.spec_from_file_location("density", SOURCE)
density = importlib.util.module_from_spec(spec)
spec.loader.exec_module(density)


def um(*values):
    return [int(round(value * 1000)) for value in values]


@pytest.fixture
def cell(tmp_path):
    """A 2 um Metal1 bar, a 0.3 um Metal1 strip with a bar contact, two 3 um Metal2 bars and six Via1 cuts."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    child = layout.create_cell("child")
    metal1 = layout.layer(8, 0)
    metal2 = layout.layer(10, 0)
    via1 = layout.layer(19, 0)
    # the bar is drawn as two abutting halves, one in a child cell
    top.shapes(metal1).insert(db.Box(*um(0, 0, 5, 2)))
    child.shapes(metal1).insert(db.Box(*um(5, 0, 10, 2)))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    top.shapes(metal1).insert(db.Box(*um(0, 4, 10, 4.3)))
    top.shapes(layout.layer(6, 0)).insert(db.Box(*um(1, 4.1, 2.6, 4.26)))
    top.shapes(metal2).insert(db.Box(*um(0, 10, 10, 13)))
    top.shapes(metal2).insert(db.Box(*um(0, 14, 10, 17)))
    for index in range(6):
        x = 0.5 + index * 0.6
        top.shapes(via1).insert(db.Box(*um(x, 0.5, x + 0.19, 0.69)))
    folder = tmp_path / "cell"
    folder.mkdir()
    layout.write(str(folder / "cell.gds"))
    return folder


def run(folder, text):
    (folder / "density.txt").write_text(text)
    return density.check(density.read_paths(folder / "density.txt"), density.Drawing(folder / "cell.gds"))


def ratio(rows, name):
    return {row[0]: row[5] for row in rows}[name]


def test_width_across_abutting_halves(cell):
    rows = run(cell, "bar 1.9 metal1 5 -1 5 3\n")
    assert rows[0][2] == "2.00 um"
    assert ratio(rows, "bar") == pytest.approx(0.95)


def test_metal_on_both_sides_of_the_limit(cell):
    assert ratio(run(cell, "bar 1.99 metal1 2 -1 2 3\n"), "bar") < 1
    assert ratio(run(cell, "bar 2.01 metal1 2 -1 2 3\n"), "bar") > 1
    assert density.main(["density.py", str(cell)]) == 1


def test_narrow_metal1_takes_the_piece_limit(cell):
    # 0.3 um wide: 0.36 mA in all, not 0.3 mA
    assert ratio(run(cell, "strip 0.35 metal1 3 3.5 3 5\n"), "strip") == pytest.approx(0.35 / 0.36)
    assert ratio(run(cell, "strip 0.37 metal1 3 3.5 3 5\n"), "strip") > 1


def test_cuts_need_their_margin(cell):
    # six cuts of 0.4 mA with 1.5 times margin carry 1.6 mA
    assert ratio(run(cell, "vias 1.59 via1 0 0 5 1\n"), "vias") < 1
    assert ratio(run(cell, "vias 1.61 via1 0 0 5 1\n"), "vias") > 1
    # a box that takes half the array counts half the cuts
    assert run(cell, "vias 1 via1 0 0 2.2 1\n")[0][2] == "3 cuts"


def test_bar_contact_counts_its_squares(cell):
    # a 0.16 um by 1.6 um bar is ten contacts of 0.3 mA, 2 mA with the margin
    rows = run(cell, "bar 1.9 contact 0 4 10 5\n")
    assert rows[0][2] == "10 cuts"
    assert ratio(rows, "bar") == pytest.approx(0.95)


def test_two_bars_and_their_count(cell):
    rows = run(cell, "pair 11.9 metal2 5 9 5 18 2\n")
    assert rows[0][2] == "6.00 um"
    assert ratio(rows, "pair") == pytest.approx(11.9 / 12)
    with pytest.raises(density.DensityError, match="crosses 2 pieces"):
        run(cell, "pair 1 metal2 5 9 5 18\n")


def test_line_that_misses_fails(cell):
    with pytest.raises(density.DensityError, match="crosses 0 pieces"):
        run(cell, "none 1 metal2 5 20 5 30\n")
    with pytest.raises(density.DensityError, match="no via1 cut"):
        run(cell, "none 1 via1 20 20 30 30\n")


@pytest.mark.parametrize("text, message", [
    ("", "no paths"),
    ("bar 1 metal1 0 0 1\n", "expected NAME"),
    ("bar one metal1 0 0 0 1\n", "must be numbers"),
    ("bar 1 metal9 0 0 0 1\n", "unknown layer"),
    ("bar 1 metal1 0 0 1 1\n", "horizontal or vertical"),
    ("bar -1 metal1 0 0 0 1\n", "positive"),
    ("bar 1 via1 1 1 0 0\n", "X1 < X2"),
    ("bar 1 metal1 0 0 0 1\nbar 1 metal1 0 0 0 1\n", "twice"),
])
def test_garbled_lines_fail(cell, text, message):
    with pytest.raises(density.DensityError, match=message):
        run(cell, text)


def test_missing_files_fail(cell, tmp_path):
    with pytest.raises(density.DensityError, match="missing"):
        density.read_paths(tmp_path / "nothing.txt")
    with pytest.raises(density.DensityError, match="missing"):
        density.Drawing(tmp_path / "nothing.gds")
    assert density.main(["density.py", str(tmp_path / "nothing")]) == 1
