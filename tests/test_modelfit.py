import math

import numpy as np
import pytest

from swelna_rf.modelfit import (
    FitError,
    crossing,
    describing_function,
    envelope,
    fit_gain_law,
    fit_vsat,
    fundamental,
    gain_law,
    settling_time,
    tau_from_envelope,
)

PS = 1e-12
NS = 1e-9


# gain law

def test_gain_law_known_values():
    # 20 dB less 40 log10(8 / 12) at code 4, knee at 4 codes
    assert gain_law(20.0, 4.0, 4) == pytest.approx(20.0 + 40 * math.log10(8 / 12), abs=1e-12)
    assert gain_law(20.0, 4.0, 4) == pytest.approx(12.9563, abs=1e-4)
    np.testing.assert_allclose(gain_law(20.0, 4.0, [0, 7]), [20 - 12.0412, 20 - 5.3879], atol=1e-4)


def test_gain_law_round_trip():
    g0, g7 = gain_law(27.5, 4.0, 0), gain_law(27.5, 4.0, 7)
    assert g0 == pytest.approx(15.4588, abs=1e-4)
    gain_max, knee = fit_gain_law(g0, g7)
    assert gain_max == pytest.approx(27.5, abs=1e-9)
    assert knee == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("knee", [0.3, 2.0, 12.0, 60.0])
def test_gain_law_round_trip_over_knees(knee):
    gain_max, fitted = fit_gain_law(gain_law(18.0, knee, 0), gain_law(18.0, knee, 7))
    assert fitted == pytest.approx(knee, rel=1e-9)
    assert gain_max == pytest.approx(18.0, abs=1e-9)


@pytest.mark.parametrize("g0, g7", [
    (20.0, 20.0),                                  # no rise
    (20.0, 19.0),                                  # falls with current
    (10.0, 10.0 + 40 * math.log10(11 / 4)),        # gain proportional to current squared
    (10.0, 30.0),                                  # faster still
    (float("nan"), 20.0),
    ("garbled", 20.0),
])
def test_gain_law_refuses_what_it_cannot_follow(g0, g7):
    with pytest.raises(FitError):
        fit_gain_law(g0, g7)


# fundamental

def test_fundamental_of_sine_with_offset_and_harmonic():
    frequency = 120e9
    rng = np.random.default_rng(1)
    time = np.sort(rng.uniform(0, 300 * PS, 3000))
    value = 0.3 * np.sin(2 * np.pi * frequency * time + 0.7) + 0.1 + 0.05 * np.sin(6 * np.pi * frequency * time)
    amplitude, phase = fundamental(time, value, frequency, 100 * PS, 200 * PS)
    assert amplitude == pytest.approx(0.3, rel=1e-3)
    assert phase == pytest.approx(0.7, abs=2e-3)


def test_fundamental_cuts_the_window_to_whole_cycles():
    frequency = 140e9
    time = np.arange(0, 300 * PS, 0.2 * PS)
    value = 0.2 * np.cos(2 * np.pi * frequency * time) + 0.4 * np.sin(4 * np.pi * frequency * time) - 0.3
    amplitude, phase = fundamental(time, value, frequency, 120 * PS, 227 * PS)
    assert amplitude == pytest.approx(0.2, rel=1e-4)
    assert phase == pytest.approx(math.pi / 2, abs=1e-3)


@pytest.mark.parametrize("start, stop", [
    (100 * PS, 100 * PS),     # empty
    (100 * PS, 104 * PS),     # half a cycle
    (250 * PS, 350 * PS),     # past the end of the signal
    (-50 * PS, 50 * PS),      # before its start
])
def test_fundamental_refuses_a_bad_window(start, stop):
    time = np.arange(0, 300 * PS, 0.2 * PS)
    value = np.sin(2 * np.pi * 120e9 * time)
    with pytest.raises(FitError):
        fundamental(time, value, 120e9, start, stop)


