"""Runs of the swelna real-number model in Icarus Verilog."""

import math
import numbers
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "swelna_model.sv", ROOT / "model" / "swelna_model_bench.sv")
TOP = "swelna_model_bench"
STEP_FS = 250
CODES = range(8)
BANDS = (0, 1)
DIRECTIONS = ("rise", "fall")
ECHO_TOLERANCE = 1e-9

# values after the first word of each line the bench prints
FIELDS = {"parameter": 2, "gain": 3, "compression": 4, "p1db": 2, "nf": 2, "envelope": 3, "settle": 2}

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
INTEGER = re.compile(r"[+-]?\d+")


class ModelError(RuntimeError):
    """A model run that failed or gave output that cannot be read."""


@dataclass(frozen=True)
class ModelParameters:
    gain_max_db: tuple  # (120 GHz, 140 GHz)
    knee_code: tuple
    detune_db: tuple  # loss of each tuning at the other band's centre
    nf_db: tuple
    vsat_v: tuple
    tau_rise_ps: float  # band 0 to 1
    tau_fall_ps: float  # band 1 to 0
    code_low: int  # picked code of the 120 GHz band
    code_high: int
    seed: int


@dataclass
class ModelResult:
    gain_db: dict = field(default_factory=dict)  # (band, code) -> |S21| at -30 dBm
    p1db_dbm: dict = field(default_factory=dict)  # band -> input P1dB at the picked code
    compression: dict = field(default_factory=dict)  # band -> [(pin_dbm, pout_dbm, gain_db)]
    nf_db: dict = field(default_factory=dict)
    settle_ns: dict = field(default_factory=dict)  # "rise" or "fall" -> time to stay within 0.1 dB
    envelope: dict = field(default_factory=dict)  # "rise" or "fall" -> [(time_ns, gain_db)]


def _pair(parameters, name, check, rule):
    values = getattr(parameters, name)
    if not isinstance(values, (tuple, list)) or len(values) != 2:
        raise ModelError(f"{name} must hold a low-band and a high-band value, got {values!r}")
    result = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ModelError(f"{name} must hold finite numbers, got {values!r}")
        if not check(value):
            raise ModelError(f"{name} values must be {rule}, got {values!r}")
        result.append(float(value))
    return result


def _integer(parameters, name, low, high):
    value = getattr(parameters, name)
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not low <= value <= high:
        raise ModelError(f"{name} must be an integer from {low} to {high}, got {value!r}")
    return int(value)


def _time_constant(parameters, name):
    value = getattr(parameters, name)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def bench_parameters(parameters):
    """Top-level parameters of the model bench, in the order the bench echoes them."""
    gain_max = _pair(parameters, "gain_max_db", lambda value: True, "finite")
    knee = _pair(parameters, "knee_code", lambda value: value > 0, "positive")
    detune = _pair(parameters, "detune_db", lambda value: value >= 0, "0 dB or more")
    nf = _pair(parameters, "nf_db", lambda value: value >= 0, "0 dB or more")
    vsat = _pair(parameters, "vsat_v", lambda value: value > 0, "positive")
    return {
        "gain_max_low_db": gain_max[0],
        "gain_max_high_db": gain_max[1],
        "knee_low_code": knee[0],
        "knee_high_code": knee[1],
        "detune_low_db": detune[0],
        "detune_high_db": detune[1],
        "nf_low_db": nf[0],
        "nf_high_db": nf[1],
        "vsat_low_v": vsat[0],
        "vsat_high_v": vsat[1],
        "tau_rise_ps": _time_constant(parameters, "tau_rise_ps"),
        "tau_fall_ps": _time_constant(parameters, "tau_fall_ps"),
        "step_fs": STEP_FS,
        "seed": _integer(parameters, "seed", -(2**31), 2**31 - 1),
        "code_low": _integer(parameters, "code_low", 0, 7),
        "code_high": _integer(parameters, "code_high", 0, 7),
    }


def _literal(value):
    return str(value) if isinstance(value, int) else repr(value)


def _number(text, where):
    if not NUMBER.fullmatch(text):
        raise ModelError(f"{where}: {text!r} is not a finite number")
    value = float(text)
    if not math.isfinite(value):
        raise ModelError(f"{where}: {text!r} is not a finite number")
    return value


def _choice(text, allowed, where):
    if not INTEGER.fullmatch(text) or int(text) not in allowed:
        raise ModelError(f"{where}: {text!r} is not one of {list(allowed)}")
    return int(text)


def _store_once(table, key, value, where):
    if key in table:
        raise ModelError(f"{where}: repeated")
    table[key] = value


