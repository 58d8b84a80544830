# swelna

swelna is a dual-band D-band receive low-noise amplifier, delivered as hard IP for a
point-to-point backhaul chip in IHP SG13G2. Two npn13G2 cascode stages amplify either the
120 GHz or the 140 GHz channel. The band pin drives a shunt switch of three reverse-saturated
npn13G2 devices that shortens the interstage stub and so retunes the interstage match. A
3-bit current DAC trims the bias of both stages, and a Python procedure picks one code for
each band so that the gain stays at 10 dB or more in both bands with a balanced noise figure.
It runs from 2.375 to 2.625 V over -40 to 85 C.

```
               feed1 (decoupled)                       feed2 (decoupled)
                   |                                        |
                   L5                                       L8
                   |                                        |
 rfin -+-Cin-Lin-in1-[stage 1]-out1-----------C11--------in2-[stage 2]-out2-L7-Cout- rfout
       |           |   e1           |                    |   e2
      Lsh         Le1              Cb                  ibias2
       |           |                |                    |
      gnd         gnd               L6                   |
                                    |                    |
                                    X---L11---gnd        |
                                    |  \                 |
                                    L9  [band_switch]    |
                                    |      | ctl         |
                                   gnd    L10 (quarter wave at 140 GHz)
                                           | drive       |
                                   band ->[band_driver]  |
 iref, trim[2:0] -->[bias_trim]--ibias1 (to stage 1)-----+
```

## Results

RESULTS_TABLE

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
5 mA and stage 2 at 6.5 mA. Codes are picked once for each part, at 27 C and 2.5 V, and held
over supply and temperature:

1. Sweep the code from 0 to 7 in each band and read |S21| at the band centre.
2. Keep the code pairs whose gains differ by 1.0 dB or less.
3. Take the pair with the highest lower gain. On a tie take the smaller difference, then
   the lower code sum, then the lower low-band code.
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
