import dataclasses
import math

import numpy as np
import pytest

from swelna_rf.modelsim import ModelError, ModelParameters, bench_parameters, parse_log, run_model

CODE_OFFSET = 4

# distinct laws in the two bands, so a swapped band moves every code by 2.9 to 8 dB;
# without noise or compression the gain steps at the band edges are 3.48 dB (rise, code 6)
# and 6.92 dB (fall, code 1)
LAW = ModelParameters(
    gain_max_db=(26.0, 30.0),
    knee_code=(3.0, 10.0),
    detune_db=(6.0, 12.0),
    nf_db=(0.0, 0.0),
    vsat_v=(2.5, 2.5),
    tau_rise_ps=200.0,
    tau_fall_ps=600.0,
    code_low=1,
    code_high=6,
    seed=3,
)

LIMITER = ModelParameters(
    gain_max_db=(27.6, 27.0),
    knee_code=(5.0, 5.1),
    detune_db=(0.0, 0.0),
    nf_db=(0.0, 0.0),
    vsat_v=(0.5, 0.8),
    tau_rise_ps=300.0,
    tau_fall_ps=800.0,
    code_low=5,
    code_high=6,
    seed=1,
)


def law_db(parameters, band, code):
    x = CODE_OFFSET + code
    return parameters.gain_max_db[band] + 40.0 * math.log10(x / (x + parameters.knee_code[band]))


def amplitude_v(power_dbm):
    return math.sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (power_dbm / 10.0))


def describing_function(u):
    """Fundamental gain of tanh(u sin t) relative to u, by the midpoint rule."""
    t = (np.arange(4096) + 0.5) * np.pi / 4096
    return 2.0 * np.mean(np.tanh(u * np.sin(t)) * np.sin(t)) / u


def expected_p1db_dbm(gain_db, vsat_v, reference_dbm=-40.0):
    """Input power where the gain is 1 dB below its reading at the reference drive."""
    gain = 10.0 ** (gain_db / 20.0)
    target = describing_function(gain * amplitude_v(reference_dbm) / vsat_v) * 10.0 ** (-1.0 / 20.0)
    low, high = reference_dbm, 20.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if describing_function(gain * amplitude_v(middle) / vsat_v) > target:
            low = middle
        else:
            high = middle
    return low


def settle_ns(tau_ps, step_db):
    return tau_ps * math.log(abs(step_db) / 0.1) * 1e-3


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    results = {}

    def run_once(name, parameters):
        if name not in results:
            results[name] = run_model(tmp_path_factory.mktemp(name), parameters)
        return results[name]

    return run_once


def test_gain_follows_law_in_both_bands(run):
    result = run("law", LAW)
    for band in (0, 1):
        for code in range(8):
            assert result.gain_db[(band, code)] == pytest.approx(law_db(LAW, band, code), abs=0.05)

    # a swapped band or a law of 20 log10 would miss by far more than the tolerance
    swapped = max(
        abs(result.gain_db[(band, code)] - law_db(LAW, 1 - band, code)) for band in (0, 1) for code in range(8)
    )
    halved = max(
        abs(result.gain_db[(band, code)] - (law_db(LAW, band, code) + LAW.gain_max_db[band]) / 2)
        for band in (0, 1)
        for code in range(8)
    )
    assert swapped > 2.0
    assert halved > 2.0


# The bench reads the envelope in 50 ps windows and interpolates the crossing linearly.
# For tau of 200 ps the window average and the interpolation each move the crossing by
# under 2 ps, and the -30 dBm tone into 2.5 V of vsat compresses by under 0.006 dB, so
# 2% of the expected time plus 10 ps holds with margin, while swapped time constants
# move every figure by a factor of 3.
SETTLE_TOLERANCE = 0.02
SETTLE_FLOOR_NS = 0.010


