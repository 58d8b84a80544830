"""Fits that turn transistor runs of swelna into the parameters of its real-number model."""

import math

import numpy as np

# the DAC's fixed part: stage current is proportional to (CODE_OFFSET + code)
CODE_OFFSET = 4
FIT_CODES = (0, 7)

# A transient fundamental is good to about 0.01 dB. Below 0.1 dB of compression that error
# alone moves the fitted vsat by more than 5%, so such a fit is refused.
MIN_COMPRESSION_DB = 0.1

DESCRIBING_POINTS = 4096
SAMPLES_PER_CYCLE = 8
SETTLED_FRACTION = 0.632
REACHED_FRACTION = 0.9
MIN_STEP_DB = 0.5


class FitError(ValueError):
    """Transistor figures that cannot give a model parameter."""


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a number ({value!r})") from None
    if not math.isfinite(value):
        raise FitError(f"{name} is not finite ({value})")
    return value


def _series(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise FitError(f"{name} is empty or not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds non-finite values")
    return array


def _time_series(time, value):
    time = _series("time", time)
    value = _series("signal", value)
    if time.size != value.size:
        raise FitError(f"{time.size} time points against {value.size} values")
    if np.any(np.diff(time) <= 0):
        raise FitError("time does not rise strictly")
    return time, value


# gain against trim code

def gain_law(gain_max_db, knee_code, code):
    """Band-centre gain in dB at a trim code: two stages whose gain saturates with current."""
    current = CODE_OFFSET + np.asarray(code, dtype=float)
    result = gain_max_db + 40.0 * np.log10(current / (current + knee_code))
    return float(result) if np.ndim(result) == 0 else result


def fit_gain_law(g0_db, g7_db):
    """(gain_max_db, knee_code) through the gains at codes 0 and 7."""
    g0_db = _finite("gain at code 0", g0_db)
    g7_db = _finite("gain at code 7", g7_db)
    x0, x7 = (CODE_OFFSET + code for code in FIT_CODES)
    ratio = 10.0 ** ((g7_db - g0_db) / 40.0)
    if not 1.0 < ratio < x7 / x0:
        raise FitError(f"gain rises by {g7_db - g0_db:.4g} dB from code 0 to 7, outside the "
                       f"0 to {40 * math.log10(x7 / x0):.4g} dB that the gain law can follow")
    knee_code = x0 * x7 * (1.0 - ratio) / (ratio * x0 - x7)
    gain_max_db = g0_db - 40.0 * math.log10(x0 / (x0 + knee_code))
    return gain_max_db, knee_code


# fundamental of a periodic signal

def fundamental(time, value, frequency, start, stop):
    """(amplitude, phase) of value = amplitude sin(2 pi f t + phase) + offset + harmonics.

    The window is cut to the whole cycles that fit from its start. Each sample is weighted
    by its share of the window (trapezoid rule), so an uneven time step neither biases the
    fit nor lets the offset and harmonics leak into it.
    """
    time, value = _time_series(time, value)
    frequency = _finite("frequency", frequency)
    start, stop = _finite("window start", start), _finite("window stop", stop)
    if frequency <= 0:
        raise FitError(f"frequency {frequency} is not positive")
    cycles = math.floor((stop - start) * frequency + 1e-9)
    if cycles < 1:
        raise FitError(f"window {start:.6g} to {stop:.6g} s holds no whole cycle at {frequency:.6g} Hz")
    stop = start + cycles / frequency
    slack = 1e-6 / frequency
    if start < time[0] - slack or stop > time[-1] + slack:
        raise FitError(f"window {start:.6g} to {stop:.6g} s lies outside the signal, {time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start + slack) & (time < stop - slack)
    if np.count_nonzero(inside) < SAMPLES_PER_CYCLE * cycles:
        raise FitError(f"{np.count_nonzero(inside)} samples over {cycles} cycles, fewer than {SAMPLES_PER_CYCLE} a cycle")

    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    steps = np.diff(points)
    weights = np.sqrt(0.5 * (np.concatenate((steps, [0.0])) + np.concatenate(([0.0], steps))))
    angle = 2.0 * math.pi * frequency * points
    basis = np.column_stack((np.sin(angle), np.cos(angle), np.ones(points.size)))
    (sine, cosine, _), *_ = np.linalg.lstsq(basis * weights[:, None], samples * weights, rcond=None)
    return math.hypot(sine, cosine), math.atan2(cosine, sine)


def envelope(time, value, frequency, start, stop, cycles=1):
    """(window centres, amplitudes) of the fundamental over sliding windows of whole cycles, a half cycle apart."""
    frequency = _finite("frequency", frequency)
    if frequency <= 0 or cycles < 1:
        raise FitError("envelope needs a positive frequency and at least one cycle a window")
    width = cycles / frequency
    starts = np.arange(start, stop - width + 1e-6 / frequency, 0.5 / frequency)
    if starts.size == 0:
        raise FitError(f"envelope window {start:.6g} to {stop:.6g} s is shorter than {cycles} cycles")
    amplitudes = [fundamental(time, value, frequency, first, first + width)[0] for first in starts]
    return starts + 0.5 * width, np.array(amplitudes)


# soft-limit compression

def describing_function(u):
    """Fundamental gain of tanh(u sin t)/u against its small-signal gain, 1 - u^2/4 for small u."""
    u = _finite("drive", u)
    if u < 0:
        raise FitError(f"drive {u} is negative")
    if u < 1e-6:
        return 1.0 - u * u / 4.0
    # the integrand is smooth and periodic, so an even grid over a whole cycle converges fast
    angle = 2.0 * math.pi * np.arange(DESCRIBING_POINTS) / DESCRIBING_POINTS
    return float(2.0 / u * np.mean(np.tanh(u * np.sin(angle)) * np.sin(angle)))


def solve_describing(ratio):
    """The drive u at which the describing function equals a compression ratio."""
    ratio = _finite("compression ratio", ratio)
    if ratio <= 0:
        raise FitError(f"compression ratio {ratio} is not positive")
    if ratio >= 1.0:
        raise FitError(f"no compression (large-drive gain {20 * math.log10(ratio):+.4g} dB from small)")
    if -20.0 * math.log10(ratio) < MIN_COMPRESSION_DB:
        raise FitError(f"compression of {-20 * math.log10(ratio):.4g} dB is too small to place the soft limit "
                       f"(at least {MIN_COMPRESSION_DB} dB needed)")
    low, high = 0.0, 1.0
    while describing_function(high) > ratio:
        low, high = high, 2.0 * high
    for _ in range(200):
        middle = 0.5 * (low + high)
        if describing_function(middle) > ratio:
            low = middle
        else:
            high = middle
        if high - low <= 1e-12 * high:
            break
    return 0.5 * (low + high)


def fit_vsat(gain_db, a_large_v, compression_ratio):
    """Saturation voltage of rfout = vsat tanh(G rfin / vsat) that compresses as the transistors do."""
    gain_db = _finite("gain", gain_db)
    a_large_v = _finite("large drive", a_large_v)
    if a_large_v <= 0:
        raise FitError(f"large drive {a_large_v} V is not positive")
    u = solve_describing(compression_ratio)
    return 10.0 ** (gain_db / 20.0) * a_large_v / u


# band settling

def crossing(time, value, level, after=None):
    """First time after a given time at which value crosses level, either way, by linear interpolation."""
    time, value = _time_series(time, value)
    level = _finite("level", level)
    begin = 0 if after is None else int(np.searchsorted(time, after))
    above = value[begin:] >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        raise FitError(f"the signal never crosses {level:.6g} after {time[begin] if begin < time.size else after:.6g} s")
    index = begin + int(changes[0])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def tau_from_envelope(time, level_db, edge_time, start_db, end_db):
    """First-order time constant of a step in an envelope, from the edge to 63.2% of its change in dB."""
    time, level_db = _time_series(time, level_db)
    edge_time = _finite("edge time", edge_time)
    start_db, end_db = _finite("start level", start_db), _finite("end level", end_db)
    change = end_db - start_db
    if abs(change) < MIN_STEP_DB:
        raise FitError(f"envelope moves by {change:.4g} dB, less than {MIN_STEP_DB} dB")
    after = time > edge_time
    progress = (level_db[after] - start_db) / change
    if progress.size == 0 or np.max(progress) < REACHED_FRACTION:
        raise FitError(f"envelope never passes {REACHED_FRACTION:.0%} of its {change:.4g} dB change")
    return crossing(time[after], progress, SETTLED_FRACTION) - edge_time


def settling_time(time, level_db, edge_time, final_db, tolerance_db):
    """Time from the edge after which the envelope stays within a tolerance of its final level."""
    time, level_db = _time_series(time, level_db)
    edge_time = _finite("edge time", edge_time)
    final_db = _finite("final level", final_db)
    after = time > edge_time
    outside = np.abs(level_db[after] - final_db) > tolerance_db
    if outside.size == 0:
        raise FitError("no envelope after the edge")
    if outside[-1]:
        raise FitError(f"envelope ends {level_db[-1] - final_db:+.4g} dB from its final level")
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    return float(time[after][last + 1] - edge_time)
