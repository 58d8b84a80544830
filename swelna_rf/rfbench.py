"""rf bench: trim search, S-parameters from 1 to 200 GHz and over each channel, and noise figure of swelna.

Run by signoff as a command bench from the project root, once for each corner and
mismatch sample. Simulates, then prints each figure as 'name = value'.
"""

import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from swelna_rf import measure, operating, trim
from swelna_rf.operating import BenchError, run_ngspice

BANDS = {0: 120e9, 1: 140e9}
CODES = range(8)
UNTRIMMED = 4
PICK_TEMP = 27
PICK_VDD = 2.5
SP_POINTS = 200
MATCH_HALF_WIDTH = 2e9
CHANNEL_HALF_WIDTH = 1e9
CHANNEL_POINTS = 21
TRANSISTOR_MARGIN_FROM = 20e9
NOISE_FROM = 100e9
NOISE_TO = 160e9
NOISE_POINTS = 31


def header_temp(header):
    found = re.findall(r"^\.temp\s+(\S+)", pathlib.Path(header).read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"cannot read the temperature of {header}")
    return float(found[0])


def sources(band_source="{band_level}"):
    """Supply, reference, band and trim of the swelna pins, on the parameters vsup, code and band_level."""
    return f"""* supply, reference, band and trim
vsup vsrc 0 {{vsup}}
rsup vsrc vcc 0.5
iiref 0 iref 100u
riref iref 0 500k
vband bsrc 0 {band_source}
rband bsrc band 1k
vtrim0 t0src 0 {{vsup*(code-2*floor(code/2))}}
vtrim1 t1src 0 {{vsup*(floor(code/2)-2*floor(code/4))}}
vtrim2 t2src 0 {{vsup*floor(code/4)}}
rtrim0 t0src trim0 1k
rtrim1 t1src trim1 1k
rtrim2 t2src trim2 1k
"""


def bench_circuit(root, header, netlist, vdd, source="dc 0 ac 1", band_source="{band_level}"):
    return f"""swelna rf bench
.include {header}
.include {netlist}
.include {root}/spice/tline.spice
.include {root}/spice/budgets.spice
.include {root}/spice/swelna.spice
.param vsup={vdd} code={UNTRIMMED} band_level=0 noise_mode=0

{sources(band_source)}
xdut rfin rfout band trim0 trim1 trim2 iref vcc 0 swelna

* ports for .sp, cut off by 1 Tohm in noise mode
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
rp1 p1 rfin {{noise_mode > 0.5 ? 1e12 : 1e-3}} noisy=0
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
rp2 p2 rfout {{noise_mode > 0.5 ? 1e12 : 1e-3}} noisy=0

* noiseless 50 ohm source and load for .noise, cut off in sp mode
vns ns 0 {source}
rns ns rfin {{noise_mode > 0.5 ? 50 : 1e12}} noisy=0
rnl rfout 0 {{noise_mode > 0.5 ? 50 : 1e12}} noisy=0

* The extracted core has nodes that reach ground only through capacitors. A 1 Tohm shunt on
* every node lets the operating point converge at slow_hot in band 1, where it failed without.
.option rshunt=1e12
"""


def sweep_control(vdd, band, code, full, both_centres=False):
    centre = BANDS[band]
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"alterparam code={code}",
             f"alterparam band_level={vdd * band}",
             "alterparam noise_mode=0",
             "reset"]
    if full:
        lines.append(f"sp lin {SP_POINTS} 1e9 200e9")
    elif both_centres:
        lines.append(f"sp lin 21 {BANDS[0]:.6g} {BANDS[1]:.6g}")
    else:
        lines.append(f"sp lin 3 {centre - 1e9:.6g} {centre + 1e9:.6g}")
    lines += ["let Rbase = 50", f"wrs2p sp_b{band}_c{code}.s2p"]
    if full:
        lines += ["alterparam noise_mode=1",
                  "reset",
                  f"noise v(rfout) vns lin 1 {centre:.6g} {centre:.6g}",
                  f"wrdata noise_b{band}_c{code}.txt inoise_spectrum"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(folder, circuit, vdd, temp, full, both_centres=False):
    """S-parameters of every band and code, and in full their noise at the band centre, each on
    its own operating point; returns the nodeset file of each band and code."""
    decks = {f"sweep_b{band}_c{code}": ({"code": code, "band_level": vdd * band},
                                        sweep_control(vdd, band, code, full, both_centres))
             for band in BANDS for code in CODES}
    nodesets = operating.run_decks(folder, "operating", circuit, temp, decks)
    return {(band, code): nodesets[f"sweep_b{band}_c{code}"] for band in BANDS for code in CODES}


def noise_control(vdd, band, code):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      f"alterparam code={code}",
                      f"alterparam band_level={vdd * band}",
                      "alterparam noise_mode=1",
                      "reset",
                      f"noise v(rfout) vns lin {NOISE_POINTS} {NOISE_FROM:.6g} {NOISE_TO:.6g}",
                      # a sweep leaves the integrated noise current, and the spectrum one plot before
                      "setplot previous",
                      f"wrdata noise_sweep_b{band}.txt inoise_spectrum",
                      "quit", ".endc", ".end", ""])


