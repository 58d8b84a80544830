import datetime
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("em", ROOT / "layout" / "em.py")
em = importlib.util.module_from_spec(spec)
spec.loader.exec_module(em)

LOOP = """\
# a comment
loop lna_core e2
budget lstrap_e2
estimate lstrap_e2
clip 58.0 0.0 84.5 14.0
layers metal1 via1 metal2 via2 metal3 via3 metal4
net 70.0 10.0 metal2   # e2
net 70.0 7.1 metal1
short 63.075 11.4 81.575 12.6 metal2.top metal4.bottom
add metal1 63.05 7.7 81.6 7.95
source e2 63.05 7.7 metal1.middle 81.6 7.95 metal1.middle +y
mesh 0.4
"""

MATRIX = """\
        i,                M[i][1] (H),                M[i][2] (H)
 1.00e+00,        +5.000000000000e-12,        +1.000000000000e-12
 2.00e+00,        +1.000000000000e-12,        +3.000000000000e-12
"""

LOG = """\
PCG solver converged in 60 iterations (avg. reduction factor: 7.338e-01)
 Field energy H = 1.059e-15 J
"""


def write(tmp_path, text, name="loops.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# loop files


def test_loop_block(tmp_path):
    (loop,) = em.read_loops(write(tmp_path, LOOP))
    assert (loop.cell, loop.name, loop.budget, loop.estimate) == ("lna_core", "e2", "lstrap_e2", "lstrap_e2")
    assert loop.clip == (58.0, 0.0, 84.5, 14.0)
    assert loop.nets == [(70.0, 10.0, "metal2"), (70.0, 7.1, "metal1")]
    assert loop.shorts[0][4:] == (("metal2", "top"), ("metal4", "bottom"))
    assert loop.added == [("metal1", 63.05, 7.7, 81.6, 7.95)]
    assert loop.sources[0].direction == "+y"
    assert loop.mesh == 0.4


PAIR = """\
loop lna_core stage2
feeds in2 lwire_in2
feeds e2 lstrap_e2 lstrap_e2
clip 54.0 0.0 84.5 14.0
layers metal1 via1 metal2 metal4 topmetal1
net 70.0 10.0 metal2
source in2 59.6 9.41 metal4.top 59.6 12.31 topmetal1.bottom +z
source e2 63.05 7.7 metal1.middle 81.6 7.95 metal1.middle +y
"""


def test_feeds_of_each_source(tmp_path):
    (loop,) = em.read_loops(write(tmp_path, PAIR))
    assert [(source.name, source.budget, source.estimate) for source in loop.sources] == [
        ("in2", "lwire_in2", ""),
        ("e2", "lstrap_e2", "lstrap_e2"),
    ]


def test_single_source_takes_the_loop_budget(tmp_path):
    (loop,) = em.read_loops(write(tmp_path, LOOP))
    assert (loop.sources[0].budget, loop.sources[0].estimate) == ("lstrap_e2", "lstrap_e2")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("feeds in2 lwire_in2\n", "", "names no budget for source in2"),
        ("feeds in2 lwire_in2", "feeds in3 lwire_in2", "feeds from no source in3"),
        ("feeds in2 lwire_in2", "feeds in2", "expected 'feeds"),
        ("feeds in2 lwire_in2", "feeds in2 lwire_in2\nfeeds in2 lwire_in2", "fed twice"),
        ("feeds in2 lwire_in2", "feeds in2 lwire_in2\nbudget lwire_in2", "each needs a feeds line"),
    ],
)
def test_garbled_feeds_fail(tmp_path, old, new, message):
    assert old in PAIR
    with pytest.raises(em.EMError, match=message):
        em.read_loops(write(tmp_path, PAIR.replace(old, new, 1)))


def test_committed_loops_parse():
    files = sorted((ROOT / "layout" / "loops").glob("*.txt"))
    assert [path.name for path in files] == ["band_switch.txt", "lna_core.txt"]
    for path in files:
        for loop in em.read_loops(path):
            assert loop.cell == path.stem
            for source in loop.sources:
                em.sheet(source, em.read_stack())