def test_fundamental_refuses_garbled_signals():
    time = np.arange(0, 300 * PS, 0.2 * PS)
    value = np.sin(2 * np.pi * 120e9 * time)
    broken = value.copy()
    broken[700] = np.nan
    with pytest.raises(FitError):
        fundamental(time, broken, 120e9, 100 * PS, 200 * PS)
    with pytest.raises(FitError):
        fundamental(time, value[:-1], 120e9, 100 * PS, 200 * PS)
    with pytest.raises(FitError):
        fundamental(time[::-1], value, 120e9, 100 * PS, 200 * PS)
    with pytest.raises(FitError):
        fundamental([], [], 120e9, 100 * PS, 200 * PS)
    # three samples a cycle cannot resolve the tone
    with pytest.raises(FitError):
        fundamental(time[::12], value[::12], 120e9, 100 * PS, 200 * PS)


def test_envelope_follows_an_amplitude_step():
    frequency = 140e9
    time = np.arange(0, 400 * PS, 0.25 * PS)
    amplitude = np.where(time < 200 * PS, 0.01, 0.04)
    centres, levels = envelope(time, amplitude * np.sin(2 * np.pi * frequency * time), frequency, 0, time[-1])
    assert np.all(np.diff(centres) > 0)
    np.testing.assert_allclose(levels[centres < 190 * PS], 0.01, rtol=1e-3)
    np.testing.assert_allclose(levels[centres > 210 * PS], 0.04, rtol=1e-3)


# soft limit

def test_describing_function_small_drive():
    for u in (0.01, 0.1, 0.3):
        assert describing_function(u) == pytest.approx(1 - u**2 / 4 + u**4 / 12 - 17 * u**6 / 576, abs=1e-6)
    assert describing_function(0.0) == 1.0


def test_describing_function_against_direct_integral():
    u = 2.0
    t = np.linspace(0, np.pi, 200001)
    direct = 2 / (np.pi * u) * np.trapezoid(np.tanh(u * np.sin(t)) * np.sin(t), t)
    assert describing_function(u) == pytest.approx(direct, rel=1e-7)


def test_describing_function_hard_limit():
    # a square wave of unit height carries a fundamental of 4 / pi
    assert describing_function(200.0) == pytest.approx(4 / (np.pi * 200.0), rel=1e-3)


def test_vsat_round_trip():
    gain_db, vsat, drive = 10.0, 0.5, 0.2
    ratio = describing_function(10 ** (gain_db / 20) * drive / vsat)
    assert fit_vsat(gain_db, drive, ratio) == pytest.approx(vsat, rel=1e-6)
    # twice the gain for the same compression needs twice the saturation voltage
    assert fit_vsat(gain_db + 20 * math.log10(2), drive, ratio) == pytest.approx(2 * vsat, rel=1e-6)


@pytest.mark.parametrize("ratio", [1.0, 1.05, 10 ** (-0.01 / 20), 0.0, -0.5, float("nan")])
def test_vsat_refuses_no_or_undecided_compression(ratio):
    with pytest.raises(FitError):
        fit_vsat(20.0, 0.05, ratio)


def test_vsat_refuses_a_bad_drive():
    with pytest.raises(FitError):
        fit_vsat(20.0, 0.0, 0.8)
    with pytest.raises(FitError):
        fit_vsat(20.0, -0.05, 0.8)


# band settling

def first_order(time, edge, delay, tau, start, end):
    moved = np.clip(time - edge - delay, 0, None)
    return start + (end - start) * (1 - np.exp(-moved / tau))


def test_crossing_both_ways():
    time = np.linspace(0, 10 * NS, 1001)
    band = np.where(time < 5 * NS, 2.5 * time / (10 * NS) * 2, 2.5 * (2 - 2 * time / (10 * NS)))
    assert crossing(time, band, 1.25) == pytest.approx(2.5 * NS, rel=1e-9)
    assert crossing(time, band, 1.25, after=5 * NS) == pytest.approx(7.5 * NS, rel=1e-9)
    with pytest.raises(FitError):
        crossing(time, band, 3.0)


