import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from swelna_rf.measure import (
    MeasurementError,
    mu,
    mu_min,
    mu_prime,
    mu_prime_min,
    nf_db,
    read_network,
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
