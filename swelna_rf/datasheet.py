"""Datasheet of swelna, generated from one sign-off run.

usage: python3 -m swelna_rf.datasheet --run build/signoff --label TEXT [--config signoff/swelna.toml] [--out doc]
"""

import argparse
import csv
import itertools
import json
import math
import re
import shutil
import string
import sys
import tempfile
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from swelna_rf import measure, plots  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "doc" / "datasheet_template.md"
DATASHEET = "datasheet.md"
PNG = {
    "curves": "datasheet_curves.png",
    "gain_code": "datasheet_gain_code.png",
    "compression": "datasheet_compression.png",
    "settling": "datasheet_settling.png",
}
LAYOUT_PICTURES = ("lna_core_layout.png", "band_switch_layout.png")

BANDS = {0: "120 GHz", 1: "140 GHz"}
BAND_WORDS = {0: "low", 1: "high"}
CODES = range(8)
UNTRIMMED = 4
MODEL_BENCH = "model"
SWITCH_DEVICES = 3

RF_FIGURES = ["code_low", "code_high", "s21_low_db", "s21_high_db", "s21_low_untrimmed_db",
              "s21_high_untrimmed_db", "nf_low_db", "nf_high_db", "nf_low_untrimmed_db", "nf_high_untrimmed_db"]
MODEL_FIGURES = ["s21_error_db", "p1db_low_dbm", "p1db_high_dbm", "settle_rise_ns", "settle_fall_ns"]
BIAS_FIGURES = ["wake_iref_ua", "sleep_iref_ua"]
POWER_FIGURES = ["power_mw", "power_iref90_mw", "power_iref110_mw"]
PARAMETER_FIELDS = ["gain_max_db", "knee_code", "detune_db", "nf_db", "vsat_v", "tau_rise_ps", "tau_fall_ps",
                    "code_low", "code_high", "seed"]

# the model bench rounds what it prints and writes, so its files agree to this much
AGREEMENT_TOLERANCE_DB = 0.01

DIGITS = {"dB": 2, "dBm": 1, "mW": 1, "V": 3, "uA": 1, "mA": 2, "ns": 2, "ps": 1, "codes": 2, "": 4}
PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CELL_HEADER = re.compile(r"^\*\s+(\w+)(,\s*extracted\b.*)?$")


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    corners: tuple
    at: dict
    samples: int


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    corner: str
    sample: int | None
    conditions: tuple
    value: float
    unit: str


@dataclass(frozen=True)
class Summary:
    row: Row
    least: Value
    typical: Value
    greatest: Value
    source: str


@dataclass(frozen=True)
class Config:
    name: str
    corners: tuple
    rows: tuple
    benches: dict
    drawn: dict


# reading

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return path.read_text(errors="replace")


def read_json(path):
    try:
        return json.loads(read_text(path))
    except ValueError as error:
        raise DatasheetError(f"{path}: unreadable JSON ({error})") from error


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: unreadable TOML ({error})") from error


def number_from(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def read_figures(path, names):
    """The named figures that a bench printed as 'name = value', each exactly once."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in names:
        printed = found.get(name)
        if not printed:
            raise DatasheetError(f"{path}: no figure {name}")
        if len(set(printed)) > 1:
            raise DatasheetError(f"{path}: {name} is printed with different values {printed}")
        figures[name] = number_from(printed[0], f"{path}: {name}")
    return figures


def read_table(path, columns):
    """Rows of a comma-separated file whose header is exactly the given columns."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as handle:
        try:
            lines = list(csv.reader(handle))
        except csv.Error as error:
            raise DatasheetError(f"{path}: unreadable ({error})") from None
    if not lines or [cell.strip() for cell in lines[0]] != columns:
        raise DatasheetError(f"{path}: header is not {','.join(columns)}")
    rows = []
    for line_number, cells in enumerate(lines[1:], start=2):
        if not cells:
            continue
        if len(cells) != len(columns):
            raise DatasheetError(f"{path}, line {line_number}: {len(cells)} fields, expected {len(columns)}")
        rows.append(dict(zip(columns, (cell.strip() for cell in cells))))
    if not rows:
        raise DatasheetError(f"{path}: no data")
    return rows


def whole_number(text, where, allowed):
    value = number_from(text, where)
    if value != int(value) or int(value) not in allowed:
        raise DatasheetError(f"{where}: {text} is not one of {sorted(allowed)}")
    return int(value)


# configuration

def load_config(path, root):
    top = read_toml(path)
    includes = top.get("include", [])
    parts = [read_toml(Path(root) / include) for include in ([includes] if isinstance(includes, str) else includes)]
    parts.append(top)

    def entries(key):
        return [entry for part in parts for entry in part.get(key, [])]

    corners = []
    for entry in entries("corner"):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from None
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    corner_names = [corner.name for corner in corners]

    rows = []
    for entry in entries("spec"):
        name = entry.get("name", "?")
        figure = entry.get("figure", "")
        if "." not in figure or ("min" not in entry and "max" not in entry):
            raise DatasheetError(f"{path}: row {name} needs a figure BENCH.NAME and a limit")
        unknown = set(entry.get("corners", [])) - set(corner_names)
        if unknown:
            raise DatasheetError(f"{path}: row {name} names unknown corners {sorted(unknown)}")
        rows.append(Row(name, figure.split(".")[0], figure, entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), entry.get("about", name), bool(entry.get("stretch", False)),
                        tuple(entry.get("corners", corner_names)), dict(entry.get("at", {})),
                        int(entry.get("samples", 0))))

    benches = {entry["name"]: entry for entry in entries("bench") if "name" in entry}
    drawn = {entry["name"]: entry.get("parasitics", "c") for entry in entries("cell") if "layout" in entry}
    return Config(top.get("name", Path(path).stem), tuple(corners), tuple(rows), benches, drawn)


