import re
from pathlib import Path

import pytest

from swelna_rf import operating
from swelna_rf.rfbench import (BANDS, CODES, BenchError, bench_circuit, channel_control, header_at, header_temp,
                               sweep)

HEADER = "* typ\n.option seed=1 reltol=1e-4\n.temp 27.0\n.param vdd=2.5\n"


def write_header(generated, name, temp, vdd=2.5):
    source = generated / "header_source.spice"
    source.write_text(HEADER)
    path = generated / name
    path.write_text(header_at(source, temp, vdd))
    return path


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


def fake_ngspice(runs, reached=None):
    """Stands in for ngspice: keeps each deck, and for a continuation writes the sweep of every
    setting with one node at code + band_level / 10, up to the temperature reached."""

    def run(folder, name, text):
        runs[name] = text
        values = {}
        for line in text.splitlines():
            if line.startswith("alterparam "):
                key, value = line.split()[1].split("=")
                values[key] = float(value)
            sweep_line = re.fullmatch(r"dc temp (\S+) (\S+) (\S+)", line)
            if sweep_line:
                end = reached if reached is not None else float(sweep_line.group(2)) - float(sweep_line.group(3)) / 2
            written = re.fullmatch(r"wrdata (\S+) all", line)
            if written:
                level = values["code"] + values["band_level"] / 10
                (folder / written.group(1)).write_text(
                    f" temp-sweep xdut.in1 vsup#branch\n 27 0.9 -0.02\n {end:.8e} {level:.8e} -0.03\n")

    return run


def test_bench_circuit_holds_no_nodesets_of_its_own(generated):
    circuit = bench_circuit(Path(__file__).parents[1], write_header(generated, "header_plain.spice", 85),
                            "cells.spice", 2.5)
    assert ".nodeset" not in circuit and "vjunction" not in circuit


def test_each_band_and_code_runs_on_its_own_operating_point(generated, monkeypatch):
    runs = {}
    monkeypatch.setattr(operating, "run_ngspice", fake_ngspice(runs))
    folder = generated / "sweep_hot"
    folder.mkdir(exist_ok=True)
    nodesets = sweep(folder, "swelna rf bench\n", 2.5, 85, full=True)

    assert runs["operating.sp"].count(operating.temperature_sweep(85)) == len(BANDS) * len(CODES)
    for band in BANDS:
        for code in CODES:
            deck = runs[f"sweep_b{band}_c{code}.sp"]
            assert deck.count(".include") == 1 and f".include {nodesets[band, code]}" in deck
            assert f"alterparam code={code}\n" in deck and f"alterparam band_level={2.5 * band}\n" in deck
            found = re.search(r"^\.nodeset v\(xdut\.in1\)=(\S+)$", nodesets[band, code].read_text(), re.MULTILINE)
            assert float(found.group(1)) == pytest.approx(code + 0.25 * band)


def test_a_continuation_that_stops_short_fails_the_sweep(generated, monkeypatch):
    monkeypatch.setattr(operating, "run_ngspice", fake_ngspice({}, reached=61))
    folder = generated / "sweep_short"
    folder.mkdir(exist_ok=True)
    with pytest.raises(BenchError):
        sweep(folder, "swelna rf bench\n", 2.5, 85, full=True)


def test_channel_deck_sweeps_a_band_at_its_picked_code():
    for band, code, start, stop, level in ((0, 7, 119e9, 121e9, "0.0"), (1, 2, 139e9, 141e9, "2.5")):
        text = channel_control(2.5, band, code)
        assert re.findall(r"^alterparam code=(\d+)$", text, flags=re.MULTILINE) == [str(code)]
        assert re.findall(r"^alterparam band_level=(\S+)$", text, flags=re.MULTILINE) == [level]
        sweeps = re.findall(r"^sp lin (\d+) (\S+) (\S+)$", text, flags=re.MULTILINE)
        assert [(int(points), float(low), float(high)) for points, low, high in sweeps] == [(21, start, stop)]
        assert re.findall(r"^wrs2p (\S+)$", text, flags=re.MULTILINE) == [f"channel_b{band}.s2p"]
