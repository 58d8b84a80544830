# swelna

swelna is a dual-band D-band receive low-noise amplifier, delivered as hard IP for a
point-to-point backhaul chip in IHP SG13G2. Two npn13G2 cascode stages amplify either the
120 GHz or the 140 GHz channel. The band pin drives a shunt switch of three reverse-saturated
npn13G2 devices that shortens the interstage stub and so retunes the interstage match. A
3-bit current DAC trims the bias of both stages, and a Python procedure picks one code for
each band so that the gain stays at 10 dB or more in both bands with a balanced noise figure.
It runs from 2.375 to 2.625 V over -40 to 85 C.

```
               feed1 (decoupled)                      feed2 (decoupled)
                   |                                       |
                   L5                                      L8
                   |                                       |
 rfin -+-Cin-Lin-in1-[stage 1]-out1-----------C11--------in2-[stage 2]-out2-L7-Cout- rfout
       |             |   e1         |                          e2
      Lsh           Le1            Cb
       |             |              |
      gnd           gnd             L6
                                    |
                                    X---L11---gnd
                                    |  \
                                    L9  [band_switch]
                                    |      | ctl
                                   gnd    L10 (quarter wave at 140 GHz)
                                           | drive
                                band -->[band_driver]

 iref, trim[2:0] -->[bias_trim]--ibias1, ibias2--> stage mirrors in lna_core
                               --sleep---------> stage supply switch in lna_core
```

## Results

The figures below come from one whole `signoff run` of each configuration at revision
dd618e5 (CI on a clean clone), with lna_core and band_switch extracted from their drawings
(capacitance only; every wire, strap and return carries its solved inductance from
`doc/inductance.md`, rounded up in `spice/budgets.spice`) and band_driver and bias_trim
simulated as schematics. signoff's own table therefore labels every row "met on the
schematic", although each transistor row runs on the extracted core. Corners are typ (tt,
2.5 V, 27 C), slow_hot (ss, 2.375 V, 85 C), slow_cold (ss, 2.375 V, -40 C) and fast_cold
(ff, 2.625 V, -40 C), with ten mismatch samples at typ. Gain is taken after trim, with codes
picked at 27 C and 2.5 V at each process corner and held; untrimmed means code 4 in both
bands. All three configurations end in SIGNOFF PASS. The stretch rows of untrimmed balance,
low-band channel ripple and input P1dB miss at some corners, and `signoff/pending` lists
those misses beside the inductance, which no sign-off check extracts. `doc/datasheet.md`
gives every row with min, typ and max, and `doc/datasheet_values.csv` is the run's record.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| gain, typical | at least 10 dB | 21.84 dB | typ | extracted core |
| gain at 120 GHz | at least 10 dB | 12.78 dB | slow_hot | extracted core |
| gain at 140 GHz | at least 10 dB | 12.71 dB | slow_hot | extracted core |
| gain balance | at most 1.5 dB | 0.85 dB | fast_cold | extracted core |
| gain under mismatch | at least 10 dB | 19.87 dB | typ, sample 3 | extracted core |
| noise figure at 120 GHz | at most 10.5 dB | 8.34 dB | slow_hot | extracted core |
| noise figure at 140 GHz | at most 10.5 dB | 8.89 dB | slow_hot | extracted core |
| S11, 118 to 122 GHz | at most -6 dB | -15.30 dB | fast_cold | extracted core |
| S11, 138 to 142 GHz | at most -6 dB | -11.22 dB | typ | extracted core |
| mu, 1 to 200 GHz | above 1.001 | 1.0077 (1 GHz) | fast_cold | extracted core |
| mu', 1 to 200 GHz | above 1.001 | 1.0033 | every corner | extracted core |
| switch isolation at 140 GHz | at most -14 dB | -16.61 dB | slow_hot | extracted switch |
| supply power, code 7 | at most 65 mW | 59.5 mW | typ | extracted core |
| supply power, code 7, iref 110 uA | at most 65 mW | 63.9 mW | typ | extracted core |
| Vce, steady state at 2.625 V | at most 1.4 V | 1.373 V | slow_hot corner at -40 C | extracted core |
| Vce, vcc first, iref absent | at most 1.4 V | 0.206 V | fast_cold corner at 85 C | extracted core |
| Vce, any time, both power-up orders | at most 1.4 V | 1.379 V | slow_hot corner at -40 C | extracted core |
| model against transistors | at most 0.5 dB | 0.07 dB | typ | model against extracted core |
| input P1dB at 120 GHz (stretch) | at least -18 dBm | -18.6 dBm, missed | fast_cold | model |
| input P1dB at 140 GHz (stretch) | at least -18 dBm | -19.6 dBm, missed | fast_cold | model |
| iref wake point | at most 90 uA | 42.5 uA | fast_cold | bias_trim schematic |
| untrimmed balance (stretch) | at most 1.5 dB | 3.52 dB, missed | fast_cold | extracted core |
| gain ripple, 119 to 121 GHz (stretch) | at most 1 dB | 2.33 dB, missed | fast_cold | extracted core |
| gain ripple, 139 to 141 GHz (stretch) | at most 1 dB | 1.00 dB | fast_cold | extracted core |