def test_missing_loop_file(tmp_path):
    with pytest.raises(em.EMError, match="missing"):
        em.read_loops(tmp_path / "none.txt")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("clip 58.0 0.0 84.5 14.0", "clip 58.0 0.0 50.0 14.0", "empty clip"),
        ("clip 58.0 0.0 84.5 14.0", "clip 58.0 zero 84.5 14.0", "not a number"),
        ("layers metal1", "layers metal9", "unknown layers"),
        ("net 70.0 7.1 metal1", "net 70.0 7.1", "expected 'net"),
        ("net 70.0 7.1 metal1", "net 70.0 7.1 topmetal2", "does not take"),
        ("metal2.top metal4.bottom", "metal2top metal4.bottom", "not a number"),
        ("metal2.top metal4.bottom", "metal2.side metal4.bottom", "names no face"),
        ("+y", "+w", "expected 'source"),
        ("budget lstrap_e2\n", "", "names no budget"),
        ("source e2 63.05 7.7 metal1.middle 81.6 7.95 metal1.middle +y\n", "", "no sources"),
        ("mesh 0.4", "mesh 0", "expected 'mesh"),
        ("mesh 0.4", "size 0.4", "unknown key"),
        ("loop lna_core e2", "loop e2", "expected 'loop"),
    ],
)
def test_garbled_loop_fails(tmp_path, old, new, message):
    assert old in LOOP
    with pytest.raises(em.EMError, match=message):
        em.read_loops(write(tmp_path, LOOP.replace(old, new, 1)))


def test_loop_twice_fails(tmp_path):
    with pytest.raises(em.EMError, match="defined twice"):
        em.read_loops(write(tmp_path, LOOP + LOOP))


def test_key_before_loop_fails(tmp_path):
    with pytest.raises(em.EMError, match="before the first loop"):
        em.read_loops(write(tmp_path, "budget lstrap_e2\n" + LOOP))


def test_empty_loop_file_fails(tmp_path):
    with pytest.raises(em.EMError, match="no loops"):
        em.read_loops(write(tmp_path, "# nothing\n"))


def test_sheet_must_be_flat(tmp_path):
    stack = em.read_stack()
    (loop,) = em.read_loops(write(tmp_path, LOOP))
    low, high, flat = em.sheet(loop.sources[0], stack)
    assert flat == 2 and low[2] == pytest.approx((1.48 + 1.90) / 2)
    bent = LOOP.replace("81.6 7.95 metal1.middle", "81.6 7.95 metal2.top")
    with pytest.raises(em.EMError, match="exactly one axis"):
        em.sheet(em.read_loops(write(tmp_path, bent))[0].sources[0], stack)
    across = LOOP.replace("metal1.middle +y", "metal1.middle +z")
    with pytest.raises(em.EMError, match="out of its own sheet"):
        em.sheet(em.read_loops(write(tmp_path, across))[0].sources[0], stack)


# interconnect stack


def test_stack_heights():
    stack = em.read_stack()
    assert stack["metal1"] == pytest.approx((1.48, 1.90))
    assert stack["metal2"] == pytest.approx((2.40, 2.89))
    assert stack["topmetal1"] == pytest.approx((6.83, 8.83))
    assert stack["topmetal2"] == pytest.approx((11.63, 14.63))
    # cuts reach into both metals
    assert stack["via1"] == pytest.approx((1.90 - em.OVERLAP, 2.40 + em.OVERLAP))


def test_stack_without_a_metal_fails(tmp_path):
    text = em.ITF.read_text().replace("CONDUCTOR TopMetal2", "CONDUCTOR TopMetalX")
    with pytest.raises(em.EMError, match="no conductor TopMetal2"):
        em.read_stack(write(tmp_path, text, "stack.itf"))


def test_missing_stack_fails(tmp_path):
    with pytest.raises(em.EMError, match="missing"):
        em.read_stack(tmp_path / "none.itf")


# Palace output


def test_matrix(tmp_path):
    matrix = em.read_matrix(write(tmp_path, MATRIX, "terminal-M.csv"), ["a", "b"])
    assert matrix == [[pytest.approx(5.0), pytest.approx(1.0)], [pytest.approx(1.0), pytest.approx(3.0)]]


def test_single_source_matrix(tmp_path):
    text = "        i,                M[i][1] (H)\n 1.00e+00,        +7.975448937039e-13\n"
    assert em.read_matrix(write(tmp_path, text, "terminal-M.csv"), ["e2"]) == [[pytest.approx(0.7975448937)]]


def test_missing_matrix_fails(tmp_path):
    with pytest.raises(em.EMError, match="missing"):
        em.read_matrix(tmp_path / "terminal-M.csv", ["a"])