def channel_control(vdd, band, code):
    centre = BANDS[band]
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      f"alterparam code={code}",
                      f"alterparam band_level={vdd * band}",
                      "alterparam noise_mode=0",
                      "reset",
                      f"sp lin {CHANNEL_POINTS} {centre - CHANNEL_HALF_WIDTH:.6g} {centre + CHANNEL_HALF_WIDTH:.6g}",
                      "let Rbase = 50",
                      f"wrs2p channel_b{band}.s2p",
                      "quit", ".endc", ".end", ""])


def channel_run(folder, circuit, vdd, codes, nodesets):
    """Each band at its picked code on a fine grid over the channel, on that code's operating point."""
    for band in BANDS:
        control = channel_control(vdd, band, codes[band])
        run_ngspice(folder, f"channel_b{band}.sp", operating.analysis_deck(circuit, nodesets[band, codes[band]], control))
    return {band: measure.read_network(folder / f"channel_b{band}.s2p") for band in BANDS}


def header_at(header, temp, vdd):
    text = pathlib.Path(header).read_text()
    text, n_temp = re.subn(r"^\.temp .*$", f".temp {temp}", text, flags=re.MULTILINE)
    text, n_vdd = re.subn(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.MULTILINE)
    if n_temp != 1 or n_vdd != 1:
        raise BenchError(f"cannot set temperature and supply in {header}")
    return text


def read_columns(path, columns, rows=None):
    """Columns of a wrdata file with its vector names, exactly rows long if given, else two rows or more;
    a missing, short, ragged or non-numeric file is refused."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no simulation output {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    count = len(lines) - 1
    if not lines or len(lines[0]) != columns or (count != rows if rows is not None else count < 2):
        raise BenchError(f"cannot read {path.name}: expected a header and {rows or 'two or more'} rows "
                         f"of {columns} columns")
    try:
        data = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"cannot read {path.name}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise BenchError(f"cannot read {path.name}: ragged or non-finite rows")
    return data.T


def read_noise_sweep(path, points):
    """(frequency, input-referred noise) rows that wrdata wrote, exactly as many as asked for."""
    frequency, value = read_columns(path, 2, rows=points)
    return list(zip(frequency.tolist(), value.tolist()))


def read_noise(path):
    return read_noise_sweep(path, 1)[0][1]


def signoff_environment():
    """Run folder, model header, cell netlist, supply and temperature that signoff hands a command bench."""
    try:
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run through signoff") from None


def band_gains(folder):
    return {band: [measure.s_db(measure.read_network(folder / f"sp_b{band}_c{code}.s2p"), 2, 1, centre)
                   for code in CODES]
            for band, centre in BANDS.items()}


def is_pick_condition(vdd, temp):
    """Codes are picked once at 27 C and 2.5 V, at the corner's own process, and held."""
    return temp == PICK_TEMP and vdd == PICK_VDD


def pick_run(root, folder, header, netlist):
    """Band-centre gains of every code at 27 C and 2.5 V, in the folder's own pick folder."""
    pick_folder = folder / "pick"
    pick_folder.mkdir(exist_ok=True)
    pick_header = pick_folder / "header.spice"
    pick_header.write_text(header_at(header, PICK_TEMP, PICK_VDD))
    sweep(pick_folder, bench_circuit(root, pick_header, netlist, PICK_VDD), PICK_VDD, PICK_TEMP, full=False)
    return band_gains(pick_folder)