def typical_corner(config):
    typical = [corner for corner in config.corners if corner.process == "tt"]
    if len(typical) != 1:
        raise DatasheetError(f"expected exactly one corner of process tt, found {len(typical)}")
    return typical[0]


# values.csv

def parse_where(where, corner_names, origin):
    tokens = where.split()
    if not tokens or tokens[0] not in corner_names:
        raise DatasheetError(f"{origin}: unknown corner in '{where}'")
    sample = None
    conditions = []
    rest = tokens[1:]
    if rest[:1] == ["sample"]:
        if len(rest) != 2 or not rest[1].isdigit():
            raise DatasheetError(f"{origin}: cannot read '{where}'")
        sample = int(rest[1])
        rest = []
    for token in rest:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"{origin}: cannot read '{where}'")
        conditions.append((key, number_from(value, origin)))
    return tokens[0], sample, tuple(conditions)


def read_values(path, config):
    corner_names = [corner.name for corner in config.corners]
    rows = read_table(path, ["row", "where", "value", "unit", "netlist"])
    values = []
    for line_number, row in enumerate(rows, start=2):
        origin = f"{path}, line {line_number}"
        corner, sample, conditions = parse_where(row["where"], corner_names, origin)
        values.append(Value(row["row"], row["where"], corner, sample, conditions,
                            number_from(row["value"], origin), row["unit"]))
    known = {row.name for row in config.rows}
    strangers = sorted({value.row for value in values} - known)
    if strangers:
        raise DatasheetError(f"{path}: rows {strangers} are not in the configuration")
    return values


def expected_points(row, typical):
    """(corner, sample, conditions) of every value that a row must have."""
    if row.samples:
        return {(typical.name, sample, ()) for sample in range(1, row.samples + 1)}
    keys = sorted(row.at)
    spans = [row.at[key] if isinstance(row.at[key], list) else [row.at[key]] for key in keys]
    combinations = [tuple(zip(keys, (float(item) for item in combination)))
                    for combination in itertools.product(*spans)]
    return {(corner, None, tuple(sorted(combination))) for corner in row.corners for combination in combinations}


def margin(row, value):
    margins = []
    if row.minimum is not None:
        margins.append(value - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - value)
    return min(margins)


def summarize(row, values, typical, source):
    """Least, typical and greatest value of one row; typical is the worst against the limit
    of the values at the typical corner when there are several."""
    mine = [value for value in values if value.row == row.name]
    if not mine:
        raise DatasheetError(f"row {row.name} has no value in this run")
    for value in mine:
        if value.unit != row.unit:
            raise DatasheetError(f"row {row.name} at {value.where} is in '{value.unit}', expected '{row.unit}'")
    points = [(value.corner, value.sample, tuple(sorted(value.conditions))) for value in mine]
    if len(set(points)) != len(points):
        raise DatasheetError(f"row {row.name} has more than one value at one point")
    expected = expected_points(row, typical)
    missing = expected - set(points)
    extra = set(points) - expected
    if missing:
        raise DatasheetError(f"row {row.name} has no value at {sorted(missing, key=str)}")
    if extra:
        raise DatasheetError(f"row {row.name} has values where none are expected: {sorted(extra, key=str)}")
    at_typical = [value for value in mine if value.corner == typical.name]
    if not at_typical:
        raise DatasheetError(f"row {row.name} has no value at the typical corner {typical.name}")
    return Summary(row,
                   min(mine, key=lambda value: value.value),
                   min(at_typical, key=lambda value: margin(row, value.value)),
                   max(mine, key=lambda value: value.value),
                   source)


# where each figure comes from

