"""model bench: transistor runs that set the parameters of the swelna real-number model, the
model run itself, and its agreement with the transistors.

Run by signoff as a command bench from the project root, once for each corner. Prints each
figure as 'name = value' and writes the model's tables for the datasheet in the run folder.
"""

import dataclasses
import json
import math
import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from swelna_rf import measure, modelfit, operating, trim
from swelna_rf.modelsim import ModelError, ModelParameters, run_model
from swelna_rf.rfbench import (BANDS, CODES, BenchError, band_gains, bench_circuit, header_temp, is_pick_condition,
                               pick_run, read_columns, read_noise, signoff_environment, sweep)

BAND_NAMES = {0: "low", 1: "high"}
R0 = 50.0
DEFAULT_SEED = 1

# compression transients of the whole swelna at the band centre. Only the ratio of the
# large-drive gain to the small-drive gain is used, because the absolute gain of a
# transient at this step is up to 0.15 dB from the S-parameters at slow_hot.
SMALL_DRIVE_DBM = -40.0
LARGE_DRIVE_DBM = -15.0
TRAN_STEP = 0.2e-12
WINDOW = 100e-12
BAND_EDGE = (10e-12, 110e-12)
# The high band starts in band 0 and steps the band pin at once, because ngspice cannot take
# the first time step from an operating point with the switch saturated. The switch settles
# within 1 ns. The low band envelope rings for some 400 ps at slow_hot.
TRAN_STOP = {0: 600e-12, 1: 1300e-12}

# band settling of driver, choke and switch between 50-ohm ports
TONE_DBM = -30.0
TONE_FREQUENCY = BANDS[1]
SETTLE_STEP = 0.25e-12
RISE_AT = 0.3e-9
FALL_AT = 3.3e-9
SETTLE_STOP = 9.3e-9
# The band pin gets smooth tanh edges (10 to 90% in 100 ps), because a pwl corner while the
# switch is saturated leaves a false dip of more than 1 dB in the tone.
EDGE_WIDTH = 100e-12 / (2 * math.atanh(0.8))
OFF_WINDOW = (0.05e-9, 0.2e-9)
LEVEL_SPAN = 0.2e-9
SETTLED_DB = 0.05
RETURN_DB = 0.1
SETTLE_TOLERANCE_DB = 0.1

PARALLEL_RUNS = 2


def incident_amplitude(dbm):
    """Amplitude of the incident wave, as a voltage, that carries the given power into 50 ohm."""
    return math.sqrt(2.0 * R0 * 1e-3 * 10.0 ** (dbm / 10.0))