def main():
    root = pathlib.Path.cwd()
    folder, header, netlist, vdd, temp = signoff_environment()

    circuit = bench_circuit(root, header, netlist, vdd)
    nodesets = sweep(folder, circuit, vdd, header_temp(header), full=True)
    pick_gains = band_gains(folder) if is_pick_condition(vdd, temp) else pick_run(root, folder, header, netlist)
    pick = trim.pick_codes(pick_gains[0], pick_gains[1])

    networks = {(band, code): measure.read_network(folder / f"sp_b{band}_c{code}.s2p")
                for band in BANDS for code in CODES}
    noise = {(band, code): measure.nf_db(read_noise(folder / f"noise_b{band}_c{code}.txt"))
             for band in BANDS for code in CODES}

    def gain(band, code):
        return measure.s_db(networks[band, code], 2, 1, BANDS[band])

    def match(band, code):
        centre = BANDS[band]
        return measure.worst_db(networks[band, code], 1, 1, centre - MATCH_HALF_WIDTH, centre + MATCH_HALF_WIDTH)

    codes = {0: pick.code_low, 1: pick.code_high}

    (folder / "picked_codes.json").write_text(json.dumps({"code_low": codes[0], "code_high": codes[1]}))

    # noise figure across both bands at the picked codes, for the datasheet's curves
    for band in BANDS:
        control = noise_control(vdd, band, codes[band])
        run_ngspice(folder, f"noise_b{band}.sp", operating.analysis_deck(circuit, nodesets[band, codes[band]], control))
        points = read_noise_sweep(folder / f"noise_sweep_b{band}.txt", NOISE_POINTS)
        with open(folder / f"nf_sweep_b{band}.csv", "w") as out:
            out.write("frequency_hz,nf_db\n")
            for frequency, inoise in points:
                out.write(f"{frequency:.6g},{measure.nf_db(inoise):.6g}\n")
    figures = {
        "code_low": codes[0],
        "code_high": codes[1],
        "s21_low_db": gain(0, codes[0]),
        "s21_high_db": gain(1, codes[1]),
    }
    figures["s21_min_db"] = min(figures["s21_low_db"], figures["s21_high_db"])
    figures["balance_db"] = abs(figures["s21_low_db"] - figures["s21_high_db"])
    figures["nf_low_db"] = noise[0, codes[0]]
    figures["nf_high_db"] = noise[1, codes[1]]
    figures["s11_low_db"] = match(0, codes[0])
    figures["s11_high_db"] = match(1, codes[1])

    # flatness over the channel, bandwidth and peak from the whole sweep
    channel = channel_run(folder, circuit, vdd, codes, nodesets)
    for band, centre in BANDS.items():
        word = "low" if band == 0 else "high"
        network = networks[band, codes[band]]
        figures[f"ripple_{word}_db"] = measure.ripple_db(channel[band], 2, 1, centre - CHANNEL_HALF_WIDTH,
                                                         centre + CHANNEL_HALF_WIDTH)
        lower, upper, width = measure.bandwidth_3db(network, 2, 1, centre)
        figures[f"bw3db_{word}_ghz"] = width / 1e9
        figures[f"f3db_{word}_lower_ghz"] = lower / 1e9
        figures[f"f3db_{word}_upper_ghz"] = upper / 1e9
        peak, peak_frequency = measure.peak_db(network, 2, 1, network.f[0], network.f[-1])
        figures[f"peak_{word}_db"] = peak
        figures[f"peak_{word}_ghz"] = peak_frequency / 1e9

    # stability over every code and both bands
    worst_mu = min((measure.mu_min(networks[key], 1e9, 200e9) + key for key in networks))
    worst_mu_prime = min((measure.mu_prime_min(networks[key], 1e9, 200e9) + key for key in networks))
    mu_value, mu_freq, mu_band, mu_code = worst_mu
    figures["mu_min"] = mu_value
    figures["mu_prime_min"] = worst_mu_prime[0]
    figures["mu_min_freq_ghz"] = mu_freq / 1e9
    figures["mu_min_band"] = mu_band
    figures["mu_min_code"] = mu_code
    figures["s22_at_mu_min_db"] = measure.s_db(networks[mu_band, mu_code], 2, 2, mu_freq)

    # the transistors' own margin, away from the passive loss that holds mu near 1 at 1 GHz
    worst_mu_band = min((measure.mu_min(networks[key], TRANSISTOR_MARGIN_FROM, 200e9) + key for key in networks))
    figures["mu_min_above_20ghz"] = worst_mu_band[0]
    figures["mu_min_above_20ghz_freq_ghz"] = worst_mu_band[1] / 1e9
    figures["mu_prime_min_above_20ghz"] = min(measure.mu_prime_min(networks[key], TRANSISTOR_MARGIN_FROM, 200e9)[0]
                                              for key in networks)

    # untrimmed, code 4 in both bands
    figures["s21_low_untrimmed_db"] = gain(0, UNTRIMMED)
    figures["s21_high_untrimmed_db"] = gain(1, UNTRIMMED)
    figures["balance_untrimmed_db"] = abs(figures["s21_low_untrimmed_db"] - figures["s21_high_untrimmed_db"])
    figures["nf_low_untrimmed_db"] = noise[0, UNTRIMMED]
    figures["nf_high_untrimmed_db"] = noise[1, UNTRIMMED]

    # gain at the picked codes under the pick's own conditions
    figures["s21_low_pick_db"] = pick_gains[0][codes[0]]
    figures["s21_high_pick_db"] = pick_gains[1][codes[1]]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, trim.TrimError, subprocess.TimeoutExpired) as error:
        print(f"rf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
