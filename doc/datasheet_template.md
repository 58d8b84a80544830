# swelna datasheet

${generated}

swelna is a dual-band D-band receive low-noise amplifier, delivered as hard IP in IHP SG13G2.
Two npn13G2 cascode stages amplify either the 120 GHz or the 140 GHz channel. The band pin
drives a shunt switch of three reverse-saturated npn13G2 devices, which shortens the
interstage stub and so retunes the interstage match. A 3-bit current DAC trims the bias of
both stages, and one code is picked for each band to balance the gain of the two bands.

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

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfin | input | 50 ohm, AC coupled | RF input |
| rfout | output | 50 ohm, AC coupled | RF output |
| band | input | 0 or vcc | 0 selects 120 GHz (switch off), vcc selects 140 GHz (switch on) |
| trim2, trim1, trim0 | input | 0 or vcc | bias code, trim2 is the most significant bit |
| iref | input | 100 uA into the pin | bias reference |
| vcc | supply | 2.375 to 2.625 V | supply |
| gnd | supply | 0 V | ground |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage (vcc) | 2.375 | 2.5 | 2.625 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current into iref | | 100 | | uA |
| Logic levels of band and trim2 to trim0 | 0 | | vcc | V |
| Source and load impedance at rfin and rfout | | 50 | | ohm |

iref must come from a current source of high output impedance. The testbenches feed it
from 100 uA with 500 kohm in parallel, and drive band and the trim pins through 1 kohm with
100 ps edges.

## Operation

With band at 0 the switch is off and the whole interstage stub (L6 and L9) tunes the
amplifier to 120 GHz. With band at vcc, band_driver drives base current into the three
switch devices, which short node X to ground, so only L6 remains and the amplifier is
tuned to 140 GHz. The switch emitters and
collectors both sit at ground, so only the switch bases move when the band changes.

The DAC in bias_trim scales both stage currents by (8 + 2 code)/16, where code is the
binary value of trim2 to trim0. Code 0 therefore gives half the currents of code 4, and
code 7 gives 1.375 times. Code 4 is the untrimmed default. While no iref flows, bias_trim
asserts its sleep output and lna_core turns off the stage supply.

### Bias trim procedure

Codes are picked once for each part, at 27 C and 2.5 V, and held over supply and
temperature. The procedure is implemented by `swelna_rf.trim.pick_codes`:

1. Sweep the code from 0 to 7 in each band and read |S21| at the band centre.
2. Keep the code pairs whose gains differ by 1.0 dB or less.
3. Of those, keep the pairs whose lower gain is within 0.5 dB of the best lower gain, and
   take the one with the smallest difference. On a tie take the higher lower gain, then the
   lower code sum, then the lower low-band code.
4. If no pair lies within 1.0 dB, take the smallest difference, then the highest lower gain,
   then the lower code sum.

## Electrical characteristics

${electrical_table}

${electrical_note}

The corners combine process, supply, temperature and the PDK's resistor, capacitor and
HBT variants as follows.

${corner_table}

### Gain and noise figure before and after trim

${trim_note}

${trim_table}

### Channel flatness and bandwidth

${channel_note}

${channel_table}

### Frequency response

${curves_note}

![|S21|, |S11| and noise figure against frequency](${curves_png})

## Power-up and sequencing

${powerup}

${bias_note}

${bias_table}

## Reference current tolerance

${iref}

## Switch model limits

${switch}

## Real-number model

A real-number SystemVerilog model of swelna (model/swelna_model.sv) carries the signals at
rfin and rfout as real voltages, sampled at each model time step of 250 fs, for a signal at
the centre of the selected band. rfin is the incident wave of a matched 50-ohm source, and
rfout is the voltage across a 50-ohm load, so the small-signal |S21| is rfout/rfin. A sine
of amplitude a at rfin carries a^2/(2 R0) of power, with R0 = 50 ohm. The model covers the
band state, the trim code, the gain, added noise, soft-limit compression and the settling
of the band switch. Its pins are those of swelna except iref, vcc and gnd.

```
law(code) = gain_max_db + 40 log10((4 + code) / (4 + code + knee_code))
gain_db   = (1 - s) (law_low(code) - band detune_low_db) + s (law_high(code) - (1 - band) detune_high_db)
rfout     = vsat tanh(G (rfin + n) / vsat),   G = 10^(gain_db / 20)
var(n)    = k T0 (F - 1) B R0,   F = 10^(nf_db / 10),   T0 = 290 K,   B = 1 / (2 step)
ds/dt     = (band - s) / tau
```

The gain law describes two cascode stages whose gain saturates as gm/(1 + gm Rx) with stage
current, which is proportional to 4 + code. The constant 4 is the fixed part of the DAC and
is not fitted. The added noise n is a Gaussian sample for each model time step, referred to
the input, with a fixed seed. The band state s follows the band pin with tau_rise_ps for a
step from 0 to 1 and tau_fall_ps for a step back. The signal is taken at the centre that
the band pin selects, so while the tuning lags the pin the signal sees the old tuning less
its detune_db, the loss of that tuning at the other band's centre. vsat and nf_db are
interpolated linearly in s between the values of both bands. A step of the trim code takes
effect at once.

### Parameters at each corner

The model bench takes the parameters at each corner from short transistor runs of the
extracted core at that corner. gain_max_db and knee_code of each band are fitted exactly to
|S21| at codes 0 and 7. vsat is fitted from a transient at the band centre at the picked
code, where the ratio of the fundamental gain at a large drive to that at a small drive
equals the describing function of the limiter, D(u) = (2 / (pi u)) times the integral of
tanh(u sin t) sin t over t from 0 to pi, with u = G a / vsat. nf_db of each band is taken
from the transistors' noise figure at the band centre, and detune_db of each tuning from
|S21| at both centres at the code picked for the other band. tau_rise_ps and tau_fall_ps
come from a transient of band_driver, the choke line and band_switch with a 140 GHz tone
through the switch, as the time from the band pin's midpoint to 63% of the tone's change in
dB. The noise seed is the seed of the run.

The switch devices saturate in the on state, where the kit's npn13G2 model makes the
transient depend on its time step. tau_fall, and with it the model's settling after a step
to the 120 GHz band, may therefore read short. A run at typical outside the sign-off, with
the model card's saturation charge parameter qco set to 0, read tau_fall about 17% longer
(swelna design notes, section Real-number model).

${parameter_table}

### Model against transistors

${agreement_note}

${agreement_table}

![|S21| against trim code, transistors and model](${gain_code_png})

### Compression and band settling

${compression_note}

${compression_table}

![Gain against input power, model and transistors](${compression_png})

![Gain after a band step, model, and the transistor switch envelope](${settling_png})

### Limits of the model

The model leaves out the settling of the bias after a step of the trim code, the frequency
response away from the band centres, and the dependence on iref and on the supply, which
enter only through the corner at which the parameters were fitted.

## Layout

${layout}

${layout_table}

![lna_core layout](lna_core_layout.png)

![band_switch layout](band_switch_layout.png)
