import math
import re

import pytest

from swelna_rf.operating import (BenchError, START_TEMP, continuation_deck, read_operating_point,
                                 temperature_sweep, write_nodesets)

# a sweep from 27 to 31 C with the node, branch and device-internal vectors that ngspice writes
LAST_POINT = {"band": 2.5, "iref": 1.1039866, "xdut.in1": 0.884, "xdut.xcore.xq1.dt": 1.37, "xdut.xismn.ctl": 0.9672}


def sweep_points(line):
    """Temperatures that ngspice visits for a dc temp line: the step added up, the stop passed by no
    more than its rounding allowance."""
    _, _, start, stop, step = line.split()
    start, stop, step = float(start), float(stop), float(step)
    points, value = [], start
    while math.copysign(1, step) * (value - stop) <= 1e-12:
        points.append(value)
        value += step
    return points


def test_last_point_keeps_the_node_voltages(cases):
    voltages = read_operating_point(cases / "operating_point.txt", 31)
    assert voltages == pytest.approx(LAST_POINT, abs=1e-12)
    assert list(voltages) == list(LAST_POINT)


def test_nodesets_round_trip(cases, generated):
    target = generated / "operating_point.spice"
    assert write_nodesets(cases / "operating_point.txt", target, 31) == len(LAST_POINT)
    lines = [line for line in target.read_text().splitlines() if not line.startswith("*")]
    found = dict(re.fullmatch(r"\.nodeset v\(([^)]+)\)=(\S+)", line).groups() for line in lines)
    assert {name: float(value) for name, value in found.items()} == pytest.approx(LAST_POINT, abs=1e-12)


def test_a_sweep_that_stopped_short_fails(cases):
    with pytest.raises(BenchError):
        read_operating_point(cases / "operating_point.txt", 85)


def test_missing_and_empty_files_fail(generated):
    with pytest.raises(BenchError):
        read_operating_point(generated / "operating_point_absent.txt", 31)
    empty = generated / "operating_point_empty.txt"
    empty.write_text("")
    with pytest.raises(BenchError):
        read_operating_point(empty, 31)


@pytest.mark.parametrize("change", [
    lambda text: text.splitlines()[0] + "\n",
    lambda text: text.replace("1.37000000e+00", "nope"),
    lambda text: text.replace("1.37000000e+00", "nan"),
    lambda text: text.replace(" 1.37000000e+00", ""),
    lambda text: text.replace("temp-sweep      band", "frequency       band", 1),
    lambda text: text.replace("xdut.in1", "v(xdut.in1)"),
    lambda text: text.replace("iref ", "band ", 1),
    lambda text: text.replace(" 2.70000000e+01  2.50000000e+00", " 2.50000000e+01  2.50000000e+00", 1),
])
def test_garbled_files_fail(cases, generated, change):
    path = generated / "operating_point_garbled.txt"
    path.write_text(change((cases / "operating_point.txt").read_text()))
    with pytest.raises(BenchError):
        read_operating_point(path, 31)


@pytest.mark.parametrize("temp", [-40, 85, 0, 28, 125])
def test_sweep_ends_on_the_run_temperature(temp):
    points = sweep_points(temperature_sweep(temp))
    assert points[0] == START_TEMP
    assert points[-1] == pytest.approx(temp, abs=1e-9)
    assert all(abs(later - earlier) <= 2 + 1e-12 for earlier, later in zip(points, points[1:]))


def test_sweep_at_27_c_is_one_point():
    assert sweep_points(temperature_sweep(27)) == [27]


def test_continuation_writes_every_setting_from_a_fresh_plot():
    deck = continuation_deck("title\nr1 a 0 1k\n", {"op_b1_c3": {"code": 3, "band_level": 2.5}}, 85)
    circuit, control = deck.split(".control", 1)
    assert ".option gminfactor=2" in circuit
    body = control.splitlines()
    assert body.index("destroy all") < body.index("alterparam code=3") < body.index("reset")
    assert body[body.index("reset") + 1] == temperature_sweep(85)
    assert "wrdata op_b1_c3.txt all" in body


def write_sweep(path, level):
    rows = [" temp-sweep  xdut.in1  xdut.out1"]
    rows += [f" {temp:.8e}  {level + temp / 1000:.8e}  {2 * level:.8e}" for temp in (27.0, 29.0, 31.0)]
    path.write_text("\n".join(rows) + "\n")


def test_a_setting_that_fails_from_scratch_starts_from_its_neighbour(tmp_path, monkeypatch):
    from swelna_rf import operating

    decks = []

    def fake(folder, name, text):
        decks.append((name, text))
        for stem, level in (("a", 0.8), ("b", 0.9), ("c", 1.0)):
            if f"wrdata {stem}.txt" in text and (stem != "b" or ".include b_start.spice" in text):
                write_sweep(folder / f"{stem}.txt", level)
        if name == "op.sp":
            raise BenchError("ngspice reported 'Error: Transient op failed, timestep too small' in op.sp")

    monkeypatch.setattr(operating, "run_ngspice", fake)
    found = operating.find(tmp_path, "op", "* circuit\n", {"a": {"code": 1}, "b": {"code": 2}, "c": {"code": 3}}, 31.0)
    assert [name for name, _ in decks] == ["op.sp", "b_retry.sp"]
    assert "alterparam code=2" in decks[1][1] and "alterparam code=1" not in decks[1][1]
    start = (tmp_path / "b_start.spice").read_text()
    assert "v(xdut.in1)=0.827" in start and "at 27 C" in start
    assert "v(xdut.in1)=0.931" in found["b"].read_text()


def test_a_setting_that_fails_again_fails_the_bench(tmp_path, monkeypatch):
    from swelna_rf import operating

    def fake(folder, name, text):
        if name == "op.sp":
            write_sweep(folder / "a.txt", 0.8)
        raise BenchError(f"ngspice reported 'Error: Transient op failed' in {name}")

    monkeypatch.setattr(operating, "run_ngspice", fake)
    with pytest.raises(BenchError, match="b_retry.sp"):
        operating.find(tmp_path, "op", "* circuit\n", {"a": {"code": 1}, "b": {"code": 2}}, 31.0)


def test_no_setting_solved_gives_the_first_error(tmp_path, monkeypatch):
    from swelna_rf import operating

    def fake(folder, name, text):
        raise BenchError("ngspice reported 'Error: unknown subckt' in op.sp")

    monkeypatch.setattr(operating, "run_ngspice", fake)
    with pytest.raises(BenchError, match="unknown subckt"):
        operating.find(tmp_path, "op", "* circuit\n", {"a": {"code": 1}}, 31.0)


def test_an_error_with_every_setting_solved_fails(tmp_path, monkeypatch):
    from swelna_rf import operating

    def fake(folder, name, text):
        write_sweep(folder / "a.txt", 0.8)
        raise BenchError("ngspice reported 'Error: no such vector' in op.sp")

    monkeypatch.setattr(operating, "run_ngspice", fake)
    with pytest.raises(BenchError, match="no such vector"):
        operating.find(tmp_path, "op", "* circuit\n", {"a": {"code": 1}}, 31.0)
