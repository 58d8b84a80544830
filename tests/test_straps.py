import importlib.util
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parent.parent / "layout" / "straps.py"
spec = importlib.util.spec_from_file_location("straps", SOURCE)
straps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(straps)

C0 = 299_792_458.0


@pytest.fixture(autouse=True)
def solved(cases, monkeypatch):
    monkeypatch.setattr(straps, "TABLE", cases / "straps_solved.md")


def write(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "straps.txt"
    path.write_text(text)
    return path


# 50-ohm lines worked in Pozar, Microwave Engineering, section 3.8: W/d = 3.081
# on a 2.2 substrate gives an effective permittivity of 1.87, and W/d = 0.9654
# on alumina (9.9) gives 6.665


@pytest.mark.parametrize("ratio, permittivity, effective", [(3.081, 2.2, 1.87), (0.9654, 9.9, 6.665)])
def test_textbook_lines(ratio, permittivity, effective):
    assert straps.effective_permittivity(ratio, 1.0, permittivity) == pytest.approx(effective, rel=2e-3)
    assert straps.impedance(ratio, 1.0, permittivity) == pytest.approx(50, rel=1e-2)


def test_inductance_follows_the_textbook_line():
    # L' = Z0 sqrt(eff) / c0, whatever the dielectric
    expected = 50 * 6.665 ** 0.5 / C0 * 1e6  # pH/um
    assert straps.inductance_per_um(0.9654 * 5, 5) == pytest.approx(expected, rel=1e-2)


def test_narrow_and_wide_strap_by_hand():
    # 10 um by 2 um on TopMetal2, 9.73 um over Metal1: 0.2 ln(8/0.2055 + 0.2055/4)
    assert straps.inductance(10, 2, "metal7") == pytest.approx(7.33, rel=5e-3)
    # the same with length and width swapped: 2 mu0 / (1.0277 + 1.393 + 0.667 ln 2.4717)
    assert straps.inductance(2, 10, "metal7") == pytest.approx(0.831, rel=5e-3)


def test_length_scales_and_width_does_not():
    one = straps.inductance(5, 3, "metal2")
    assert straps.inductance(10, 3, "metal2") == pytest.approx(2 * one)
    assert straps.inductance(5, 6, "metal2") > one / 2


def test_magic_aliases():
    assert straps.inductance(4, 1, "m3") == straps.inductance(4, 1, "metal3")
    assert straps.inductance(1, 4, "v1") == straps.inductance(1, 4, "via1")


def test_branches_in_parallel_after_series(tmp_path, capsys):
    path = write(tmp_path / "cell", "# devices\nswitch.q1_a 2 2 metal7\nswitch.q1_b 1 2 metal7 # tail\n"
                                    "switch.q2_a 2 2 metal7\nret_bar 9 0.24 metal1 distributed\nret_stack 3 4 via4\n")
    assert straps.main(["straps.py", str(path)]) == 0
    out = capsys.readouterr().out
    q1 = straps.inductance(2, 2, "metal7") + straps.inductance(1, 2, "metal7")
    q2 = straps.inductance(2, 2, "metal7")
    assert f"lstrap_switch = {q1 * q2 / (q1 + q2):.2f} pH, not solved" in out
    ret = straps.inductance(9, 0.24, "metal1") / 3 + straps.inductance(3, 4, "via4")
    assert f"lstrap_ret = {ret:.2f} pH, not solved" in out


def test_estimate_beside_its_solve(tmp_path, capsys):
    # 7.33 pH against 8.50 pH is within a fifth of the solve, against 6.00 pH it is not
    path = write(tmp_path / "bench", "ret_strap 10 2 metal7\ndret_strap 10 2 metal7\nfret_strap 10 2 metal7\n")
    assert straps.main(["straps.py", str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "lstrap_ret = 7.33 pH, solved 8.50 pH, solved / estimate 1.16" in out
    assert "lstrap_dret = 7.33 pH, solved 6.00 pH, solved / estimate 0.82, not used" in out
    assert "lstrap_fret = 7.33 pH, not solved" in out


def test_estimate_over_its_budget_passes(tmp_path, capsys):
    path = write(tmp_path / "bench", "ret_strap 20 1 metal7\n")
    assert straps.main(["straps.py", str(path)]) == 0
    assert "lstrap_ret = 17.42 pH, solved 8.50 pH, solved / estimate 0.49, not used" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, message", [
    (None, None, "missing"),
    ("| 8.50 |", "| 8,50 |", "not a number"),
    ("| lstrap_dret | 6.00 |", "| lstrap_ret | 6.00 |", "fed by two sources"),
])
def test_unreadable_table_fails(tmp_path, capsys, monkeypatch, cases, old, new, message):
    table = tmp_path / "inductance.md"
    if old is not None:
        table.write_text((cases / "straps_solved.md").read_text().replace(old, new))
    monkeypatch.setattr(straps, "TABLE", table)
    path = write(tmp_path / "bench", "ret_strap 10 2 metal7\n")
    assert straps.main(["straps.py", str(path)]) == 1
    assert message in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert straps.main(["straps.py", str(tmp_path / "band_switch" / "straps.txt")]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    "q1_plate 10 2\n",
    "q1_plate ten 2 metal7\n",
    "q1_plate 10 -2 metal7\n",
    "q1_plate 10 2 nokit_metal\n",
    "q1_plate 10 2 metal7\nq1_plate 3 2 metal7\n",
    "q1_plate 10 2 metal7 lumped\n",
    "switch.q1_plate 10 2 metal7\n",
    "# nothing but comments\n",
])
def test_garbled_file_fails(tmp_path, capsys, text):
    path = write(tmp_path / "lna_core", text)
    assert straps.main(["straps.py", str(path)]) == 1
    assert "error" in capsys.readouterr().err