| Corner | Codes (120, 140 GHz) | Gain after trim (dB) | Gain at code 4 (dB) | NF (dB) | Worst S11 (dB) | Least mu above 20 GHz |
|---|---|---|---|---|---|---|
| typ | 6, 7 | 21.84, 21.90 | 20.43, 20.13 | 5.70, 6.00 | -22.2, -11.2 | 1.131 |
| slow_hot | 4, 7 | 12.78, 12.71 | 12.78, 10.93 | 8.34, 8.89 | -19.1, -11.5 | 1.167 |
| slow_cold | 4, 7 | 19.10, 19.07 | 19.10, 17.73 | 5.70, 5.97 | -23.9, -11.6 | 1.144 |
| fast_cold | 7, 3 | 25.75, 26.60 | 23.96, 27.48 | 3.71, 3.70 | -15.3, -11.7 | 1.109 |

| Corner | Ripple over the channel (dB) | 3-dB band, 120 GHz (GHz) | 3-dB band, 140 GHz (GHz) | Gain peaks (GHz) |
|---|---|---|---|---|
| typ | 1.01, 0.38 | 116.5 to 125.7 | 128.6 to 147.0 | 121, 138 |
| slow_hot | 1.00, 0.78 | 111.7 to 123.7 | 118.0 to 146.5 | 118, 133 |
| slow_cold | 0.80, 0.82 | 113.4 to 123.7 | 121.7 to 146.1 | 119, 134 |
| fast_cold | 2.33, 1.00 | 117.2 to 131.4 | 134.8 to 153.1 | 125, 144 |

The ripple is the highest less the lowest |S21| within 1 GHz of the band centre at the
picked code. The 3-dB band runs between the frequencies on either side of the centre where
|S21| first falls 3 dB below its value at the centre. The low band peaks above its centre at
fast_cold, which sets the ripple there.

`doc/datasheet_curves.png` shows |S21|, |S11| and the noise figure against frequency at typ
at the picked codes.

## Real-number model

`model/swelna_model.sv` is a real-number SystemVerilog model with the pins rfin and rfout
(real), band and trim[2:0]. Gain follows gain_db = gain_max_db + 40 log10((4 + code) /
(4 + code + knee_code)) in each band, a tanh limiter sets the compression, a Gaussian
source of fixed seed adds the noise of the band's noise figure, and a first-order band state
with its detune at the other centre gives the settling after a band step. The model bench
(`python3 -m swelna_rf.modelbench`, bench model) fits every parameter at each corner from
short runs of the extracted core, runs the model in Icarus Verilog through
`model/swelna_model_bench.sv`, and compares it with the transistors at the picked codes,
where the gain law was not fitted unless a picked code is 0 or 7.

The table below is from the sign-off run at 24174f9, before the core was redrawn; the run at
dd618e5 reads 0.07 dB for the model against the transistors at typ, and the datasheet gives
its P1dB and settling figures.