def cells_of(path):
    """Cells that a bench simulated, as {name: extracted}, from the cell netlist signoff wrote."""
    lines = read_text(path).splitlines()
    cells = {}
    for previous, line in zip(lines, lines[1:]):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            header = CELL_HEADER.match(previous.strip())
            if header and header.group(1) == words[1]:
                cells[words[1]] = header.group(2) is not None
    if not cells:
        raise DatasheetError(f"{path}: no cell found")
    return cells


class Sources:
    def __init__(self, spec_folder, config):
        self.spec_folder = spec_folder
        self.config = config
        self.known = {}

    def __call__(self, bench):
        if bench not in self.known:
            self.known[bench] = self.find(bench)
        return self.known[bench]

    def find(self, bench):
        if bench not in self.config.benches:
            raise DatasheetError(f"no bench {bench} in the configuration")
        if bench == MODEL_BENCH:
            return "model"
        folder = self.spec_folder / bench
        runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not runs:
            raise DatasheetError(f"{folder}: no run folder of bench {bench}")
        found = set()
        for run in runs:
            cells = cells_of(run / "cells.spice")
            drawn = [name for name in cells if name in self.config.drawn]
            if any(cells[name] for name in drawn):
                if not all(cells[name] for name in drawn):
                    raise DatasheetError(f"{run}: only some drawn cells are extracted")
                found.add("extracted")
            else:
                found.add("schematic")
        if len(found) > 1:
            raise DatasheetError(f"{folder}: some runs of bench {bench} use extracted cells and some do not")
        return found.pop()


# formatting

def show(value, unit=""):
    digits = DIGITS.get(unit)
    text = f"{value:.{digits}f}" if digits is not None else f"{value:.4g}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def pair(first, second, unit):
    return f"{show(first, unit)}, {show(second, unit)}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def where_text(value):
    parts = [value.corner]
    if value.sample is not None:
        parts.append(f"sample {value.sample}")
    for key, condition in value.conditions:
        if key == "temp":
            parts.append(f"{condition:g} C")
        elif key == "vdd":
            parts.append(f"{condition:g} V")
        else:
            parts.append(f"{key} {condition:g}")
    return ", ".join(parts)


def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"at most {row.maximum:g}")
    text = " and ".join(parts)
    return text + " (stretch)" if row.stretch else text


def conditions_text(row, config, typical):
    if row.samples:
        return f"{row.samples} mismatch samples at {typical.name}"
    parts = []
    for key in sorted(row.at, key=lambda key: (key != "vdd", key)):
        span = row.at[key] if isinstance(row.at[key], list) else [row.at[key]]
        words = " and ".join(f"{item:g}" for item in span)
        parts.append({"vdd": f"vcc {words} V", "temp": f"{words} C"}.get(key, f"{key} {words}"))
    if list(row.corners) == [corner.name for corner in config.corners]:
        parts.append("every corner")
    elif len(row.corners) == 1:
        parts.append(f"{row.corners[0]} only")
    else:
        parts.append("corners " + ", ".join(row.corners))
    return ", ".join(parts)


def span_text(values, unit):
    least, greatest = min(values), max(values)
    if show(least, unit) == show(greatest, unit):
        return f"{show(least, unit)} {unit}".strip()
    return f"{show(least, unit)} to {show(greatest, unit)} {unit}".strip()


def needed(summaries, name):
    if name not in summaries:
        raise DatasheetError(f"the configuration has no row {name}")
    return summaries[name]


# sections