@pytest.mark.parametrize("swap", [False, True], ids=["rise_faster", "fall_faster"])
def test_settling_is_first_order(run, swap):
    parameters = LAW
    if swap:
        parameters = dataclasses.replace(LAW, tau_rise_ps=LAW.tau_fall_ps, tau_fall_ps=LAW.tau_rise_ps)
    result = run("law_swapped" if swap else "law", parameters)

    # the lagging tuning starts at the other band's law, less its detune at the new centre
    rise_start = law_db(LAW, 0, LAW.code_high) - LAW.detune_db[0]
    fall_start = law_db(LAW, 1, LAW.code_low) - LAW.detune_db[1]
    rise_step = law_db(LAW, 1, LAW.code_high) - rise_start
    fall_step = law_db(LAW, 0, LAW.code_low) - fall_start
    expected = {
        "rise": settle_ns(parameters.tau_rise_ps, rise_step),
        "fall": settle_ns(parameters.tau_fall_ps, fall_step),
    }
    wrong = {
        "rise": settle_ns(parameters.tau_fall_ps, rise_step),
        "fall": settle_ns(parameters.tau_rise_ps, fall_step),
    }
    for direction in ("rise", "fall"):
        tolerance = SETTLE_TOLERANCE * expected[direction] + SETTLE_FLOOR_NS
        assert result.settle_ns[direction] == pytest.approx(expected[direction], abs=tolerance)
        assert abs(result.settle_ns[direction] - wrong[direction]) > 10 * tolerance

    # The first 50 ps window averages the first-order step, which moves it by 11.5% of the
    # step at tau 200 ps and 4% at 600 ps.
    rise = result.envelope["rise"]
    fall = result.envelope["fall"]
    assert rise[0][1] == pytest.approx(rise_start, abs=0.15 * abs(rise_step) + 0.05)
    assert rise[-1][1] == pytest.approx(law_db(LAW, 1, LAW.code_high), abs=0.05)
    assert fall[0][1] == pytest.approx(fall_start, abs=0.15 * abs(fall_step) + 0.05)
    assert fall[-1][1] == pytest.approx(law_db(LAW, 0, LAW.code_low), abs=0.05)


def test_detune_sets_the_step(run):
    result = run("law", LAW)
    swapped = run("law_detune_swapped", dataclasses.replace(LAW, detune_db=LAW.detune_db[::-1]))
    rise_step = law_db(LAW, 1, LAW.code_high) - law_db(LAW, 0, LAW.code_high) + LAW.detune_db[1]
    expected = settle_ns(LAW.tau_rise_ps, rise_step)
    assert swapped.settle_ns["rise"] == pytest.approx(expected, abs=SETTLE_TOLERANCE * expected + SETTLE_FLOOR_NS)
    assert swapped.settle_ns["rise"] - result.settle_ns["rise"] > 0.05


def test_p1db_of_tanh_limiter(run):
    result = run("limiter", LIMITER)
    doubled = run("limiter_doubled", dataclasses.replace(LIMITER, vsat_v=tuple(2 * v for v in LIMITER.vsat_v)))

    gains = (law_db(LIMITER, 0, LIMITER.code_low), law_db(LIMITER, 1, LIMITER.code_high))
    for band in (0, 1):
        expected = expected_p1db_dbm(gains[band], LIMITER.vsat_v[band])
        assert result.p1db_dbm[band] == pytest.approx(expected, abs=0.3)
        assert doubled.p1db_dbm[band] - result.p1db_dbm[band] == pytest.approx(20 * math.log10(2), abs=0.3)

    # the two bands' vsat differ by 4.1 dB, so a swapped band would fail above
    assert abs(result.p1db_dbm[1] - result.p1db_dbm[0]) > 3.0

    for band in (0, 1):
        pin, pout, gain = np.array(result.compression[band]).T
        assert pin[0] == -40.0 and pin[-1] == 0.0 and len(pin) == 81
        assert pout == pytest.approx(pin + gain, abs=1e-5)


def test_curve_without_compression_fails(tmp_path):
    with pytest.raises(ModelError, match="never falls 1 dB"):
        run_model(tmp_path, dataclasses.replace(LIMITER, vsat_v=(1000.0, 1000.0)))


@pytest.mark.parametrize("nf_db", [(3.0, 8.0), (8.0, 3.0)], ids=["low_quieter", "high_quieter"])
def test_noise_figure(run, nf_db):
    parameters = dataclasses.replace(LIMITER, nf_db=nf_db, vsat_v=(4.0, 4.0), seed=11)
    result = run(f"noise_{nf_db[0]:.0f}_{nf_db[1]:.0f}", parameters)
    for band in (0, 1):
        assert result.nf_db[band] == pytest.approx(nf_db[band], abs=0.2)


