import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from swelna_rf.measure import (
    MeasurementError,
    bandwidth_3db,
    mu,
    mu_min,
    mu_prime,
    mu_prime_min,
    network_from,
    nf_db,
    peak_db,
    read_network,
    ripple_db,
    s_db,
    worst_db,
)

GHZ = 1e9
FREQUENCIES_GHZ = [110.0, 120.0, 130.0, 140.0, 150.0]

# S11 = 0.5j, S21 = -2, S12 = 0.1, S22 = -0.2j, so D = 0.3 and
# mu = 0.75 / (|-0.2j + 0.15j| + 0.2) = 3, mu' = 0.96 / (|0.5j - 0.06j| + 0.2) = 1.5
ASYMMETRIC = np.array([[0.5j, 0.1], [-2.0, -0.2j]])
MU = 3.0
MU_PRIME = 1.5


def swap_ports(s):
    return np.asarray(s)[..., ::-1, ::-1]


def test_known_two_port(write_touchstone):
    network = read_network(write_touchstone("asymmetric.s2p", FREQUENCIES_GHZ, ASYMMETRIC))

    assert s_db(network, 2, 1, 130 * GHZ) == pytest.approx(20 * math.log10(2.0), abs=1e-6)
    assert s_db(network, 1, 2, 130 * GHZ) == pytest.approx(-20.0, abs=1e-6)
    assert s_db(network, 1, 1, 125 * GHZ) == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    np.testing.assert_allclose(mu(network), MU, rtol=1e-9)
    np.testing.assert_allclose(mu_prime(network), MU_PRIME, rtol=1e-9)


def test_swapped_ports_swap_mu_and_mu_prime(write_touchstone):
    network = read_network(write_touchstone("asymmetric_swapped.s2p", FREQUENCIES_GHZ, swap_ports(ASYMMETRIC)))

    assert s_db(network, 2, 1, 130 * GHZ) == pytest.approx(-20.0, abs=1e-6)
    np.testing.assert_allclose(mu(network), MU_PRIME, rtol=1e-9)
    np.testing.assert_allclose(mu_prime(network), MU, rtol=1e-9)