def parse_log(text, expected):
    """Read the output of the model bench, refusing anything unknown, incomplete or non-finite.

    expected holds the bench parameters that the run was given, and every echoed value
    must match it.
    """
    result = ModelResult()
    echoed = {}
    compression = {band: [] for band in BANDS}
    envelope = {direction: [] for direction in DIRECTIONS}
    p1db = {}
    settle = {}
    lines = text.splitlines()
    if not lines or lines[-1] != "done":
        raise ModelError("model log does not end in 'done'")

    for number, line in enumerate(lines[:-1], start=1):
        where = f"model log line {number} ({line!r})"
        words = line.split(" ")
        kind, values = words[0], words[1:]
        if kind not in FIELDS:
            raise ModelError(f"{where}: unknown line")
        if len(values) != FIELDS[kind] or any(value == "" for value in values):
            raise ModelError(f"{where}: expected {FIELDS[kind]} values after {kind!r}")

        if kind == "parameter":
            name, value = values
            if name not in expected:
                raise ModelError(f"{where}: unknown parameter")
            _store_once(echoed, name, _number(value, where), where)
        elif kind == "gain":
            band = _choice(values[0], BANDS, where)
            code = _choice(values[1], CODES, where)
            _store_once(result.gain_db, (band, code), _number(values[2], where), where)
        elif kind == "compression":
            band = _choice(values[0], BANDS, where)
            point = tuple(_number(value, where) for value in values[1:])
            if compression[band] and point[0] <= compression[band][-1][0]:
                raise ModelError(f"{where}: input power does not rise")
            compression[band].append(point)
        elif kind == "p1db":
            band = _choice(values[0], BANDS, where)
            value = None if values[1] == "none" else _number(values[1], where)
            _store_once(p1db, band, value, where)
        elif kind == "nf":
            band = _choice(values[0], BANDS, where)
            _store_once(result.nf_db, band, _number(values[1], where), where)
        elif kind == "envelope":
            direction = values[0]
            if direction not in DIRECTIONS:
                raise ModelError(f"{where}: direction must be rise or fall")
            point = tuple(_number(value, where) for value in values[1:])
            if envelope[direction] and point[0] <= envelope[direction][-1][0]:
                raise ModelError(f"{where}: time does not rise")
            envelope[direction].append(point)
        else:
            direction = values[0]
            if direction not in DIRECTIONS:
                raise ModelError(f"{where}: direction must be rise or fall")
            value = None if values[1] == "none" else _number(values[1], where)
            _store_once(settle, direction, value, where)

    # every echo must match what the run was given
    for name, value in expected.items():
        if name not in echoed:
            raise ModelError(f"model log does not echo parameter {name}")
        if abs(echoed[name] - value) > ECHO_TOLERANCE * max(1.0, abs(value)):
            raise ModelError(f"model ran with {name} = {echoed[name]!r}, not the {value!r} it was given")

    missing = [f"{band},{code}" for band in BANDS for code in CODES if (band, code) not in result.gain_db]
    if missing:
        raise ModelError(f"model log has no gain for band,code {' '.join(missing)}")
    for band in BANDS:
        if len(compression[band]) < 2:
            raise ModelError(f"model log has no compression curve for band {band}")
        if band not in p1db:
            raise ModelError(f"model log has no input P1dB for band {band}")
        if p1db[band] is None:
            raise ModelError(f"band {band}: the compression curve never falls 1 dB below its small-signal gain")
        if band not in result.nf_db:
            raise ModelError(f"model log has no noise figure for band {band}")
    for direction in DIRECTIONS:
        if not envelope[direction]:
            raise ModelError(f"model log has no {direction} envelope")
        if direction not in settle:
            raise ModelError(f"model log has no {direction} settling time")
        if settle[direction] is None:
            raise ModelError(f"the {direction} envelope never stays within 0.1 dB of its final gain")

    result.compression = compression
    result.p1db_dbm = p1db
    result.envelope = envelope
    result.settle_ns = settle
    return result


def _run(command, folder, log_name, timeout_s, what):
    try:
        process = subprocess.run(
            command, cwd=folder, capture_output=True, encoding="utf-8", errors="replace", timeout=timeout_s
        )
    except subprocess.TimeoutExpired as error:
        (folder / log_name).write_text(f"{' '.join(command)}\ntimed out after {timeout_s:.1f} s\n")
        raise ModelError(f"{what} timed out after {timeout_s:.1f} s") from error
    except OSError as error:
        raise ModelError(f"{what} could not start ({error})") from error
    return process


def run_model(folder, parameters, timeout_s=600):
    """Compile and run the model bench in folder, and read its measurements."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    values = bench_parameters(parameters)

    tools = {}
    for tool in ("iverilog", "vvp"):
        tools[tool] = shutil.which(tool)
        if tools[tool] is None:
            raise ModelError(f"{tool} not found on PATH")
    for source in SOURCES:
        if not source.is_file():
            raise ModelError(f"model source {source} not found")

    deadline = time.monotonic() + timeout_s
    program = folder / f"{TOP}.vvp"
    program.unlink(missing_ok=True)

    compile_command = [tools["iverilog"], "-g2012", "-s", TOP, "-o", str(program)]
    compile_command += [f"-P{TOP}.{name}={_literal(value)}" for name, value in values.items()]
    compile_command += [str(source) for source in SOURCES]
    process = _run(compile_command, folder, "model_compile.log", timeout_s, "iverilog")
    (folder / "model_compile.log").write_text(" ".join(compile_command) + "\n" + process.stdout + process.stderr)
    # iverilog exits 0 with an unreadable -P value, so any message fails the compile
    if process.returncode != 0 or process.stdout.strip() or process.stderr.strip() or not program.is_file():
        raise ModelError(f"iverilog failed (exit {process.returncode}), see {folder / 'model_compile.log'}")

    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise ModelError(f"no time left for vvp within {timeout_s:.1f} s")
    process = _run([tools["vvp"], "-n", str(program)], folder, "model.log", remaining, "vvp")
    (folder / "model.log").write_text(process.stdout)
    (folder / "model_stderr.log").write_text(process.stderr)
    if process.returncode != 0:
        raise ModelError(f"vvp exited with {process.returncode}, see {folder / 'model_stderr.log'}")
    if process.stderr.strip():
        raise ModelError(f"vvp wrote to stderr, see {folder / 'model_stderr.log'}")
    return parse_log(process.stdout, values)