| Corner | Codes | Model against transistors, 120 / 140 GHz (dB) | Worst over codes 1 to 6 (dB) | Input P1dB, 120 / 140 GHz (dBm) | Settling after a band step, rise / fall (ns) |
|---|---|---|---|---|---|
| typ | 5, 6 | 0.12 / 0.08 | 0.27 | -16.9 / -16.0 | 2.46 / 5.44 |
| slow_hot | 6, 7 | 0.09 / 0.00 | 0.33 | -11.4 / -10.6 | 2.97 / 5.66 |
| slow_cold | 6, 7 | 0.05 / 0.00 | 0.18 | -15.2 / -14.7 | 2.73 / 4.86 |
| fast_cold | 7, 6 | 0.01 / 0.05 | 0.17 | -18.0 / -18.4 | 1.91 / 4.67 |

Settling is the model's time to stay within 0.1 dB of the final gain with the code stepped
between the picked codes at the band edge. The model steps the trim code at once, so these
figures cover the band switch and its tuning alone. On the transistors the stage bias settles
more slowly after a code step (design review D7), so a band change with its code step takes
longer than this table gives. The circuit fault `trim1_gate_label` (the trim1
switch left on the trim0 gate label) moves the model against the transistors to 1.19 dB at
typ, which fails its row.

## Datasheet

`doc/datasheet.md` is the reference for the user of the IP. `swelna_rf/datasheet.py`
generates it, with its plots `doc/datasheet_*.png`, from the prose in
`doc/datasheet_template.md` and the files of a finished sign-off run: after `make signoff`,
`make datasheet LABEL="..."`, where LABEL names that run. Every figure in it is marked model,
schematic or extracted.

## Drawn cells

lna_core (186 x 150 um) and band_switch (31.05 x 25.1 um) are drawn by `layout/lna_core.tcl`
and `layout/band_switch.tcl` in Magic, with the kit's npn13G2 and rppd cells generated by
KLayout (`layout/kit_cells.py`). Each has its own configuration of kind analog,
`signoff/lna_core.toml` and `signoff/band_switch.toml`, which checks zero errors in the kit's
DRC deck, an LVS match, and its locked row on the extracted netlist at every corner.

Every DC path of both drawings is sized for the current at code 7 and iref 110 uA against the
kit's current-density limits (SG13G2 Process Specification, section 2.15, with 1.5 times
margin on cuts). Each script lists its crossings in density.txt, and `layout/density.py`
measures them in the GDS; `make layout` prints the table and fails on any path over its
limit. The worst ratios are 0.91 in lna_core and 0.79 in band_switch.

Magic extracts no inductance. `make em` (outside CI) solves the straps, returns and RF wires
of both cells in 3D with Palace from the drawn GDS and writes `doc/inductance.md`, which
records a digest of each cell's drawing, taken over its flattened geometry and labels so that
the dates in the GDS do not change it. The committed table is the gate of `make layout`.
`layout/inductance.py` prints every solved figure beside the value that `spice/budgets.spice`
carries for it and fails when a cell's digest differs from the GDS just drawn, when a solved
figure is over its carried value, or when a coupling of 0.1 or more is not carried as
`.param k_A_B` with its sign and its magnitude rounded up to two digits. The closed-form
estimates of `layout/straps.py` are printed beside the solves and gate nothing. The benches
and `make em` need only `make drawing`, which draws both cells and checks their current
density, so that a changed drawing can be solved and simulated. lna_core is drawn over a
Metal4 ground plane with each RF pin at its device, and `spice/swelna.spice` wraps it in
lna_core_wired, which puts each solved wire in series at its pin and each return from its pin
to ground. `signoff/pending` says what the solve leaves out.
`make resistance CORNER=typ` runs the operating point with lna_core extracted with
resistance.