def test_s_db_interpolates_and_refuses_out_of_range(write_touchstone):
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 1, 0] = [1.0, 3.0]
    network = read_network(write_touchstone("ramp.s2p", [120.0, 140.0], s))

    assert s_db(network, 2, 1, 130 * GHZ) == pytest.approx(20 * math.log10(2.0), abs=1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        s_db(network, 2, 1, 141 * GHZ)
    with pytest.raises(MeasurementError, match="port 3"):
        s_db(network, 3, 1, 130 * GHZ)


def s11_sweep(magnitudes):
    s = np.empty((len(magnitudes), 2, 2), dtype=complex)
    s[:] = ASYMMETRIC
    s[:, 0, 0] = 1j * np.asarray(magnitudes)
    return s


# |S11| of 0.8 gives the least mu (0.36 / 0.288 = 1.25) and mu' (0.96 / 0.928)
WORST_FIRST = [0.8, 0.7, 0.6, 0.5, 0.5]


@pytest.mark.parametrize(
    "magnitudes, worst_ghz",
    [(WORST_FIRST, 110.0), (WORST_FIRST[::-1], 150.0)],
    ids=["worst first", "worst last"],
)
def test_worst_case_at_either_end(write_touchstone, magnitudes, worst_ghz):
    network = read_network(write_touchstone("sweep.s2p", FREQUENCIES_GHZ, s11_sweep(magnitudes)))

    assert worst_db(network, 1, 1, 110 * GHZ, 150 * GHZ) == pytest.approx(20 * math.log10(0.8), abs=1e-9)
    value, frequency = mu_min(network, 110 * GHZ, 150 * GHZ)
    assert value == pytest.approx(1.25, rel=1e-9)
    assert frequency == pytest.approx(worst_ghz * GHZ)
    value, frequency = mu_prime_min(network, 110 * GHZ, 150 * GHZ)
    assert value == pytest.approx(0.96 / 0.928, rel=1e-9)
    assert frequency == pytest.approx(worst_ghz * GHZ)


def test_window_ends_count(write_touchstone):
    network = read_network(write_touchstone("sweep.s2p", FREQUENCIES_GHZ, s11_sweep(WORST_FIRST)))

    # between 110 and 120 GHz S11 runs linearly from 0.8j to 0.7j, so 0.75j at 115 GHz
    assert worst_db(network, 1, 1, 115 * GHZ, 150 * GHZ) == pytest.approx(20 * math.log10(0.75), abs=1e-9)
    assert mu_min(network, 115 * GHZ, 150 * GHZ)[1] == pytest.approx(115 * GHZ)
    with pytest.raises(MeasurementError, match="outside"):
        worst_db(network, 1, 1, 100 * GHZ, 150 * GHZ)
    with pytest.raises(MeasurementError, match="empty window"):
        mu_min(network, 150 * GHZ, 110 * GHZ)


BOLTZMANN_T0_50 = 4 * 1.380649e-23 * 290.0 * 50.0


@pytest.mark.parametrize("factor, expected_db", [(2.0, 10 * math.log10(2.0)), (10.0, 10.0)])
def test_nf_db_known_factor(factor, expected_db):
    inoise = math.sqrt((factor - 1.0) * BOLTZMANN_T0_50)
    assert nf_db(inoise) == pytest.approx(expected_db, abs=1e-9)
    np.testing.assert_allclose(nf_db([inoise, inoise]), [expected_db, expected_db], atol=1e-9)


@pytest.mark.parametrize("bad", [-1e-9, float("nan"), float("inf"), [], "noise"])
def test_nf_db_refuses_bad_input(bad):
    with pytest.raises(MeasurementError):
        nf_db(bad)


def test_nf_db_of_a_simulated_pad(cases, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the pad noise run cannot be made"

    run = subprocess.run(
        [ngspice, "-b", str(cases / "pad_3db.cir")],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.search(r"^inoise_spectrum\s*=\s*(\S+)", run.stdout, re.MULTILINE)
    assert found, "no inoise_spectrum in the ngspice output:\n" + run.stdout
    assert nf_db(float(found.group(1))) == pytest.approx(3.0, abs=0.05)


def test_missing_file(generated):
    path = generated / "absent.s2p"
    path.unlink(missing_ok=True)
    with pytest.raises(MeasurementError, match="absent.s2p.*not found"):
        read_network(path)


def test_garbled_file(cases):
    with pytest.raises(MeasurementError, match="garbled.s2p.*unreadable"):
        read_network(cases / "garbled.s2p")


@pytest.mark.parametrize(
    "name, text, message",
    [
        ("words.s2p", "# GHz S RI R 50\n120 0.1 0 2 0 0.01 0 0.2 zero\n", "unreadable"),
        ("empty.s2p", "# GHz S RI R 50\n", "no frequency points"),
        ("nonfinite.s2p", "# GHz S RI R 50\n120 0.1 0 2 0 0.01 0 nan 0\n", "non-finite"),
        ("one_port.s1p", "# GHz S RI R 50\n120 0.1 0\n", "two-port"),
        ("falling.s2p", "# GHz S RI R 50\n130 0.1 0 2 0 0.01 0 0.2 0\n120 0.1 0 2 0 0.01 0 0.2 0\n", "fall"),
        ("repeated.s2p", "# GHz S RI R 50\n120 0.1 0 2 0 0.01 0 0.2 0\n120 0.1 0 2 0 0.01 0 0.2 0\n", "rise"),
    ],
    ids=lambda value: value if str(value).endswith(("s2p", "s1p")) else "",
)
def test_bad_file(generated, name, text, message):
    path = generated / name
    path.write_text(text)
    with pytest.raises(MeasurementError, match=re.escape(name) + ".*" + message):
        read_network(path)


# channel flatness and bandwidth

def response(frequencies_ghz, gains_db):
    s = np.zeros((len(frequencies_ghz), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.1
    s[:, 1, 1] = 0.2
    s[:, 0, 1] = 0.01
    s[:, 1, 0] = 10 ** (np.asarray(gains_db, dtype=float) / 20)
    return s


def single_tuned(frequencies_ghz, centre_ghz, q):
    f = np.asarray(frequencies_ghz)
    s = response(f, np.zeros(len(f)))
    s[:, 1, 0] = 10.0 / (1 + 1j * q * (f / centre_ghz - centre_ghz / f))
    return s


def test_bandwidth_of_a_single_tuned_response(write_touchstone):
    # |S21| is 3 dB down where Q (f/f0 - f0/f) = +-a, a = sqrt(10^0.3 - 1), so the edges lie a f0/Q apart
    frequencies = np.round(np.arange(80.0, 160.001, 0.1), 6)
    network = read_network(write_touchstone("tuned.s2p", frequencies, single_tuned(frequencies, 120.0, 12.0)))

    lower, upper, width = bandwidth_3db(network, 2, 1, 120 * GHZ)
    a = math.sqrt(10**0.3 - 1)
    half = a / (2 * 12.0)
    assert width == pytest.approx(a * 10 * GHZ, abs=0.005 * GHZ)
    assert lower == pytest.approx(120 * GHZ * (math.sqrt(1 + half**2) - half), abs=0.005 * GHZ)
    assert upper == pytest.approx(120 * GHZ * (math.sqrt(1 + half**2) + half), abs=0.005 * GHZ)
    assert peak_db(network, 2, 1, 80 * GHZ, 160 * GHZ) == (pytest.approx(20.0, abs=1e-3), pytest.approx(120 * GHZ))


def test_bandwidth_is_taken_from_the_centre_not_the_peak(write_touchstone):
    # 3 dB below the 17 dB at 114 GHz lies sqrt(18) GHz either side of the peak at 117 GHz
    frequencies = np.arange(100.0, 131.0, 1.0)
    gains = 20 - (frequencies - 117) ** 2 / 3
    network = read_network(write_touchstone("offset.s2p", frequencies, response(frequencies, gains)))

    lower, upper, width = bandwidth_3db(network, 2, 1, 114 * GHZ)
    assert lower == pytest.approx((117 - math.sqrt(18)) * GHZ, abs=0.05 * GHZ)
    assert upper == pytest.approx((117 + math.sqrt(18)) * GHZ, abs=0.05 * GHZ)
    assert width == pytest.approx(upper - lower)


TILT_GHZ = np.arange(110.0, 131.0, 1.0)


@pytest.mark.parametrize("slope_db_per_ghz", [1.0, -1.0], ids=["rising", "falling"])
def test_tilted_response(write_touchstone, slope_db_per_ghz):
    # falling 1 dB/GHz on the steep side and 0.5 dB/GHz on the other, so the edges lie 3 and 6 GHz out
    steep, gentle = abs(slope_db_per_ghz), abs(slope_db_per_ghz) / 2
    offset = TILT_GHZ - 120
    if slope_db_per_ghz > 0:
        gains = np.where(offset < 0, steep * offset, -gentle * offset)
    else:
        gains = np.where(offset < 0, gentle * offset, -steep * offset)
    network = read_network(write_touchstone("tilted.s2p", TILT_GHZ, response(TILT_GHZ, gains)))

    lower, upper, width = bandwidth_3db(network, 2, 1, 120 * GHZ)
    expected = (117, 126) if slope_db_per_ghz > 0 else (114, 123)
    assert (lower, upper) == (pytest.approx(expected[0] * GHZ), pytest.approx(expected[1] * GHZ))
    assert width == pytest.approx(9 * GHZ)
    # over 119 to 121 GHz the gain runs from -1 to 0 and back to -0.5 dB, or the mirror of it
    assert ripple_db(network, 2, 1, 119 * GHZ, 121 * GHZ) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("slope_db_per_ghz", [2.0, -2.0], ids=["rising", "falling"])
def test_ripple_of_a_ramp(write_touchstone, slope_db_per_ghz):
    network = read_network(write_touchstone("ramp_db.s2p", TILT_GHZ,
                                            response(TILT_GHZ, slope_db_per_ghz * (TILT_GHZ - 120))))
    assert ripple_db(network, 2, 1, 119 * GHZ, 121 * GHZ) == pytest.approx(4.0, abs=1e-9)
    assert ripple_db(network, 2, 1, 118 * GHZ, 122 * GHZ) == pytest.approx(8.0, abs=1e-9)


def test_flat_response(write_touchstone):
    network = read_network(write_touchstone("flat.s2p", TILT_GHZ, response(TILT_GHZ, np.full(len(TILT_GHZ), 15.0))))

    assert ripple_db(network, 2, 1, 119 * GHZ, 121 * GHZ) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasurementError, match="does not fall 3 dB below"):
        bandwidth_3db(network, 2, 1, 120 * GHZ)


def test_a_response_falling_on_one_side_only_is_undecided(write_touchstone):
    gains = np.minimum(0.0, 120 - TILT_GHZ)
    network = read_network(write_touchstone("shelf.s2p", TILT_GHZ, response(TILT_GHZ, gains)))
    with pytest.raises(MeasurementError, match="below 1.2e\\+11 Hz before the sweep ends at 1.1e\\+11"):
        bandwidth_3db(network, 2, 1, 120 * GHZ)
    network = read_network(write_touchstone("shelf_mirrored.s2p", TILT_GHZ, response(TILT_GHZ, gains[::-1])))
    with pytest.raises(MeasurementError, match="above 1.2e\\+11 Hz before the sweep ends at 1.3e\\+11"):
        bandwidth_3db(network, 2, 1, 120 * GHZ)


def test_ripple_window_needs_three_points(write_touchstone):
    network = read_network(write_touchstone("coarse.s2p", TILT_GHZ, response(TILT_GHZ, TILT_GHZ - 120)))
    assert ripple_db(network, 2, 1, 119 * GHZ, 121 * GHZ) == pytest.approx(2.0, abs=1e-9)
    with pytest.raises(MeasurementError, match="2 simulated points"):
        ripple_db(network, 2, 1, 119.5 * GHZ, 121 * GHZ)
    with pytest.raises(MeasurementError, match="1 simulated points"):
        ripple_db(network, 2, 1, 119.5 * GHZ, 120.5 * GHZ)


def test_bad_windows_and_centres_fail(write_touchstone):
    network = read_network(write_touchstone("ramp_bad.s2p", TILT_GHZ, response(TILT_GHZ, -abs(TILT_GHZ - 120))))
    with pytest.raises(MeasurementError, match="empty window"):
        ripple_db(network, 2, 1, 121 * GHZ, 119 * GHZ)
    with pytest.raises(MeasurementError, match="outside"):
        ripple_db(network, 2, 1, 129 * GHZ, 131 * GHZ)
    for centre in (135 * GHZ, float("nan")):
        with pytest.raises(MeasurementError):
            bandwidth_3db(network, 2, 1, centre)
    with pytest.raises(MeasurementError, match="port 3"):
        bandwidth_3db(network, 3, 1, 120 * GHZ)


def test_vanishing_transmission_fails(write_touchstone):
    s = response(TILT_GHZ, np.zeros(len(TILT_GHZ)))
    s[10, 1, 0] = 0.0
    network = read_network(write_touchstone("null.s2p", TILT_GHZ, s))
    with pytest.raises(MeasurementError, match="vanishes"):
        ripple_db(network, 2, 1, 119 * GHZ, 121 * GHZ)
    with pytest.raises(MeasurementError, match="vanishes"):
        bandwidth_3db(network, 2, 1, 120 * GHZ)


@pytest.mark.parametrize("frequencies, s", [
    ([119e9, 120e9, 121e9], np.zeros((2, 2, 2))),
    ([119e9, 121e9, 120e9], np.zeros((3, 2, 2))),
    ([119e9, 120e9, float("nan")], np.zeros((3, 2, 2))),
    ([], np.zeros((0, 2, 2))),
], ids=["short", "unordered", "nan", "empty"])
def test_network_from_arrays_refuses_garbled_input(frequencies, s):
    with pytest.raises(MeasurementError):
        network_from(frequencies, s)


def test_network_from_arrays_measures_as_a_file(write_touchstone):
    s = response(TILT_GHZ, 2.0 * (TILT_GHZ - 120))
    network = network_from(TILT_GHZ * GHZ, s)
    assert ripple_db(network, 2, 1, 119 * GHZ, 121 * GHZ) == pytest.approx(4.0, abs=1e-9)