def test_missing_iverilog(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ModelError, match="iverilog not found"):
        run_model(tmp_path / "run", LIMITER)


def test_timeout(tmp_path):
    with pytest.raises(ModelError, match="timed out|no time left"):
        run_model(tmp_path, LIMITER, timeout_s=0.3)


@pytest.mark.parametrize(
    "change",
    [
        {"code_low": 8},
        {"code_high": -1},
        {"knee_code": (5.0, 0.0)},
        {"detune_db": (-1.0, 3.0)},
        {"vsat_v": (0.6, -0.6)},
        {"nf_db": (5.8, -1.0)},
        {"gain_max_db": (27.6, float("nan"))},
        {"gain_max_db": (27.6,)},
        {"tau_rise_ps": 0.0},
        {"seed": 1.5},
    ],
)
def test_bad_parameters(tmp_path, change):
    with pytest.raises(ModelError):
        run_model(tmp_path, dataclasses.replace(LIMITER, **change))
    assert not any(tmp_path.iterdir())


# the prepared log is a run with these parameters, cut to three points of each curve,
# with one digit of the 140 GHz gain at code 3 garbled
GARBLED_PARAMETERS = ModelParameters(
    gain_max_db=(27.6, 27.0),
    knee_code=(5.0, 5.1),
    detune_db=(0.0, 0.0),
    nf_db=(5.8, 6.0),
    vsat_v=(0.6, 0.6),
    tau_rise_ps=300.0,
    tau_fall_ps=800.0,
    code_low=5,
    code_high=6,
    seed=1,
)
GARBLED_LINE = "gain 1 3 17.4S6499"
REPAIRED_LINE = "gain 1 3 17.456499"


@pytest.fixture
def garbled(cases):
    return (cases / "model_garbled.log").read_text()


@pytest.fixture
def repaired(garbled):
    assert garbled.count(GARBLED_LINE) == 1
    return garbled.replace(GARBLED_LINE, REPAIRED_LINE)


def test_garbled_line_fails(garbled):
    with pytest.raises(ModelError, match="line 33"):
        parse_log(garbled, bench_parameters(GARBLED_PARAMETERS))


def test_repaired_log_parses(repaired):
    result = parse_log(repaired, bench_parameters(GARBLED_PARAMETERS))
    assert result.gain_db[(1, 3)] == 17.456499
    assert len(result.gain_db) == 16
    assert result.p1db_dbm == {0: -17.262512, 1: -17.228681}
    assert result.settle_ns == {"fall": 1.578488, "rise": 0.591241}
    assert result.envelope["rise"][0] == (0.025, 20.430921)
    assert result.compression[1][-1] == (-39.0, -19.169409, 19.830591)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("done\n", "", "done"),
        ("gain 0 7 21.010982\n", "", "no gain for band,code 0,7"),
        ("nf 0 5.820452\n", "nf 0 nan\n", "not a finite number"),
        ("p1db 1 -17.228681\n", "p1db 1 none\n", "never falls 1 dB"),
        ("settle rise 0.591241\n", "settle rise none\n", "never stays within"),
        ("nf 1 6.016282\n", "nf 1 6.016282 dB\n", "expected 2 values"),
        ("nf 1 6.016282\n", "nf 1 6.016282\nwarning: something\n", "unknown line"),
        ("gain 0 6 20.483988\n", "gain 0 6 20.483988\ngain 0 6 20.483988\n", "repeated"),
        ("gain 0 6 20.483988\n", "gain 2 6 20.483988\n", "not one of"),
        ("parameter seed 1\n", "parameter seed 2\n", "seed"),
        ("parameter seed 1\n", "", "does not echo parameter seed"),
        ("compression 0 -39.000", "compression 0 -39.500", "does not rise"),
    ],
)
def test_broken_log_fails(repaired, old, new, message):
    assert repaired.count(old) == 1
    broken = repaired.replace(old, new)
    with pytest.raises(ModelError, match=message):
        parse_log(broken, bench_parameters(GARBLED_PARAMETERS))
