"""stages bench: stage two-ports, stage-1 noise parameters and the reflections that the
networks of swelna present, at trim codes 4 and 7.

Run by signoff as a command bench from the project root. Prints each figure as
'name = value' and writes stages.json for swelna_rf.chart.
"""

import json
import math
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from swelna_rf import circles, measure, operating
from swelna_rf.rfbench import BenchError, header_temp, read_noise, signoff_environment

BANDS = {0: 120e9, 1: 140e9}
BAND_NAMES = {0: "low", 1: "high"}
CODES = (4, 7)
SP_POINTS = 200

# mirror references at code 4, scaled by (8 + 2 code)/16 as bias_trim does
IBIAS1_CODE4 = 1.0e-3
IBIAS2_CODE4 = 0.65e-3

# source reflections for the noise fit, spread round the chart's centre
NOISE_SOURCES = [0.0] + [0.5 * np.exp(1j * math.radians(angle)) for angle in range(0, 360, 60)]
NOISE_FIT_TOLERANCE_DB = 0.02
BLOCK_F = 1e-9
TINY_H = 1e-15

# two-ports of each S-parameter deck as (first port, second port). The time of an sp
# analysis in ngspice grows steeply with the port count (5 points at 10 ports took
# 50 s), so no deck has more than 6 ports.
STAGE_PAIRS = {"stage1": (1, 2), "stage2": (3, 4), "imn": (5, 6)}
LOAD_PAIRS = {"load1": (1, 2), "load2": (3, 4)}

# lines of the swelna subcircuit that the fixtures copy, so they follow the design;
# the wire loads stand there only while the core is not drawn
CORE_LINES = ("xle1", "le1")
WIRE_LOADS = {"core": ("cw1", "cw2", "cw4", "cw5"), "out1": ("cw3",), "out2": ("cw6",)}


