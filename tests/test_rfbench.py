import re
from pathlib import Path

import pytest

from swelna_rf.rfbench import BenchError, bench_circuit, channel_control, header_at, header_temp

HEADER = "* typ\n.option seed=1 reltol=1e-4\n.temp 27.0\n.param vdd=2.5\n"


def write_header(generated, name, temp, vdd=2.5):
    source = generated / "header_source.spice"
    source.write_text(HEADER)
    path = generated / name
    path.write_text(header_at(source, temp, vdd))
    return path


def junction_shift(circuit):
    found = re.findall(r"^\.param vjunction=(\S+)$", circuit, flags=re.MULTILINE)
    assert len(found) == 1
    return float(found[0])


def test_header_temp_reads_the_run_temperature(generated):
    assert header_temp(write_header(generated, "header_hot.spice", 85)) == 85
    assert header_temp(write_header(generated, "header_cold.spice", -40)) == -40


def test_header_temp_refuses_a_header_without_one_temperature(generated):
    for name, text in [("header_none.spice", "* typ\n.param vdd=2.5\n"),
                       ("header_two.spice", "* typ\n.temp 27\n.temp 85\n.param vdd=2.5\n")]:
        path = generated / name
        path.write_text(text)
        with pytest.raises(BenchError):
            header_temp(path)


def test_junction_nodesets_follow_the_temperature(generated):
    root = Path(__file__).parents[1]
    shifts = {temp: junction_shift(bench_circuit(root, write_header(generated, f"header_{temp}.spice", temp),
                                                 "cells.spice", 2.5))
              for temp in (-40, 27, 85)}
    assert shifts[27] == 0
    assert shifts[85] == pytest.approx(-0.0435, abs=1e-4)
    assert shifts[-40] == pytest.approx(0.05025, abs=1e-4)


def test_switch_nodesets_carry_the_junction_shift(generated):
    circuit = bench_circuit(Path(__file__).parents[1], write_header(generated, "header_switch.spice", 85),
                            "cells.spice", 2.5)
    for node in ("xdut.xismn.drive", "xdut.xismn.ctl"):
        assert re.search(rf"v\({re.escape(node)}\)=\{{band_level > 0\.5 \? 0\.97\+vjunction : 0\}}", circuit)


def test_channel_deck_sweeps_each_band_at_its_picked_code():
    text = channel_control(2.5, {0: 7, 1: 2})
    assert re.findall(r"^alterparam code=(\d+)$", text, flags=re.MULTILINE) == ["7", "2"]
    assert re.findall(r"^alterparam band_level=(\S+)$", text, flags=re.MULTILINE) == ["0.0", "2.5"]
    sweeps = re.findall(r"^sp lin (\d+) (\S+) (\S+)$", text, flags=re.MULTILINE)
    assert [(int(points), float(start), float(stop)) for points, start, stop in sweeps] == [
        (21, 119e9, 121e9), (21, 139e9, 141e9)]
    assert re.findall(r"^wrs2p (\S+)$", text, flags=re.MULTILINE) == ["channel_b0.s2p", "channel_b1.s2p"]