def run_seed():
    text = os.environ.get("SIGNOFF_SEED")
    if text is None:
        raise BenchError("SIGNOFF_SEED is not set; run through signoff")
    if not text.strip():
        return DEFAULT_SEED
    try:
        return int(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED is not a whole number ({text!r})") from None


def worst(values):
    """(key, value) of the largest value, the first key on a tie."""
    if not values:
        raise BenchError("nothing to compare")
    found = None
    for key, value in values.items():
        if found is None or value > found[1]:
            found = (key, value)
    return found


# transistor decks

def compression_decks(vdd, codes, drive, noise):
    """Noise at the band centre, if asked, and the transient at one drive level, in each band."""
    dbm = SMALL_DRIVE_DBM if drive == "small" else LARGE_DRIVE_DBM
    decks = {}
    for band, centre in BANDS.items():
        values = {"code": codes[band], "band_level": vdd * band, "band_target": vdd * band, "noise_mode": 1,
                  "drive_amp": 0, "drive_freq": f"{centre:.6g}"}
        if noise:
            analyses = [f"noise v(rfout) vns lin 1 {centre:.6g} {centre:.6g}",
                        f"wrdata noise_b{band}.txt inoise_spectrum"]
            decks[f"noise_b{band}"] = (values, operating.control(values, analyses))
        # the transient starts in band 0, see TRAN_STOP
        values = dict(values, band_level=0, drive_amp=f"{2 * incident_amplitude(dbm):.8g}")
        analyses = [f"tran {TRAN_STEP:.4g} {TRAN_STOP[band]:.6g} 0 {TRAN_STEP:.4g}",
                    f"wrdata tran_b{band}_{drive}.txt v(rfout)"]
        decks[f"tran_b{band}_{drive}"] = (values, operating.control(values, analyses))
    return decks


def compression_circuit(root, header, netlist, vdd):
    first, last = BAND_EDGE
    circuit = bench_circuit(root, header, netlist, vdd,
                            source="dc 0 ac 1 sin(0 {drive_amp} {drive_freq})",
                            band_source=f"dc {{band_level}} pwl(0 0 {first:.4g} 0 {last:.4g} {{band_target}})")
    return circuit + ".param drive_amp=0 drive_freq=120e9 band_target=0\n"


def settling_circuit(root, header, netlist, vdd):
    amplitude = 2 * incident_amplitude(TONE_DBM)
    return f"""swelna band settling
.include {header}
.include {netlist}
.include {root}/spice/tline.spice
.include {root}/spice/budgets.spice

* supply and band select
vsupply supply 0 dc {vdd}
rsupply supply vcc 0.5
bband band_source 0 v = {vdd}*0.5*(tanh((time-{RISE_AT:.6g})/{EDGE_WIDTH:.6g})-tanh((time-{FALL_AT:.6g})/{EDGE_WIDTH:.6g}))
rband band_source band 1k

* driver, quarter-wave choke and switch
xdriver band drive vcc 0 band_driver
vbase drive drive_line dc 0
xl10 drive_line ctl 0 tline z0=60 td=1.786p
xswitch sw ctl 0 band_switch
lstrap port sw {{lstrap_switch}}

* tone through 50 ohm into the switch node, 50-ohm load
vtone tone 0 dc 0 sin(0 {amplitude:.8g} {TONE_FREQUENCY:.6g})
rtone tone port 50
rload port 0 50
"""


def settling_decks():
    analyses = ["option method=gear", f"tran {SETTLE_STEP:.4g} {SETTLE_STOP:.6g} 0 {SETTLE_STEP:.4g}",
                "wrdata settling.txt v(band) v(port)"]
    return {"settling": ({}, operating.control({}, analyses))}


# transistor measurements

def detune_db(folder, band, code):
    """Gain that one tuning loses at the other band's centre, at the code picked for that band."""
    network = measure.read_network(folder / f"sp_b{band}_c{code}.s2p")
    loss = measure.s_db(network, 2, 1, BANDS[band]) - measure.s_db(network, 2, 1, BANDS[1 - band])
    if loss < 0:
        raise BenchError(f"the band {band} tuning has {-loss:.3g} dB more gain at the other band's centre")
    return loss


def transient_gain_db(folder, band, drive):
    time, value = read_columns(folder / f"tran_b{band}_{drive}.txt", 2)
    stop = TRAN_STOP[band]
    amplitude, _ = modelfit.fundamental(time, value, BANDS[band], stop - WINDOW, stop)
    dbm = SMALL_DRIVE_DBM if drive == "small" else LARGE_DRIVE_DBM
    return 20.0 * math.log10(amplitude / incident_amplitude(dbm))


def mean_between(time, level, first, last):
    inside = (time >= first) & (time <= last)
    if not inside.any():
        raise BenchError(f"no envelope point between {first:.4g} and {last:.4g} s")
    return float(np.mean(level[inside]))


def switch_settling(folder, vdd):
    time, band, port = read_columns(folder / "settling.txt", 3)
    centres, amplitude = modelfit.envelope(time, port, TONE_FREQUENCY, 0.0, time[-1])
    level = 20.0 * np.log10(amplitude / incident_amplitude(TONE_DBM))

    rise_cross = modelfit.crossing(time, band, vdd / 2)
    fall_cross = modelfit.crossing(time, band, vdd / 2, after=rise_cross + 0.5 * (FALL_AT - RISE_AT))
    fall_start = FALL_AT - 2 * EDGE_WIDTH
    off = mean_between(centres, level, *OFF_WINDOW)
    on = mean_between(centres, level, fall_start - LEVEL_SPAN, fall_start)
    off_end = mean_between(centres, level, time[-1] - LEVEL_SPAN, time[-1])

    # both states must be settled before the next edge and at the end of the record
    on_tail = (centres >= fall_start - 2 * LEVEL_SPAN) & (centres <= fall_start)
    if np.max(np.abs(level[on_tail] - on)) > SETTLED_DB:
        raise BenchError(f"the on-state tone still moves by more than {SETTLED_DB} dB before the fall edge")
    if abs(off_end - off) > RETURN_DB:
        raise BenchError(f"the tone ends {off_end - off:+.3f} dB from its off-state level; the record is too short")

    rising = centres < fall_start
    falling = ~rising
    figures = {
        "switch_off_db": off,
        "switch_on_db": on,
        "tau_rise_ps": 1e12 * modelfit.tau_from_envelope(centres[rising], level[rising], rise_cross, off, on),
        "tau_fall_ps": 1e12 * modelfit.tau_from_envelope(centres[falling], level[falling], fall_cross, on, off),
        "settle_rise_transistor_ns": 1e9 * modelfit.settling_time(centres[rising], level[rising], rise_cross, on,
                                                                  SETTLE_TOLERANCE_DB),
        "settle_fall_transistor_ns": 1e9 * modelfit.settling_time(centres[falling], level[falling], fall_cross, off,
                                                                  SETTLE_TOLERANCE_DB),
    }
    envelope = {"rise": [(1e9 * (t - rise_cross), value) for t, value in zip(centres[rising], level[rising])],
                "fall": [(1e9 * (t - fall_cross), value) for t, value in zip(centres[falling], level[falling])]}
    return figures, envelope


# files for the datasheet

def write_csv(path, header, rows):
    with open(path, "w") as out:
        out.write(header + "\n")
        for row in rows:
            out.write(",".join(value if isinstance(value, str) else f"{value:.6g}" if isinstance(value, float)
                               else str(value) for value in row) + "\n")


def main():
    root = pathlib.Path.cwd()
    folder, header, netlist, vdd, temp = signoff_environment()
    seed = run_seed()
    circuit = bench_circuit(root, header, netlist, vdd)
    nominal = is_pick_condition(vdd, temp)

    # gains at this corner, the pick at 27 C and 2.5 V, and the switch transient
    deck_temp = header_temp(header)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        runs = [pool.submit(sweep, folder, circuit, vdd, deck_temp, full=False, both_centres=True),
                pool.submit(operating.run_decks, folder, "settling_operating",
                            settling_circuit(root, header, netlist, vdd), deck_temp, settling_decks())]
        picked_run = None if nominal else pool.submit(pick_run, root, folder, header, netlist)
        for run in runs:
            run.result()
        gains = band_gains(folder)
        pick_gains = gains if nominal else picked_run.result()
    pick = trim.pick_codes(pick_gains[0], pick_gains[1])
    codes = {0: pick.code_low, 1: pick.code_high}

    # noise and compression at the picked codes, one drive level in each run
    compression = compression_circuit(root, header, netlist, vdd)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        runs = [pool.submit(operating.run_decks, folder, f"compression_{drive}_operating", compression, deck_temp,
                            compression_decks(vdd, codes, drive, noise=drive == "small"))
                for drive in ("small", "large")]
        for run in runs:
            run.result()

    # fits
    law = {band: modelfit.fit_gain_law(gains[band][0], gains[band][7]) for band in BANDS}
    detune = {band: detune_db(folder, band, codes[1 - band]) for band in BANDS}
    nf = {band: measure.nf_db(read_noise(folder / f"noise_b{band}.txt")) for band in BANDS}
    tran_gain = {(band, drive): transient_gain_db(folder, band, drive) for band in BANDS for drive in ("small", "large")}
    squeeze = {band: tran_gain[band, "small"] - tran_gain[band, "large"] for band in BANDS}
    vsat = {band: modelfit.fit_vsat(modelfit.gain_law(*law[band], codes[band]), incident_amplitude(LARGE_DRIVE_DBM),
                                    10.0 ** (-squeeze[band] / 20.0))
            for band in BANDS}
    switch, switch_envelope = switch_settling(folder, vdd)

    parameters = ModelParameters(
        gain_max_db=(law[0][0], law[1][0]),
        knee_code=(law[0][1], law[1][1]),
        detune_db=(detune[0], detune[1]),
        nf_db=(nf[0], nf[1]),
        vsat_v=(vsat[0], vsat[1]),
        tau_rise_ps=switch["tau_rise_ps"],
        tau_fall_ps=switch["tau_fall_ps"],
        code_low=codes[0],
        code_high=codes[1],
        seed=seed)
    result = run_model(folder / "model", parameters)

    # A picked code of 0 or 7 compares the model at a fitted code, so s21_error_codes_db
    # gives the view over the codes that were not fitted.
    missing = [key for key in ((band, code) for band in BANDS for code in CODES) if key not in result.gain_db]
    if missing:
        raise BenchError(f"the model gave no gain at band, code {missing}")
    error = {(band, code): abs(result.gain_db[band, code] - gains[band][code]) for band in BANDS for code in CODES}
    for band in BANDS:
        if band not in result.p1db_dbm or band not in result.nf_db:
            raise BenchError(f"the model gave no P1dB or noise figure in band {band}")
    for direction in ("rise", "fall"):
        if direction not in result.settle_ns or not result.envelope.get(direction):
            raise BenchError(f"the model gave no {direction} settling")

    write_csv(folder / "gain_code.csv", "band,code,transistor_db,model_db,fitted",
              [(band, code, gains[band][code], result.gain_db[band, code], int(code in modelfit.FIT_CODES))
               for band in BANDS for code in CODES])
    for band in BANDS:
        write_csv(folder / f"compression_b{band}.csv", "pin_dbm,pout_dbm,gain_db", result.compression[band])
    write_csv(folder / "compression_transistor.csv", "band,pin_dbm,gain_db",
              [(band, SMALL_DRIVE_DBM if drive == "small" else LARGE_DRIVE_DBM, tran_gain[band, drive])
               for band in BANDS for drive in ("small", "large")])
    write_csv(folder / "settling.csv", "direction,time_ns,gain_db",
              [(direction, *point) for direction in ("rise", "fall") for point in result.envelope[direction]])
    write_csv(folder / "switch_envelope.csv", "direction,time_ns,s21_db",
              [(direction, *point) for direction in ("rise", "fall") for point in switch_envelope[direction]])
    transistor = {
        "corner": {"vdd": vdd, "temp": temp},
        "gain_db": {BAND_NAMES[band]: gains[band] for band in BANDS},
        "pick_gain_db": {BAND_NAMES[band]: pick_gains[band] for band in BANDS},
        "nf_db": {BAND_NAMES[band]: nf[band] for band in BANDS},
        "transient_gain_db": {f"{BAND_NAMES[band]}_{drive}": tran_gain[band, drive]
                              for band in BANDS for drive in ("small", "large")},
        "small_drive_dbm": SMALL_DRIVE_DBM,
        "large_drive_dbm": LARGE_DRIVE_DBM,
        "switch": switch,
    }
    (folder / "parameters.json").write_text(json.dumps({"parameters": dataclasses.asdict(parameters),
                                                       "transistor": transistor}, indent=1) + "\n")

    picked = {band: error[band, codes[band]] for band in BANDS}
    figures = {"code_low": codes[0], "code_high": codes[1]}
    figures["s21_error_db"] = worst({BAND_NAMES[band]: picked[band] for band in BANDS})[1]
    for band in BANDS:
        name = BAND_NAMES[band]
        figures[f"s21_error_{name}_db"] = picked[band]
        figures[f"s21_{name}_db"] = result.gain_db[band, codes[band]]
        figures[f"s21_{name}_transistor_db"] = gains[band][codes[band]]
    figures["s21_error_codes_db"] = worst({key: error[key] for key in error if key[1] not in modelfit.FIT_CODES})[1]
    figures["s21_error_fitted_db"] = worst({key: error[key] for key in error if key[1] in modelfit.FIT_CODES})[1]
    for band in BANDS:
        figures[f"p1db_{BAND_NAMES[band]}_dbm"] = result.p1db_dbm[band]
    for band in BANDS:
        figures[f"compression_{BAND_NAMES[band]}_db"] = squeeze[band]
        figures[f"tran_gain_{BAND_NAMES[band]}_db"] = tran_gain[band, "small"]
    figures["large_drive_dbm"] = LARGE_DRIVE_DBM
    for band in BANDS:
        figures[f"nf_{BAND_NAMES[band]}_db"] = result.nf_db[band]
        figures[f"nf_{BAND_NAMES[band]}_transistor_db"] = nf[band]
    figures["tau_rise_ns"] = 1e-3 * switch["tau_rise_ps"]
    figures["tau_fall_ns"] = 1e-3 * switch["tau_fall_ps"]
    figures["settle_rise_ns"] = result.settle_ns["rise"]
    figures["settle_fall_ns"] = result.settle_ns["fall"]
    figures["settle_ns"] = worst(result.settle_ns)[1]
    figures["settle_rise_transistor_ns"] = switch["settle_rise_transistor_ns"]
    figures["settle_fall_transistor_ns"] = switch["settle_fall_transistor_ns"]
    figures["switch_off_db"] = switch["switch_off_db"]
    figures["switch_on_db"] = switch["switch_on_db"]
    for band in BANDS:
        name = BAND_NAMES[band]
        figures[f"gain_max_{name}_db"] = law[band][0]
        figures[f"knee_{name}_code"] = law[band][1]
        figures[f"detune_{name}_db"] = detune[band]
        figures[f"vsat_{name}_v"] = vsat[band]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, modelfit.FitError, measure.MeasurementError, trim.TrimError,
            subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