`make networks` re-tunes the networks on the extracted core and writes
`spice/networks.spice`. It measures the core at the corners of `CORNERS` (typ, slow_hot and
fast_cold by default), searches the network values for `ROUNDS` rounds (12), and runs the rf
bench at the corners of `CONFIRM_CORNERS` (the four locked corners). Values that miss a
locked rf row there are replaced by the previous ones. A full re-tune takes about 15
minutes. The unit tests run a short re-tune on a copy of the project
(`make networks CORNERS=typ CONFIRM_CORNERS=typ ROUNDS=1`, 25 candidates, about 70 s).

`doc/lna_core_layout.png` and `doc/band_switch_layout.png` are drawn from the built GDS by
`layout/picture.py`.

## Set-up and use

The project needs ngspice 45, xschem, Magic, Icarus Verilog, GNU make, Python 3.11 with pip, the IHP SG13G2 PDK
under `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`, which is installed on the
project's machines and judges every figure against the specification. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in
`signoff/pending`.

On a fresh machine these two commands do all the set-up. The first installs the Python
packages, builds the netlists from the xschem schematics, draws lna_core and band_switch,
and runs the main job, the trim search and S-parameters at typical on the extracted core,
printing the results. The second runs the unit tests.

```
make rf
make test
```

`make bench BENCH=switch CORNER=slow_hot` runs any one bench at one corner, `make layout`
draws both cells and checks their current density and their solved inductance, and `make signoff` runs the three
sign-off configurations. CI (`.ci/run`) installs what it uses, runs `make test` and
`make layout`, then `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`. The network design charts come from the design bench stages and
`python3 -m swelna_rf.chart` (`doc/circles.png`, slow_hot, code 7).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfin | input | 50 ohm, AC coupled | RF input |
| rfout | output | 50 ohm, AC coupled | RF output |
| band | input | 0 or vcc | 0 selects 120 GHz (switch off), vcc selects 140 GHz (switch on) |
| trim2, trim1, trim0 | input | 0 or vcc | bias code; 4 is the untrimmed default |
| iref | input | 100 uA into the pin | bias reference |
| vcc, gnd | supply | 2.375 to 2.625 V | |

## Bias trim

iref sets a reference in bias_trim, whose DAC scales both stage currents by (8 + 2 code)/16:
code 0 gives half the code-4 currents and code 7 gives 1.375 times. At code 4 stage 1 runs at
5 mA and stage 2 at 6.5 mA. While no iref flows, bias_trim raises its sleep output and a PMOS
in lna_core turns off the stage supply. bias_trim also holds sleep until its DAC carries
current, and then releases the stage supply through a soft start, so no transistor sees
more than 1.4 V whichever of vcc and iref comes up first. The wake point lies at 30 to
43 uA of iref and the sleep point at 26 to 38 uA over the corners (bias bench). Codes are picked once for each part, at 27 C and 2.5 V, and held
over supply and temperature:

1. Sweep the code from 0 to 7 in each band and read |S21| at the band centre.
2. Keep the code pairs whose gains differ by 1.0 dB or less.
3. Of those, keep the pairs whose lower gain is within 0.5 dB of the best lower gain, and
   take the one with the smallest difference. On a tie take the higher lower gain, then the
   lower code sum, then the lower low-band code.
4. If no pair lies within 1.0 dB, take the smallest difference, then the highest lower gain,
   then the lower code sum.

`swelna_rf.trim.pick_codes` implements the pick; the rf bench applies it.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells lna_core, band_switch, band_driver, bias_trim |
| `layout/` | Magic scripts of lna_core and band_switch, the kit-cell generator, the current-density check, the strap estimate, the Palace solver driver and its loops, and the layout picture |
| `spice/` | the lumped line tline, the top level swelna with its networks, and the inductance budgets |
| `benches/` | ngspice benches switch, power and headroom, the design benches mag and bias, and the operating point dc with its resistance configuration |
| `model/` | the real-number model and its Icarus testbench |
| `swelna_rf/` | measurement, trim pick, circles, the rf, stages and model command benches and the operating points they share, the model fits and runner, charts, curves and the datasheet generator (numpy, scikit-rf, matplotlib) |
| `tests/` | unit tests of the measurement, trim, circle, strap, model, fit, operating-point and datasheet code; planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, its template and plots, design review table, design notes and the layout and chart plots |