class Datasheet:
    def __init__(self, run, label, config_path, out, root):
        self.run = Path(run)
        self.label = label
        self.out = Path(out)
        self.config = load_config(config_path, root)
        self.typical = typical_corner(self.config)
        self.folder = self.run / self.config.name
        self.spec = self.folder / "spec"
        self.sources = Sources(self.spec, self.config)
        self.fields = {}
        self.errors = []
        self.rf = {}
        self.model = {}
        self.curves_of_model = {}

    def attempt(self, step, *args):
        try:
            return step(*args)
        except (DatasheetError, plots.PlotError, measure.MeasurementError) as error:
            self.errors.append(str(error))
        return None

    def bench_folder(self, bench, corner):
        return self.spec / bench / corner.name

    def electrical(self):
        values = read_values(self.spec / "values.csv", self.config)
        summaries = {}
        for row in self.config.rows:
            source = self.attempt(self.sources, row.bench)
            summary = self.attempt(summarize, row, values, self.typical, source) if source else None
            if summary:
                summaries[row.name] = summary
        if len(summaries) != len(self.config.rows):
            return None
        lines = [[summary.row.about, conditions_text(summary.row, self.config, self.typical),
                  show(summary.least.value, summary.row.unit), show(summary.typical.value, summary.row.unit),
                  show(summary.greatest.value, summary.row.unit), limit_text(summary.row), summary.row.unit,
                  summary.source]
                 for summary in summaries.values()]
        self.fields["electrical_table"] = table(
            ["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Source"], lines)

        # a rounded figure can sit on its limit, so a miss is stated at full precision
        misses = [f"- {row.name} ({'stretch' if row.stretch else 'binding'}): {value.value:.6g} {row.unit} at "
                  f"{value.where}, against {limit_text(row).removesuffix(' (stretch)')} {row.unit}"
                  for row in self.config.rows if row.name in summaries
                  for value in values if value.row == row.name and margin(row, value.value) < 0]
        if misses:
            self.fields["electrical_table"] += "\n\nThese values miss their limit:\n\n" + "\n".join(misses)
        return summaries

    def electrical_note(self):
        report = read_json(self.folder / "report.json")
        verdict = report.get("verdict")
        if not isinstance(verdict, str) or not isinstance(report.get("checks"), dict):
            raise DatasheetError(f"{self.folder / 'report.json'}: no verdict or checks")
        failed = [(item.get("name", "?"), item.get("text", ""))
                  for check in report["checks"].values() if isinstance(check, dict)
                  for item in check.get("items", []) if item.get("status") == "fail"]
        parasitics = sorted({PARASITICS.get(kind, kind) for kind in self.config.drawn.values()})
        drawn = " and ".join(self.config.drawn)
        lines = [
            f"Every figure comes from the {self.label}. Min and Max run over every corner, temperature "
            f"and mismatch sample of a row. Typ is the value at the {self.typical.name} corner, and where a "
            "row holds several values there (mismatch samples, or both ends of the temperature range) "
            "Typ is the worst of them against the limit. Source is model for figures of the real-number "
            f"model, extracted where the testbench simulates {drawn} from their drawings "
            f"({', '.join(parasitics)}) with the other cells as schematics, and schematic where it "
            "simulates schematics alone.",
            "",
            f"The verdict of the sign-off run on the {self.config.name} configuration is {verdict}.",
        ]
        if failed:
            lines[-1] += " These items of that run failed:"
            lines.append("")
            lines += [f"- {name}: {text}" for name, text in failed]
        self.fields["electrical_note"] = "\n".join(lines)

    def corner_table(self):
        self.fields["corner_table"] = table(
            ["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors", "HBT"],
            [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.res, corner.cap,
              corner.hbt] for corner in self.config.corners])

    def read_rf(self):
        source = self.sources("rf")
        for corner in self.config.corners:
            figures = read_figures(self.bench_folder("rf", corner) / "command.log", RF_FIGURES)
            for name in ("code_low", "code_high"):
                whole_number(figures[name], f"{self.bench_folder('rf', corner)}: {name}", set(CODES))
            self.rf[corner.name] = figures
        lines = []
        for corner in self.config.corners:
            figures = self.rf[corner.name]
            lines.append([corner.name, f"{figures['code_low']:g}, {figures['code_high']:g}",
                          pair(figures["s21_low_untrimmed_db"], figures["s21_high_untrimmed_db"], "dB"),
                          pair(figures["s21_low_db"], figures["s21_high_db"], "dB"),
                          pair(figures["nf_low_untrimmed_db"], figures["nf_high_untrimmed_db"], "dB"),
                          pair(figures["nf_low_db"], figures["nf_high_db"], "dB"), source])
        self.fields["trim_table"] = table(
            ["Corner", "Codes (120, 140 GHz)", f"Gain at code {UNTRIMMED} (dB)", "Gain after trim (dB)",
             f"NF at code {UNTRIMMED} (dB)", "NF after trim (dB)", "Source"], lines)
        self.fields["trim_note"] = (
            "Gain is |S21| at the band centre and NF is the noise figure there, from .noise, both given "
            "as 120 GHz, 140 GHz. At each process corner the codes are picked at 27 C and 2.5 V and "
            f"held, so the corners away from {self.typical.name} show what one trim at production test "
            f"delivers. Code {UNTRIMMED} is the untrimmed default.")

    def curves(self, staging):
        folder = self.bench_folder("rf", self.typical)
        source = self.sources("rf")
        plots.draw(folder, staging / PNG["curves"],
                   f"swelna at {self.typical.name}, picked codes, {source} ({self.label})")
        self.fields["curves_png"] = PNG["curves"]
        self.fields["curves_note"] = (
            f"The curves below show |S21|, |S11| and the noise figure at the {self.typical.name} corner "
            f"at the picked codes, in both band states ({source}).")

    def powerup(self, summaries):
        noref = needed(summaries, "vce_noref")
        peak = needed(summaries, "vce_peak")
        if peak.row.maximum is None:
            raise DatasheetError("row vce_peak has no maximum")
        self.fields["powerup"] = (
            "vcc and iref may come up in either order. While no iref flows, bias_trim holds the stage "
            "supply off, and once its DAC carries current it releases the supply through a soft start. "
            f"With vcc up and iref absent, no npn13G2 sees more than {show(noref.greatest.value, 'V')} V "
            f"({noref.source}, {where_text(noref.greatest)}). Through both power-up orders, with vcc ramps of "
            "10 ns and 1 us, steps of the code and the band, iref at 90 and 110 uA and the loss of iref, the "
            f"highest collector-emitter voltage is {show(peak.greatest.value, 'V')} V ({peak.source}, "
            f"{where_text(peak.greatest)}), against the limit of {peak.row.maximum:g} V.")

    def bias(self):
        source = self.sources("bias")
        lines = []
        wake, sleep = [], []
        for corner in self.config.corners:
            figures = read_figures(self.bench_folder("bias", corner) / "run.log", BIAS_FIGURES)
            wake.append(figures["wake_iref_ua"])
            sleep.append(figures["sleep_iref_ua"])
            lines.append([corner.name, show(figures["wake_iref_ua"], "uA"), show(figures["sleep_iref_ua"], "uA"),
                          source])
        self.fields["bias_table"] = table(["Corner", "Wake point (uA)", "Sleep point (uA)", "Source"], lines)
        self.fields["bias_note"] = (
            f"The stages wake when iref rises past {span_text(wake, 'uA')} and sleep when it falls below "
            f"{span_text(sleep, 'uA')} over the corners ({source}, from the bias testbench).")

    def iref(self):
        source = self.sources("power")
        figures = read_figures(self.bench_folder("power", self.typical) / "run.log", POWER_FIGURES)
        rows = [row for row in self.config.rows if row.figure == "power.power_mw" and row.maximum is not None]
        if len(rows) != 1:
            raise DatasheetError("the configuration needs exactly one row on power.power_mw with a maximum")
        limit = rows[0].maximum
        points = [(90.0, figures["power_iref90_mw"]), (100.0, figures["power_mw"]),
                  (110.0, figures["power_iref110_mw"])]
        text = (f"At the {self.typical.name} corner and the highest code, supply power reads "
                f"{show(points[0][1], 'mW')} mW with iref at 90 uA, {show(points[1][1], 'mW')} mW at 100 uA and "
                f"{show(points[2][1], 'mW')} mW at 110 uA ({source}). ")
        if any(later[1] <= earlier[1] for earlier, later in zip(points, points[1:])):
            raise DatasheetError(f"{self.bench_folder('power', self.typical)}: supply power does not rise with iref")
        if points[-1][1] <= limit:
            text += f"The {limit:g} mW figure therefore holds over that whole range of iref."
        elif points[0][1] > limit:
            text += f"The {limit:g} mW figure therefore does not hold anywhere in that range of iref."
        else:
            (low_iref, low_power), (high_iref, high_power) = next(
                (earlier, later) for earlier, later in zip(points, points[1:]) if later[1] > limit)
            crossing = low_iref + (limit - low_power) * (high_iref - low_iref) / (high_power - low_power)
            text += (f"Interpolated linearly, power reaches {limit:g} mW at {crossing:.1f} uA, so iref must stay "
                     f"below that, {crossing - 100:.1f}% above its nominal 100 uA, for the {limit:g} mW figure "
                     "to hold.")
        self.fields["iref"] = text

    def switch(self, summaries):
        source = self.sources("switch")
        currents = [read_figures(self.bench_folder("switch", corner) / "run.log", ["ib_total_ma"])["ib_total_ma"]
                    / SWITCH_DEVICES for corner in self.config.corners]
        isolation = needed(summaries, "switch_isolation")
        high = needed(summaries, "s21_high")
        self.fields["switch"] = (
            f"The three switch devices run in reverse saturation with {span_text(currents, 'mA')} of "
            f"base current each over the corners ({source}). That is outside the stated vbe and vce range of "
            "the npn13G2 model, so the on-state figures of the switch carry that model's uncertainty. These are "
            f"the isolation of the conducting switch ({span_text([isolation.least.value, isolation.greatest.value], 'dB')}, "
            f"{isolation.source}) and the gain of the 140 GHz band "
            f"({span_text([high.least.value, high.greatest.value], 'dB')}, {high.source}).")

    def read_model(self):
        for corner in self.config.corners:
            self.attempt(self.read_model_corner, corner)

        folder = self.bench_folder(MODEL_BENCH, self.typical)
        readers = {
            0: lambda: compression_curve(folder / "compression_b0.csv"),
            1: lambda: compression_curve(folder / "compression_b1.csv"),
            "points": lambda: transistor_compression(folder / "compression_transistor.csv"),
            "settling": lambda: directions(folder / "settling.csv", "gain_db"),
            "envelope": lambda: directions(folder / "switch_envelope.csv", "s21_db"),
        }
        for name, reader in readers.items():
            self.curves_of_model[name] = self.attempt(reader)

    def read_model_corner(self, corner):
        folder = self.bench_folder(MODEL_BENCH, corner)
        figures = self.attempt(read_figures, folder / "command.log", MODEL_FIGURES)
        parameters = self.attempt(model_parameters, folder / "parameters.json")
        gains = self.attempt(gain_code, folder / "gain_code.csv")
        if not (figures and parameters and gains):
            return
        codes = {0: parameters["code_low"], 1: parameters["code_high"]}
        rf_codes = self.rf.get(corner.name)
        if rf_codes and (rf_codes["code_low"], rf_codes["code_high"]) != (codes[0], codes[1]):
            raise DatasheetError(
                f"{folder}: picked codes {codes[0]}, {codes[1]} differ from the rf bench's "
                f"{rf_codes['code_low']:g}, {rf_codes['code_high']:g}")
        errors = [abs(gains[band, codes[band]][1] - gains[band, codes[band]][0]) for band in BANDS]
        if abs(max(errors) - figures["s21_error_db"]) > AGREEMENT_TOLERANCE_DB:
            raise DatasheetError(f"{folder}: s21_error_db {figures['s21_error_db']:g} disagrees with "
                                 f"gain_code.csv at the picked codes ({max(errors):.4g} dB)")
        self.model[corner.name] = (figures, parameters, gains, codes)

    def model_tables(self):
        transistor = self.sources("rf")
        parameters = []
        agreement = []
        compression = []
        for corner in self.config.corners:
            figures, fitted, gains, codes = self.model[corner.name]
            parameters.append([corner.name, f"{codes[0]}, {codes[1]}",
                               pair(*fitted["gain_max_db"], "dB"), pair(*fitted["knee_code"], "codes"),
                               pair(*fitted["detune_db"], "dB"),
                               pair(*fitted["nf_db"], "dB"), pair(*fitted["vsat_v"], "V"),
                               pair(fitted["tau_rise_ps"], fitted["tau_fall_ps"], "ps")])
            row = [corner.name]
            for band in BANDS:
                measured, modelled = gains[band, codes[band]]
                row += [str(codes[band]), show(measured, "dB"), show(modelled, "dB"),
                        show(abs(modelled - measured), "dB")]
            agreement.append(row)
            compression.append([corner.name, show(figures["p1db_low_dbm"], "dBm"),
                                show(figures["p1db_high_dbm"], "dBm"), show(figures["settle_rise_ns"], "ns"),
                                show(figures["settle_fall_ns"], "ns")])
        self.fields["parameter_table"] = (
            f"The fitted parameters are given below as 120 GHz, 140 GHz, except the time constants, which are "
            f"given as rise, fall. They are fitted to {transistor} transistor runs.\n\n"
            + table(["Corner", "Codes", "gain_max_db (dB)", "knee_code", "detune_db (dB)", "nf_db (dB)", "vsat (V)",
                     "tau_rise_ps, tau_fall_ps (ps)"], parameters))
        self.fields["agreement_note"] = (
            f"The table compares |S21| at the band centre at the picked codes, from the transistors "
            f"({transistor}) and through the model (model). Codes 0 and 7 are fitted, so the picked codes "
            "test the gain law wherever they fall between them. The plot shows both at every code at the "
            f"{self.typical.name} corner, with the fitted codes filled.")
        self.fields["agreement_table"] = table(
            ["Corner", "Code, 120 GHz", f"Transistors, 120 GHz (dB, {transistor})", "Model, 120 GHz (dB, model)",
             "Difference (dB, model)", "Code, 140 GHz", f"Transistors, 140 GHz (dB, {transistor})",
             "Model, 140 GHz (dB, model)", "Difference (dB, model)"], agreement)
        self.fields["compression_note"] = (
            "Input P1dB is found by sweeping the input power through the model at the band centre at each "
            "band's picked code. Settling is the time from the band edge until the gain stays within 0.1 dB "
            "of its final value, for a step of the band pin from 0 to 1 (rise) and back (fall), with the code "
            "stepped between the picked codes at the same edge. Every figure in this table comes from the "
            "model.")
        self.fields["compression_table"] = table(
            ["Corner", "Input P1dB, 120 GHz (dBm)", "Input P1dB, 140 GHz (dBm)", "Settling, rise (ns)",
             "Settling, fall (ns)"], compression)

    def model_plots(self, staging):
        figures, fitted, gains, codes = self.model[self.typical.name]
        transistor = self.sources("rf")
        curves = self.curves_of_model
        where = f"{self.typical.name}, {self.label}"
        draw_gain_code(staging / PNG["gain_code"], gains, codes, transistor, where)
        draw_compression(staging / PNG["compression"], {band: curves[band] for band in BANDS}, curves["points"],
                         {band: figures[f"p1db_{BAND_WORDS[band]}_dbm"] for band in BANDS}, codes, transistor, where)
        draw_settling(staging / PNG["settling"], curves["settling"], curves["envelope"], self.sources("switch"),
                      where)
        for name in ("gain_code", "compression", "settling"):
            self.fields[f"{name}_png"] = PNG[name]

    def layout(self):
        lines = []
        for cell, kind in self.config.drawn.items():
            path = self.run / cell / "report.json"
            report = read_json(path)
            figures = report.get("figures", {})
            area = figures.get(f"{cell}.area_um2") if isinstance(figures, dict) else None
            if not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
                raise DatasheetError(f"{path}: no {cell}.area_um2")
            checks = report.get("checks", {})
            statuses = [checks.get(check, {}).get("status") if isinstance(checks, dict) else None
                        for check in ("drc", "lvs")]
            if not all(isinstance(status, str) for status in statuses) or not isinstance(report.get("verdict"), str):
                raise DatasheetError(f"{path}: no verdict, drc or lvs status")
            lines.append([cell, f"{area:.0f}", PARASITICS.get(kind, kind), statuses[0], statuses[1],
                          report["verdict"], "extracted"])
        for picture in LAYOUT_PICTURES:
            if not (self.out / picture).is_file():
                raise DatasheetError(f"{self.out / picture}: missing")
        self.fields["layout"] = (
            "lna_core and band_switch are drawn in Magic. Each has its own sign-off run of kind analog, which "
            "checks the drawing against the PDK's DRC deck and against its schematic in LVS, and simulates "
            "its locked row on the extracted netlist. The lines and series capacitors of the networks stay "
            "outside the drawn cells, in the top level. Magic extracts no inductance, so the strap and "
            "ground-return inductances of both cells are estimated from the drawing and held in the top "
            "level at a budget at or above each estimate.")
        self.fields["layout_table"] = table(
            ["Cell", "Area (um2)", "Extraction", "DRC", "LVS", "Sign-off verdict", "Source"], lines)

    def build(self):
        self.fields["generated"] = (
            f"This datasheet is generated by swelna_rf/datasheet.py from the {self.label} and must not be "
            "edited by hand.")
        summaries = self.attempt(self.electrical)
        self.attempt(self.electrical_note)
        self.attempt(self.corner_table)
        self.attempt(self.read_rf)
        self.attempt(self.bias)
        self.attempt(self.iref)
        if summaries:
            self.attempt(self.powerup, summaries)
            self.attempt(self.switch, summaries)
        self.read_model()
        self.attempt(self.layout)
        if self.model and not self.errors:
            self.attempt(self.model_tables)
        self.out.mkdir(parents=True, exist_ok=True)
        staging = Path(tempfile.mkdtemp(prefix=".datasheet_", dir=self.out))
        try:
            if not self.errors:
                self.attempt(self.curves, staging)
                self.attempt(self.model_plots, staging)
            if not self.errors:
                text = self.attempt(fill, self.fields)
            if self.errors:
                raise DatasheetError("\n".join(dict.fromkeys(self.errors)))
            for name in PNG.values():
                shutil.move(staging / name, self.out / name)
            (self.out / DATASHEET).write_text(text)
        finally:
            shutil.rmtree(staging, ignore_errors=True)


