"""S-parameter and noise measurements on swelna simulation results.

Port numbers follow S-parameter notation: s_db(network, 2, 1, f) is |S21|.
Frequencies are in hertz.
"""

import warnings
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0

# a frequency this close to a grid point, or to the grid's ends, counts as on it
FREQUENCY_TOLERANCE_HZ = 1.0


class MeasurementError(Exception):
    """A result file or value that cannot give a measurement."""


def read_network(path):
    """Read a two-port Touchstone file, refusing anything incomplete or garbled."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: Touchstone file not found")
    if path.suffix.lower() != ".s2p":
        raise MeasurementError(f"{path}: not a two-port Touchstone file (expected the .s2p suffix)")

    try:
        with warnings.catch_warnings():
            # the rising-frequency check below reports this case itself
            warnings.simplefilter("ignore", skrf.frequency.InvalidFrequencyWarning)
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: unreadable Touchstone data ({error})") from error

    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    if len(network.f) == 0:
        raise MeasurementError(f"{path}: no frequency points")
    if not np.all(np.isfinite(network.f)) or not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: non-finite frequency or S-parameter values")
    if np.any(np.diff(network.f) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise strictly")
    # a falling frequency starts a noise block in Touchstone 1, so a reordered file
    # would otherwise lose its later points without a word
    if network.noisy:
        raise MeasurementError(f"{path}: frequencies fall part way, or the file carries noise parameters")
    return network


def network_from(frequency_hz, s):
    """Two-port from frequencies in hertz and S matrices (points x 2 x 2) held in memory."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    s = np.asarray(s, dtype=complex)
    if frequency_hz.ndim != 1 or len(frequency_hz) == 0 or s.shape != (len(frequency_hz), 2, 2):
        raise MeasurementError(f"S matrices of shape {s.shape} do not fit {frequency_hz.shape} frequencies")
    if not np.all(np.isfinite(frequency_hz)) or not np.all(np.isfinite(s)):
        raise MeasurementError("non-finite frequency or S-parameter values")
    if np.any(np.diff(frequency_hz) <= 0):
        raise MeasurementError("frequencies do not rise strictly")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency_hz, unit="hz"), s=s)


def _port_index(port):
    if port not in (1, 2):
        raise MeasurementError(f"port {port} does not exist on a two-port")
    return port - 1


def _check_range(network, frequency):
    first, last = network.f[0], network.f[-1]
    if not np.isfinite(frequency):
        raise MeasurementError(f"frequency {frequency} is not finite")
    if frequency < first - FREQUENCY_TOLERANCE_HZ or frequency > last + FREQUENCY_TOLERANCE_HZ:
        raise MeasurementError(
            f"{frequency:.6g} Hz lies outside the simulated {first:.6g} to {last:.6g} Hz"
        )


