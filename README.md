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

Every figure below is from the schematic, not from an extracted layout: the cells are not
drawn yet. The table is signoff's specification table (spec/table.md) from a whole
`signoff run signoff/swelna.toml` of this revision, at the corners typ (tt, 2.5 V, 27 C),
slow_hot (ss, 2.375 V, 85 C), slow_cold (ss, 2.375 V, -40 C) and fast_cold (ff, 2.625 V,
-40 C), with ten mismatch samples at typ. Gain is taken after trim, with codes picked at 27 C
and 2.5 V at each process corner and held; the untrimmed figure is at code 4. The verdict of
that run is SIGNOFF OPEN: the model row is open, as `signoff/pending` lists.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|S21\| after trim, lower of both band centres, typical | at least 10 | 19.889 | dB | typ | 19.889 | 19.889 | met on the schematic |
| \|S21\| at 120 GHz, low band, after trim | at least 10 | 13.067 | dB | slow_hot | 13.067 | 23.554 | met on the schematic |
| \|S21\| at 140 GHz, high band, after trim | at least 10 | 12.94 | dB | slow_hot | 12.94 | 24.384 | met on the schematic |
| gain difference between band states, after trim | at most 1.5 | 0.83032 | dB | fast_cold | 0.12489 | 0.83032 | met on the schematic |
| \|S21\| after trim, lower of both band centres, under mismatch | at least 10 | 18.992 | dB | typ sample 8 | 18.992 | 21.329 | met on the schematic |
| noise figure at 120 GHz, low band, from .noise | at most 10.5 | 8.514 | dB | slow_hot | 4.3305 | 8.514 | met on the schematic |
| noise figure at 140 GHz, high band, from .noise | at most 10.5 | 8.638 | dB | slow_hot | 3.9291 | 8.638 | met on the schematic |
| worst \|S11\| from 118 to 122 GHz, low band | at most -6 | -7.7931 | dB | fast_cold | -14.708 | -7.7931 | met on the schematic |
| worst \|S11\| from 138 to 142 GHz, high band | at most -6 | -13.823 | dB | fast_cold | -18.702 | -13.823 | met on the schematic |
| least mu from 1 to 200 GHz, both bands, every trim code (above 1) | at least 1.001 | 1.0026 |  | fast_cold | 1.0026 | 1.0043 | met on the schematic |
| least mu' from 1 to 200 GHz, both bands, every trim code (above 1) | at least 1.001 | 1.003 |  | typ | 1.003 | 1.003 | met on the schematic |
| \|S21\| at 140 GHz of the conducting switch alone, shunt between 50-ohm ports | at most -14 | -16.264 | dB | slow_hot | -18.158 | -16.264 | met on the schematic |
| supply power, worse band state, highest trim code | at most 65 | 61.152 | mW | typ | 61.152 | 61.152 | met on the schematic |
| highest collector-emitter voltage of any npn at 2.625 V, at both ends of the temperature range | at most 1.4 | 1.3724 | V | slow_hot temp=-40 vdd=2.625 | 1.2963 | 1.3724 | met on the schematic |
| model \|S21\| against the extracted transistors, worse band centre | at most 0.5 |  | dB |  |  |  | not measured |
| input P1dB at 120 GHz, from the model | at least -18 |  | dBm |  |  |  | not measured (stretch) |
| input P1dB at 140 GHz, from the model | at least -18 |  | dBm |  |  |  | not measured (stretch) |
| gain difference between band states at the untrimmed code 4 | at most 1.5 | 2.5959 | dB | fast_cold | 0.042004 | 2.5959 | missed on the schematic (stretch) |
| highest collector-emitter voltage of any npn with vcc at 2.625 V and iref absent (vcc first at power-up) | at most 1.4 | 0.20811 | V | fast_cold temp=85 vdd=2.625 | 0.17985 | 0.20811 | met on the schematic |
| highest collector-emitter voltage of any npn at any time after the vcc ramp, through iref arriving late, code and band steps and iref removal, at 2.625 V | at most 1.4 | 1.3763 | V | slow_hot temp=-40 vdd=2.625 | 1.2978 | 1.3763 | met on the schematic |

At typ the trim picks codes 7 (120 GHz) and 6 (140 GHz), with 19.9 and 20.0 dB of gain and
noise figures of 6.25 and 6.03 dB. Untrimmed (code 4) the gains are 18.0 and 18.8 dB.

## Set-up and use

The project needs ngspice 45, xschem, GNU make, Python 3.11 with pip, the IHP SG13G2 PDK
under `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`, which is installed on the
project's machines and judges every figure against the specification. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in
`signoff/pending`.

On a fresh machine these two commands do all the set-up. The first installs the Python
packages, builds the netlists from the xschem schematics and runs the main job, the trim
search and S-parameters at typical, printing the results. The second runs the unit tests.

```
make rf
make test
```

`make bench BENCH=switch CORNER=slow_hot` runs any one bench at one corner, and
`make signoff` runs the whole sign-off. CI (`.ci/run`) installs what it uses, runs
`make test`, then `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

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
in lna_core turns off the stage supply, so no transistor sees more than 1.4 V when vcc comes
up before the reference. Codes are picked once for each part, at 27 C and 2.5 V, and held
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
| `spice/` | the lumped line tline and the top level swelna |
| `benches/` | ngspice benches: switch, power, headroom, and the design benches mag and bias |
| `swelna_rf/` | measurement, trim pick and the rf command bench (numpy, scikit-rf) |
| `tests/` | unit tests of the measurement and trim code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