def fill(fields):
    try:
        return string.Template(read_text(TEMPLATE)).substitute(fields)
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{TEMPLATE}: no value for {error}") from None


# model files

def model_parameters(path):
    data = read_json(path)
    fields = data.get("parameters", data) if isinstance(data, dict) else None
    if not isinstance(fields, dict):
        raise DatasheetError(f"{path}: no parameters")
    parameters = {}
    for name in PARAMETER_FIELDS:
        if name not in fields:
            raise DatasheetError(f"{path}: no {name}")
        item = fields[name]
        if name in ("gain_max_db", "knee_code", "detune_db", "nf_db", "vsat_v"):
            if not isinstance(item, list) or len(item) != 2:
                raise DatasheetError(f"{path}: {name} is not a (low, high) pair")
            parameters[name] = tuple(number_from(part, f"{path}: {name}") for part in item)
        else:
            parameters[name] = number_from(item, f"{path}: {name}")
    for name in ("code_low", "code_high"):
        parameters[name] = whole_number(parameters[name], f"{path}: {name}", set(CODES))
    return parameters


def gain_code(path):
    """{(band, code): (transistor_db, model_db)}, every band and code exactly once."""
    rows = read_table(path, ["band", "code", "transistor_db", "model_db", "fitted"])
    gains = {}
    for line_number, row in enumerate(rows, start=2):
        origin = f"{path}, line {line_number}"
        band = whole_number(row["band"], origin, set(BANDS))
        code = whole_number(row["code"], origin, set(CODES))
        fitted = whole_number(row["fitted"], origin, {0, 1})
        if (band, code) in gains:
            raise DatasheetError(f"{origin}: band {band} code {code} repeated")
        if fitted != (code in (0, 7)):
            raise DatasheetError(f"{origin}: fitted must be 1 at codes 0 and 7 alone")
        gains[band, code] = (number_from(row["transistor_db"], origin), number_from(row["model_db"], origin))
    if len(gains) != len(BANDS) * len(CODES):
        raise DatasheetError(f"{path}: {len(gains)} rows, expected {len(BANDS) * len(CODES)}")
    return gains