def swelna_lines(root):
    text = (root / "spice" / "swelna.spice").read_text()
    found = re.search(r"^\.subckt swelna .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise BenchError("spice/swelna.spice has no swelna subcircuit")
    lines = {}
    wanted = CORE_LINES + sum(WIRE_LOADS.values(), ())
    for line in found.group(0).splitlines():
        words = line.split()
        if words and words[0].lower() in wanted:
            lines[words[0].lower()] = line.strip()
    missing = [name for name in CORE_LINES if name not in lines]
    if missing:
        raise BenchError(f"the swelna subcircuit lacks {', '.join(missing)}")
    return lines


def wire_loads(lines, place):
    return "\n".join(lines[name] for name in WIRE_LOADS[place] if name in lines)


def fixtures(root, header, netlist, vdd):
    lines = swelna_lines(root)
    core = "\n".join([lines[name] for name in CORE_LINES] + [wire_loads(lines, "core")])
    return f""".include {header}
.include {netlist}
.include {root}/spice/tline.spice
.include {root}/spice/budgets.spice
.include {root}/spice/swelna.spice
.param vsup={vdd} code=4 band_level=0

* core with its ground returns and wire loads as in swelna
* test fixture: ideal mirror references in place of bias_trim, stage supply on
.subckt core_fixture vcc in1 out1 in2 out2 feed1 feed2 gnd
xcore vcc gnd in1 e1 out1 in2 out2 feed1 feed2 ibias1 ibias2 gnd lna_core_wired
{core}
iref1 gnd ibias1 {{{IBIAS1_CODE4}*(8+2*code)/16}}
iref2 gnd ibias2 {{{IBIAS2_CODE4}*(8+2*code)/16}}
.ends core_fixture

* both stages, collectors fed through ideal bias tees (test fixture)
.subckt stages_fixture in1 out1 in2 out2 vcc gnd
xfix vcc in1 out1 in2 out2 feed1 feed2 gnd core_fixture
lbias1 feed1 out1 1u
lbias2 feed2 out2 1u
.ends stages_fixture

* ismn with the real stage 2 and omn behind it; q2 biased by a fixture tee, out of the rf path
.subckt load1_fixture out1 rfout band vcc gnd
xfix vcc in1 q2 in2 out2 feed1 feed2 gnd core_fixture
lbias1 feed1 q2 1u
xismn out1 in2 feed1 band vcc gnd swelna_ismn
xomn out2 feed2 rfout gnd swelna_omn
{wire_loads(lines, "out1")}
{wire_loads(lines, "out2")}
.ends load1_fixture

* omn on the core's decoupled feed2; q4 biased by a fixture tee, out of the rf path
.subckt load2_fixture out2 rfout vcc gnd
xfix vcc in1 out1 in2 q4 feed1 feed2 gnd core_fixture
lbias1 feed1 out1 1u
lbias2 feed2 q4 1u
xomn out2 feed2 rfout gnd swelna_omn
{wire_loads(lines, "out2")}
.ends load2_fixture
"""


def supply(name):
    return f"v{name} s{name} 0 {{vsup}}\nr{name} s{name} {name} 0.5\n"


def ports(count):
    return "\n".join(f"vp{n} p{n} 0 dc 0 ac 1 portnum {n} z0 50" for n in range(1, count + 1)) + "\n"


def stages_deck(root, header, netlist, vdd):
    return f"""swelna stage bench, stage two-ports and input network
{fixtures(root, header, netlist, vdd)}
{supply("vcca")}
* stage 1 on ports 1 and 2, stage 2 on ports 3 and 4 (1 nF blocks are test fixtures)
xstages in1 out1 in2 out2 vcca 0 stages_fixture
cb1 p1 in1 {BLOCK_F}
cb2 p2 out1 {BLOCK_F}
cb3 p3 in2 {BLOCK_F}
cb4 p4 out2 {BLOCK_F}

* imn from rfin at port 5 to in1 at port 6
ximn p5 p6 0 swelna_imn

{ports(6)}"""


def loads_deck(root, header, netlist, vdd):
    return f"""swelna stage bench, loads presented to both stages
{fixtures(root, header, netlist, vdd)}
{supply("vccb")}{supply("vccc")}
vband bsrc 0 {{band_level}}
rband bsrc band 1k

* load of stage 1 at port 1, rfout of that chain at port 2
xload1 lout1 p2 band vccb 0 load1_fixture
cb1 p1 lout1 {BLOCK_F}

* load of stage 2 at port 3, rfout at port 4
xload2 lout2 p4 vccc 0 load2_fixture
cb3 p3 lout2 {BLOCK_F}

{ports(4)}"""


def write_pairs(pairs, suffix):
    # wrs2p writes ports 1 and 2 only, so each pair is copied there in turn
    needed = sorted({(i, j) for first, second in pairs.values()
                     for i in (first, second) for j in (first, second)})
    lines = [f"let o_{i}_{j} = S_{i}_{j}" for i, j in needed]
    for name, (first, second) in pairs.items():
        lines += [f"let S_1_1 = o_{first}_{first}", f"let S_2_1 = o_{second}_{first}",
                  f"let S_1_2 = o_{first}_{second}", f"let S_2_2 = o_{second}_{second}",
                  "let Rbase = 50", f"wrs2p {name}_{suffix}.s2p"]
    return lines


def sp_control(values, pairs, suffix):
    lines = [".control", "set num_threads=1"]
    lines += [f"alterparam {name}={value}" for name, value in values.items()]
    lines += ["reset", f"sp lin {SP_POINTS} 1e9 200e9"]
    lines += write_pairs(pairs, suffix)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(root, header, netlist, vdd):
    return f"""swelna stage bench, stage-1 noise parameters
{fixtures(root, header, netlist, vdd)}
{supply("vcca")}
xstages in1 out1 in2 out2 vcca 0 stages_fixture

* test fixture: noiseless source resistance with an ideal reactance, noiseless 50 ohm load
vns ns 0 dc 0 ac 1
rs ns ns1 50 noisy=0
ls ns1 ns2 {TINY_H}
cs ns2 in1 {BLOCK_F}
cl out1 nl {BLOCK_F}
rl nl 0 50 noisy=0
"""


def source_elements(gamma, frequency):
    """Rs, Ls and Cs for a source reflection, and the impedance they really make."""
    omega = 2 * math.pi * frequency
    z = circles.Z0 * (1 + gamma) / (1 - gamma)
    if z.imag >= 0:
        capacitance = BLOCK_F
        inductance = (z.imag + 1 / (omega * capacitance)) / omega
    else:
        inductance = TINY_H
        capacitance = 1 / (omega * (omega * inductance - z.imag))
    return z.real, inductance, capacitance, complex(z.real, omega * inductance - 1 / (omega * capacitance))


def noise_control(code):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"alterparam code={code}", "reset"]
    for band, centre in BANDS.items():
        for index, gamma in enumerate(NOISE_SOURCES):
            resistance, inductance, capacitance, _ = source_elements(gamma, centre)
            lines += [f"alter rs = {resistance:.12g}", f"alter ls = {inductance:.12g}",
                      f"alter cs = {capacitance:.12g}",
                      f"noise v(nl) vns lin 1 {centre:.6g} {centre:.6g}",
                      f"wrdata noise_b{band}_c{code}_s{index}.txt inoise_spectrum"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def fit_noise(folder, band, code):
    centre = BANDS[band]
    admittances, nf = [], []
    for index, gamma in enumerate(NOISE_SOURCES):
        resistance, _, _, impedance = source_elements(gamma, centre)
        inoise = read_noise(folder / f"noise_b{band}_c{code}_s{index}.txt")
        admittances.append(1 / impedance)
        nf.append(measure.nf_db(inoise, resistance))
    noise = circles.fit_noise_parameters(admittances, nf)
    error = max(abs(circles.noise_figure_db(noise, circles.gamma_from_admittance(y)) - value)
                for y, value in zip(admittances, nf))
    if error > NOISE_FIT_TOLERANCE_DB:
        raise BenchError(f"noise fit at {centre / 1e9:.0f} GHz, code {code} misses a point by {error:.3g} dB")
    points = [[complex(circles.gamma_from_admittance(y)), value] for y, value in zip(admittances, nf)]
    return noise, error, points


def chain_gain_db(s):
    """Operating gain of a two-port into 50 ohm."""
    return 10 * math.log10(abs(s[1, 0]) ** 2 / (1 - abs(s[0, 0]) ** 2))


def pair(value):
    return [float(np.real(value)), float(np.imag(value))]


def polar(figures, name, gamma):
    figures[f"{name}_mag"] = abs(gamma)
    figures[f"{name}_deg"] = math.degrees(np.angle(gamma))


def evaluate(folder):
    networks = {(name, code): measure.read_network(folder / f"{name}_c{code}.s2p")
                for name in STAGE_PAIRS for code in CODES}
    networks.update({(name, band, code): measure.read_network(folder / f"{name}_b{band}_c{code}.s2p")
                     for name in LOAD_PAIRS for band in BANDS for code in CODES})
    for network in networks.values():
        if not all(np.any(np.abs(network.f - centre) <= 1.0) for centre in BANDS.values()):
            raise BenchError(f"the sp grid of {network.name} misses a band centre")
    figures, record = {}, {}
    worst_fit = 0.0

    for code in CODES:
        entry = record[str(code)] = {}
        for band, centre in BANDS.items():
            where = f"{BAND_NAMES[band]}_c{code}"
            stage1 = circles.s_at(networks["stage1", code], centre)
            stage2 = circles.s_at(networks["stage2", code], centre)
            imn = circles.s_at(networks["imn", code], centre)
            load2 = circles.s_at(networks["load2", band, code], centre)
            loads1 = {state: circles.s_at(networks["load1", state, code], centre) for state in BANDS}
            gamma_source = imn[1, 1]
            gamma_load1 = loads1[band][0, 0]
            gamma_load2 = load2[0, 0]
            noise, error, points = fit_noise(folder, band, code)
            worst_fit = max(worst_fit, error)

            gamma_in = circles.input_reflection(stage1, gamma_load1)
            gp1 = circles.operating_gain_db(stage1, gamma_load1)
            gp2 = circles.operating_gain_db(stage2, gamma_load2)
            imn_gain = circles.available_gain_db(imn, 0)

            figures[f"nfmin_{where}_db"] = noise.nfmin_db
            figures[f"rn_{where}_ohm"] = noise.rn_ohm
            polar(figures, f"gopt_{where}", noise.gamma_opt)
            figures[f"mag1_{where}_db"] = circles.max_gain_db(stage1)
            figures[f"mag2_{where}_db"] = circles.max_gain_db(stage2)
            polar(figures, f"gs_{where}", gamma_source)
            polar(figures, f"gl1_{where}", gamma_load1)
            polar(figures, f"gl2_{where}", gamma_load2)
            figures[f"gp1_{where}_db"] = gp1
            figures[f"gp2_{where}_db"] = gp2
            figures[f"nf1_{where}_db"] = circles.noise_figure_db(noise, gamma_source)
            figures[f"mismatch_{where}_db"] = 20 * math.log10(circles.mismatch(gamma_in, gamma_source))
            figures[f"imn_gain_{where}_db"] = imn_gain

            entry[str(band)] = {
                "band": band,
                "frequency_hz": centre,
                "stage1": [[pair(value) for value in row] for row in stage1],
                "stage2": [[pair(value) for value in row] for row in stage2],
                "noise": {"nfmin_db": noise.nfmin_db, "rn_ohm": noise.rn_ohm,
                          "gamma_opt": pair(noise.gamma_opt), "fit_error_db": error,
                          "points": [[pair(gamma), value] for gamma, value in points]},
                "gamma_source": pair(gamma_source),
                "gamma_load1": {str(state): pair(loads1[state][0, 0]) for state in BANDS},
                "gamma_load2": pair(gamma_load2),
                "imn_available_gain_db": imn_gain,
                "chain_gain_db": chain_gain_db(loads1[band]),
            }

    figures["noise_fit_error_db"] = worst_fit
    return figures, record


def main():
    root = pathlib.Path.cwd()
    folder, header, netlist, vdd, temp = signoff_environment()

    noise_decks = {f"stages_noise_c{code}": ({"code": code}, noise_control(code)) for code in CODES}
    stage_decks = {f"stages_sp_c{code}": ({"code": code}, sp_control({"code": code}, STAGE_PAIRS, f"c{code}"))
                   for code in CODES}
    load_decks = {}
    for band in BANDS:
        for code in CODES:
            values = {"code": code, "band_level": vdd * band}
            load_decks[f"loads_sp_b{band}_c{code}"] = (values, sp_control(values, LOAD_PAIRS, f"b{band}_c{code}"))
    families = {"stages_noise": (noise_deck(root, header, netlist, vdd), noise_decks),
                "stages_sp": (stages_deck(root, header, netlist, vdd), stage_decks),
                "loads_sp": (loads_deck(root, header, netlist, vdd), load_decks)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(operating.run_decks, folder, f"{name}_operating", circuit, header_temp(header), decks)
                for name, (circuit, decks) in families.items()]
        for run in runs:
            run.result()

    figures, record = evaluate(folder)
    summary = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": temp,
               "codes": list(CODES), "bands": {str(band): centre for band, centre in BANDS.items()},
               "results": record}
    (folder / "stages.json").write_text(json.dumps(summary, indent=1) + "\n")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"stages bench failed: {error}", file=sys.stderr)
        sys.exit(1)