def _s_at(network, frequencies):
    """S matrices at the given frequencies, linear in real and imaginary parts between points."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    for frequency in frequencies:
        _check_range(network, frequency)
    frequencies = np.clip(frequencies, network.f[0], network.f[-1])
    s = np.empty((len(frequencies), 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            s[:, i, j] = np.interp(frequencies, network.f, network.s[:, i, j].real) + 1j * np.interp(
                frequencies, network.f, network.s[:, i, j].imag
            )
    return s


def _window(network, f_lo, f_hi):
    """Frequencies and S matrices of a window: its grid points and both ends."""
    if not f_lo <= f_hi:
        raise MeasurementError(f"empty window {f_lo:.6g} to {f_hi:.6g} Hz")
    _check_range(network, f_lo)
    _check_range(network, f_hi)
    inside = (network.f > f_lo) & (network.f < f_hi)
    frequencies = np.concatenate(([f_lo], network.f[inside], [f_hi]))
    return frequencies, _s_at(network, frequencies)


def _db(values):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(values))


def s_db(network, i, j, freq_hz):
    """|Sij| in dB at one frequency."""
    row, column = _port_index(i), _port_index(j)
    return float(_db(_s_at(network, freq_hz)[0, row, column]))


def worst_db(network, i, j, f_lo, f_hi):
    """Highest |Sij| in dB over a window, ends included."""
    row, column = _port_index(i), _port_index(j)
    _, s = _window(network, f_lo, f_hi)
    return float(np.max(_db(s[:, row, column])))


def ripple_db(network, i, j, f_lo, f_hi):
    """Highest less lowest |Sij| in dB over a window, ends included."""
    row, column = _port_index(i), _port_index(j)
    frequencies, s = _window(network, f_lo, f_hi)
    inside = (network.f >= f_lo - FREQUENCY_TOLERANCE_HZ) & (network.f <= f_hi + FREQUENCY_TOLERANCE_HZ)
    points = np.count_nonzero(inside)
    if points < 3:
        raise MeasurementError(
            f"{points} simulated points from {f_lo:.6g} to {f_hi:.6g} Hz, three or more needed for a ripple"
        )
    values = _db(s[:, row, column])
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"|S{i}{j}| vanishes between {f_lo:.6g} and {f_hi:.6g} Hz")
    return float(np.max(values) - np.min(values))


def _falls_to(frequencies, values, level):
    """First frequency, walking away from the first point, where values fall to level."""
    for k in range(1, len(values)):
        if values[k] <= level:
            step = (level - values[k - 1]) / (values[k] - values[k - 1])
            return float(frequencies[k - 1] + step * (frequencies[k] - frequencies[k - 1]))
    return None


def bandwidth_3db(network, i, j, centre):
    """(lower, upper, width) where |Sij| first falls 3 dB below its value at the centre on either side,
    linear in dB between grid points."""
    row, column = _port_index(i), _port_index(j)
    reference = float(_db(_s_at(network, centre)[0, row, column]))
    if not np.isfinite(reference):
        raise MeasurementError(f"|S{i}{j}| vanishes at the centre {centre:.6g} Hz")
    level = reference - 3.0
    values = _db(network.s[:, row, column])

    below = network.f < centre - FREQUENCY_TOLERANCE_HZ
    above = network.f > centre + FREQUENCY_TOLERANCE_HZ
    lower = _falls_to(np.concatenate(([centre], network.f[below][::-1])),
                      np.concatenate(([reference], values[below][::-1])), level)
    upper = _falls_to(np.concatenate(([centre], network.f[above])),
                      np.concatenate(([reference], values[above])), level)
    for edge, side, end in ((lower, "below", network.f[0]), (upper, "above", network.f[-1])):
        if edge is None:
            raise MeasurementError(
                f"|S{i}{j}| does not fall 3 dB {side} {centre:.6g} Hz before the sweep ends at {end:.6g} Hz"
            )
    return lower, upper, upper - lower


def peak_db(network, i, j, f_lo, f_hi):
    """(highest |Sij| in dB, its frequency) over a window, ends included."""
    row, column = _port_index(i), _port_index(j)
    frequencies, s = _window(network, f_lo, f_hi)
    values = _db(s[:, row, column])
    index = int(np.argmax(values))
    return float(values[index]), float(frequencies[index])


def _geometric(s, port):
    """Edwards and Sinsky stability factor seen from the given port (0 for mu, 1 for mu')."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    if port == 1:
        s11, s22 = s22, s11
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu(network):
    """mu over the network's frequencies."""
    return _geometric(network.s, 0)


def mu_prime(network):
    """mu' over the network's frequencies."""
    return _geometric(network.s, 1)


def _least(network, f_lo, f_hi, port):
    frequencies, s = _window(network, f_lo, f_hi)
    values = _geometric(s, port)
    index = int(np.argmin(values))
    return float(values[index]), float(frequencies[index])


def mu_min(network, f_lo, f_hi):
    """(least mu, its frequency) over a window, ends included."""
    return _least(network, f_lo, f_hi, 0)


def mu_prime_min(network, f_lo, f_hi):
    """(least mu', its frequency) over a window, ends included."""
    return _least(network, f_lo, f_hi, 1)


def nf_db(inoise_v_per_rthz, rs_ohm=50.0):
    """Noise figure referred to a 290 K source, from ngspice's input-referred noise.

    The density must come from a run whose source resistor and load are noiseless
    (resistor option noisy=0), so that it holds only the noise that the amplifier adds.
    """
    try:
        inoise = np.asarray(inoise_v_per_rthz, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"input-referred noise is not numeric ({error})") from error
    if inoise.size == 0:
        raise MeasurementError("no input-referred noise values")
    if not np.all(np.isfinite(inoise)):
        raise MeasurementError("non-finite input-referred noise")
    if np.any(inoise < 0):
        raise MeasurementError("negative input-referred noise density")
    if not (np.isfinite(rs_ohm) and rs_ohm > 0):
        raise MeasurementError(f"source resistance {rs_ohm} ohm is not positive")

    factor = 1.0 + inoise**2 / (4.0 * BOLTZMANN * T0 * rs_ohm)
    result = 10.0 * np.log10(factor)
    return float(result) if result.ndim == 0 else result