def columns_of(path, columns, key_column=None, keys=None):
    rows = read_table(path, columns)
    data = {}
    for line_number, row in enumerate(rows, start=2):
        origin = f"{path}, line {line_number}"
        key = row[key_column] if key_column else None
        if key_column and key not in keys:
            raise DatasheetError(f"{origin}: {key_column} '{key}' is not one of {sorted(keys)}")
        data.setdefault(key, []).append(tuple(number_from(row[column], origin)
                                              for column in columns if column != key_column))
    for key in (keys or [None]):
        if len(data.get(key, [])) < 2:
            raise DatasheetError(f"{path}: fewer than two points" + (f" for {key}" if key else ""))
    return data


def compression_curve(path):
    return columns_of(path, ["pin_dbm", "pout_dbm", "gain_db"])[None]


def transistor_compression(path):
    data = columns_of(path, ["band", "pin_dbm", "gain_db"], "band", {"0", "1"})
    return {int(key): points for key, points in data.items()}


def directions(path, column):
    return columns_of(path, ["direction", "time_ns", column], "direction", {"rise", "fall"})


# plots

def draw_gain_code(path, gains, codes, source, where):
    figure, axis = plt.subplots(figsize=(5.2, 3.4), dpi=90)
    for band, colour in zip(BANDS, ("tab:blue", "tab:orange")):
        measured = [gains[band, code][0] for code in CODES]
        modelled = [gains[band, code][1] for code in CODES]
        axis.plot(list(CODES), modelled, color=colour, label=f"{BANDS[band]}, model")
        axis.plot(list(CODES), measured, "o", color=colour, fillstyle="none",
                  label=f"{BANDS[band]}, transistors ({source})")
        axis.plot([0, 7], [gains[band, 0][0], gains[band, 7][0]], "o", color=colour)
        axis.axvline(codes[band], color=colour, linewidth=0.6, linestyle=":", label=f"{BANDS[band]}, picked code")
    axis.set_xlabel("trim code")
    axis.set_ylabel("|S21| at band centre (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(textwrap.fill(f"gain against code, {where}", 80), fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_compression(path, curves, points, p1db, codes, source, where):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2), dpi=90, sharey=True)
    for band, axis in zip(BANDS, axes):
        pin = [point[0] for point in curves[band]]
        gain = [point[2] for point in curves[band]]
        axis.plot(pin, gain, label="model")
        axis.plot([point[0] for point in points[band]], [point[1] for point in points[band]], "s",
                  color="tab:red", label=f"transistors ({source})")
        axis.axvline(p1db[band], color="0.5", linewidth=0.8, linestyle="--", label="input P1dB, model")
        axis.set_title(f"{BANDS[band]}, code {codes[band]}", fontsize=8)
        axis.set_xlabel("input power (dBm)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("gain (dB)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"compression, {where}", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_settling(path, settling, envelope, source, where):
    figure, (model_axis, switch_axis) = plt.subplots(1, 2, figsize=(9, 3.2), dpi=90)
    for direction, label in (("rise", "band 0 to 1"), ("fall", "band 1 to 0")):
        model_axis.plot([point[0] for point in settling[direction]], [point[1] for point in settling[direction]],
                        label=label)
        switch_axis.plot([point[0] for point in envelope[direction]], [point[1] for point in envelope[direction]],
                         label=label)
    model_axis.set_title("gain through the model", fontsize=8)
    model_axis.set_ylabel("gain (dB)")
    switch_axis.set_title(f"tone past the switch, transistors ({source})", fontsize=8)
    switch_axis.set_ylabel("transmission (dB)")
    for axis in (model_axis, switch_axis):
        axis.set_xlabel("time after the band edge (ns)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"band settling, {where}", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, required=True, help="folder of the sign-off run, e.g. build/signoff")
    parser.add_argument("--label", required=True, help="names the run in the datasheet")
    parser.add_argument("--config", type=Path, default=Path("signoff/swelna.toml"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="folder that include paths start from")
    args = parser.parse_args(argv)
    if not args.label.strip():
        print("error: the label must name the run", file=sys.stderr)
        return 1
    try:
        Datasheet(args.run, args.label.strip(), args.config, args.out, args.root).build()
    except DatasheetError as error:
        for line in str(error).splitlines():
            print(f"error: {line}", file=sys.stderr)
        print(f"error: {args.out / DATASHEET} not written", file=sys.stderr)
        return 1
    print(f"wrote {args.out / DATASHEET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