@pytest.mark.parametrize("start, end", [(-5.5, -17.3), (-17.3, -5.5)])
def test_tau_counts_the_delay_either_way(start, end):
    time = np.arange(0, 8 * NS, 3.6 * PS)
    level = first_order(time, 1 * NS, 0.3 * NS, 0.4 * NS, start, end)
    assert tau_from_envelope(time, level, 1 * NS, start, end) == pytest.approx(0.7 * NS, abs=4 * PS)


def test_tau_refuses_an_unfinished_or_missing_step():
    time = np.arange(0, 3 * NS, 3.6 * PS)
    stalled = first_order(time, 1 * NS, 0.1 * NS, 0.4 * NS, -5.0, -5.0 + 0.8 * -12.0)
    with pytest.raises(FitError):
        tau_from_envelope(time, stalled, 1 * NS, -5.0, -17.0)
    with pytest.raises(FitError):
        tau_from_envelope(time, np.full(time.size, -5.0), 1 * NS, -5.0, -5.2)


def test_settling_time_within_tolerance():
    time = np.arange(0, 8 * NS, 1 * PS)
    level = first_order(time, 1 * NS, 0.2 * NS, 0.5 * NS, -17.0, -5.0)
    expected = 0.2 * NS + 0.5 * NS * math.log(12.0 / 0.1)
    assert settling_time(time, level, 1 * NS, -5.0, 0.1) == pytest.approx(expected, abs=2 * PS)
    with pytest.raises(FitError):
        settling_time(time[time < 2.5 * NS], level[time < 2.5 * NS], 1 * NS, -5.0, 0.1)


# bench helpers

def test_incident_amplitude():
    from swelna_rf.modelbench import incident_amplitude

    assert incident_amplitude(-10.0) == pytest.approx(0.1, rel=1e-12)
    assert incident_amplitude(-40.0) == pytest.approx(math.sqrt(1e-5), rel=1e-12)


def test_worst_takes_the_larger_in_either_order():
    from swelna_rf.modelbench import worst

    assert worst({"low": 0.12, "high": 0.31}) == ("high", 0.31)
    assert worst({"low": 0.31, "high": 0.12}) == ("low", 0.31)
    assert worst({(0, 1): 0.2, (1, 6): 0.2}) == ((0, 1), 0.2)


def test_read_columns_refuses_missing_and_garbled_files(generated):
    from swelna_rf.rfbench import BenchError, read_columns, read_noise

    good = generated / "tran_good.txt"
    good.write_text(" time v(rfout)\n 0 0\n 1e-12 0.5\n 2e-12 -0.5\n")
    time, value = read_columns(good, 2)
    np.testing.assert_allclose(value, [0, 0.5, -0.5])

    with pytest.raises(BenchError):
        read_columns(generated / "tran_absent.txt", 2)
    for name, text in [("tran_ragged.txt", " time v(rfout)\n 0 0\n 1e-12\n 2e-12 -0.5\n"),
                       ("tran_word.txt", " time v(rfout)\n 0 0\n 1e-12 nope\n 2e-12 -0.5\n"),
                       ("tran_nan.txt", " time v(rfout)\n 0 0\n 1e-12 nan\n 2e-12 -0.5\n"),
                       ("tran_short.txt", " time v(rfout)\n 0 0\n")]:
        path = generated / name
        path.write_text(text)
        with pytest.raises(BenchError):
            read_columns(path, 2)

    # a noise point is one row, and two rows where one is asked for is refused
    single = generated / "noise_single.txt"
    single.write_text(" frequency inoise_spectrum\n 1.2e11 3.5e-09\n")
    assert read_noise(single) == pytest.approx(3.5e-9)
    with pytest.raises(BenchError):
        read_noise(good)