@pytest.mark.parametrize(
    "text, names, message",
    [
        ("", ["a"], "no data rows"),
        (MATRIX, ["a"], "2 by 2|1 by 1"),
        (MATRIX.replace("+3.000000000000e-12", "nan"), ["a", "b"], "garbled"),
        (MATRIX.replace("+3.000000000000e-12", "x"), ["a", "b"], "not numeric"),
        (MATRIX.replace("+3.000000000000e-12", "-3.0e-12"), ["a", "b"], "not positive"),
        (MATRIX.replace("+1.000000000000e-12,        +3", "+2.000000000000e-12,        +3"), ["a", "b"], "not symmetric"),
        (MATRIX.replace(" 2.00e+00,", " 3.00e+00,"), ["a", "b"], "garbled"),
        (MATRIX.replace(",        +1.000000000000e-12\n", "\n", 1), ["a", "b"], "fields"),
    ],
)
def test_garbled_matrix_fails(tmp_path, text, names, message):
    with pytest.raises(em.EMError, match=message):
        em.read_matrix(write(tmp_path, text, "terminal-M.csv"), names)


def test_converged_log(tmp_path):
    assert em.check_log(write(tmp_path, LOG, "palace.log"), 1) == 1


@pytest.mark.parametrize(
    "text, message",
    [
        ("PCG solver did NOT converge in 1000 iterations\n", "did NOT converge in 1000"),
        (LOG + "MFEM abort: (r,c,f) = (0,4,891)\n", "abort"),
        ("Field energy H = 1.0e-15 J\n", "0 converged solves of 1"),
    ],
)
def test_failed_log(tmp_path, text, message):
    with pytest.raises(em.EMError, match=message):
        em.check_log(write(tmp_path, text, "palace.log"), 1)


def test_log_short_of_solves_fails(tmp_path):
    with pytest.raises(em.EMError, match="1 converged solves of 2"):
        em.check_log(write(tmp_path, LOG, "palace.log"), 2)


def test_missing_log_fails(tmp_path):
    with pytest.raises(em.EMError, match="missing"):
        em.check_log(tmp_path / "palace.log", 1)


def test_peak_memory(tmp_path):
    text = "Peak Memory\nTotal                           767.7M      767.7M      1.2G\n"
    assert em.peak_memory(write(tmp_path, text, "palace.log")) == pytest.approx(1.2)
    with pytest.raises(em.EMError, match="no peak memory"):
        em.peak_memory(write(tmp_path, LOG, "palace.log"))


# closed form of the reference bar


def test_rectangle_is_symmetric_and_grows():
    assert em.rectangle(18, 22, 1.1) == pytest.approx(em.rectangle(22, 18, 1.1))
    assert em.rectangle(36, 22, 1.1) > em.rectangle(18, 22, 1.1)
    assert em.rectangle(18, 22, 0.5) > em.rectangle(18, 22, 1.1)


# table writer


def test_table_records_each_drawing(tmp_path, monkeypatch):
    monkeypatch.setattr(em, "revision", lambda: "abc1234")
    spec = importlib.util.spec_from_file_location("inductance", ROOT / "layout" / "inductance.py")
    inductance = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(inductance)

    (pair,) = em.read_loops(write(tmp_path, PAIR))
    (single,) = em.read_loops(write(tmp_path, LOOP.replace("loop lna_core e2", "loop band_switch e2"), "single.txt"))
    reference, _, closed = em.reference(em.read_stack())
    results = [
        {"loop": reference, "result": {"matrix": [[18.11]], "tetrahedra": 98346, "seconds": 56.0}, "estimates": {"reference": closed}},
        {"loop": pair, "result": {"matrix": [[5.0, -1.5], [-1.5, 3.0]], "tetrahedra": 1200, "seconds": 30.0},
         "estimates": {"lstrap_e2": 1.5}},
        {"loop": single, "result": {"matrix": [[0.73]], "tetrahedra": 800, "seconds": 12.0}, "estimates": {}},
    ]
    digests = {"lna_core": "0123456789abcdef", "band_switch": "fedcba9876543210"}
    path = tmp_path / "inductance.md"
    em.write_table(results, path, datetime.datetime(2026, 1, 2), digests)
    text = path.read_text()
    assert "| Cell | Drawing digest |\n|---|---|\n| band_switch | fedcba9876543210 |\n| lna_core | 0123456789abcdef |\n" in text
    assert "| lna_core | stage2 (e2) | lstrap_e2 | 3.00 | 1.50 | 2.00 | 1200 | 2 | 30 |" in text

    solved, couplings, found = inductance.read_table(path)
    assert found == digests
    assert [(row["cell"], row["source"], row["feeds"], row["solved"]) for row in solved] == [
        ("reference", "bar", "none", 18.11),
        ("lna_core", "in2", "lwire_in2", 5.0),
        ("lna_core", "e2", "lstrap_e2", 3.0),
        ("band_switch", "e2", "lstrap_e2", 0.73),
    ]
    # -1.5 / sqrt(5 * 3)
    assert [(row["first"], row["second"], row["coupling"]) for row in couplings] == [("in2", "e2", pytest.approx(-0.387, abs=1e-3))]
