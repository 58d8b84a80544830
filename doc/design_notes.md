# swelna design notes

Design failures met while building the first cut, each with its cause and fix. All figures
are from the schematic, from the bench and corner named.

## Cascode MAG before the networks

The mag bench (`make bench BENCH=mag CORNER=...`) characterises both stages of lna_core on
ideal bias tees, with 3 pH in the e2, dret1 and dret2 returns. MAG in dB at 120 / 140 GHz:

| lna_core | Corner | Stage 1 | Stage 2 | Ic1, Ic3 (mA) |
|---|---|---|---|---|
| Q2 Nx 10, ibias1 0.8 mA | typ | 16.79 / 14.02 | 17.30 / 14.73 | 4.16, 6.76 |
| Q2 Nx 10, ibias1 0.8 mA | slow_hot | 10.44 / 7.76 | 11.51 / 9.05 | 4.00, 6.44 |
| Q2 Nx 5, ibias1 1.0 mA | typ | 23.14 / 17.80 | 17.30 / 14.73 | 5.16, 6.76 |
| Q2 Nx 5, ibias1 1.0 mA | slow_hot | 13.69 / 10.78 | 11.51 / 9.05 | 4.96, 6.44 |

**Failure.** Each stage lost about 6.3 dB of MAG at 140 GHz from typ to slow_hot, about
12.6 dB for the pair where the plan allowed 2 to 5 dB. About 4.2 dB a stage comes from the
wcs HBT corner (CJE +17%, CJC +13%, TF +11%, RE +27%) and about 2.2 dB from 85 C. With the
first networks the amplifier read 8.9 dB after trim at slow_hot.
**Cause.** At 0.8 mA a unit the emitter charging time dominates, and the Nx 10 cascode
device under an Nx 5 input device adds collector capacitance at c1 for no gain.
**Fix.** Q2 is Nx 5, which is worth 1.8 dB of stage MAG at slow_hot. Stage 1 runs at 5 mA
at code 4 (ibias1 = 10 I_P, 20 PMOS half-units), which is worth about 1 dB more. The
networks were then designed for the lower of both band gains at slow_hot with code 7, and
for the balance at typical.

## lna_core

- A series rppd from the divider tap to the cascode base, meant to damp the decoupling
  return, cost 3.7 dB of stage MAG at 140 GHz with 10 ohm and 1.5 dB with 2 ohm. It was
  dropped. The tap is decoupled by 0.3 pF to dret, resonant above the band with the 3 pH
  return, and by 3 pF in series with 10 ohm, which grounds the base below the band.
- A 1 to 4 pF tap capacitor alone resonated with 3 pH below the band, so the return was
  inductive in band and stage 2's K fell to 0.2 to 0.7. A 0.3 pF capacitor alone left the
  base floating below the band and |S22| of stage 2 above 1 at 1 to 2 GHz. The pair above
  fixes both; above 15 ohm in the damped branch |S22| rises above 1 near 15 GHz.
- With 3 pH in the cascode-base returns both stages keep K above 1 in band at typ; at
  5 pH stage 2 reads K = 0.92 at 120 GHz and at 10 pH both stages are unstable. 3 pH is a
  hard budget for the drawn straps.
- The divider currents of the plan did not give its Thevenin figures (0.55 mA gives 713
  ohm). The dividers run at 0.63 mA and 1.13 mA (623 and 347 ohm), 0.2 mA above budget.
- Self-heating lifts the mirror ratios by 5.1% and 5.8% at typ, against 10% in the plan.

## Supply with iref absent

**Failure.** With vcc at 2.625 V and iref absent (vcc first at power-up), the headroom bench
read 1.50 to 1.77 V on Q1, because the dividers held the cascode bases at 0.805 vcc while no
current flowed. Collapsing the dividers alone leaves Q2's emitter floating low under a fed
collector, so Q2 then sees about vcc.
**Fix.** MSW, a 2000 um sg13_hv PMOS, feeds RF1, RF2 and both dividers from vsw. bias_trim
raises sleep while no iref flows; its first detector, a 12 uA NMOS sink against a 1 to
2 uA PMOS pull-up driving two inverters, was replaced as the next section describes. The highest npn Vce with vcc first is now 0.21 V. MSW drops 59 mV at
code 7 at typical and 78 mV at slow_hot.
**Second failure.** Cutting RF1 and RF2 by the whole switch drop raised vce_max_v to
1.389 V, because the cascode base now tracks vsw and Vce2 grows with about 0.8 of that cut.
RF1 is 15 ohm and RF2 9 ohm, which gives 1.373 V.

## Wake-up and iref loss

A later review of the supply switch found three faults, each confirmed in simulation
(headroom bench and scratch copies of it).

- **Fast wake.** With vcc up first, vsw rose in about 2.5 ns when iref arrived, while the
  cascode bases lagged by about 2 ns, so vce_peak_v read 2.23 V at typ. A current-limited
  pull-down on the switch gate gave a 62 ns rise and still 1.409 V at ss -40 C, because
  vsw came up in two steps and ended at 40 mV/ns against bases 2.5 ns behind; the slope at
  the top must stay near 25 mV/ns. CSS, 2.5 pF from vsw to sleep, sets that slope. The
  Miller capacitor alone left vsw at 2.26 V at the first steady-state point, so a kick stage
  (1.8 pF step on sleep) and a 94 uA iref-referenced pull-down shorten the dead time. An
  NMOS gate capacitor in place of the cmim Miller capacitor gave a 15 ns rise and 1.51 V.
- **Slow sleep.** A 1 uA PMOS pull-up took 95 to 115 ns to assert sleep after iref was
  lost, and Q1 and Q3 reached 1.64 to 1.68 V meanwhile. An 83 kohm rppd pull-up against a
  sink of iref/2 asserts it in 14 to 21 ns.
- **Threshold spread.** The PMOS pull-up current spread 2.25 times over corners, so the
  wake point ran from 6 to 15 uA of iref, where the stages are starved and Q3 reached
  1.41 V. With the rppd pull-up and hysteresis the wake point is 30 to 42 uA and the sleep
  point 26 to 37 uA.

## Operating point of the rf bench

A mismatch sample at typ failed every gmin and source step and the transient operating
point from the dead state ('timestep too small'), which voided the gain_mismatch row. The rf
bench now gives nodesets near the bias point on the mirror, cascode, collector, trim and
switch-supply nodes; the same sample converges in about a second.

## Band switch and driver

- The first driver gave 3.94 mA of base current against 4.5 mA: RB was sized without the
  135 mV drop of a 200 um driver PMOS. The PMOS is 400 um (76 mV) and RB 321 ohm.
- The switch took 1.5 ns to turn on and 3.6 ns to turn off, because a 4 um pre-inverter
  slewed the 400 um gate. A 16 um / 8 um pre-inverter gives 0.57 ns and 1.1 ns.
- The switch devices run above the model's 0.96 V vbe limit: 0.970 V at typ and 1.5 mA a
  device, and above 0.96 V at -40 C even at 0.25 mA. The model's range also assumes vce of
  0.4 to 2 V, while the switch sits at vce = 0. The on-state isolation therefore rests on
  the model outside its measured range at every corner except slow_hot. It is kept at
  1.5 mA a device, as the review asked; no drive level brings vbe inside the range at cold.
- The resistive drive spreads the base current from 1.24 mA (slow_cold) to 1.79 mA a
  device (fast_cold), so the switch takes 14.1 mW at fast_cold against 11.3 mW at typ.
- Isolation fails at about 5.3 pH of strap inductance (-13.8 dB at slow_hot with 5.5 pH),
  so the 3 pH budget has about 2 pH of slack.

## bias_trim and benches

- The DAC currents read 2% low, because the bench reference's 500 kohm shunt takes about
  2.2 uA at the 1.1 V reference diode. This belongs to the reference source and is left in.
- ngspice `meas` lines print their values, which signoff reads as figures. The bias bench
  sends its measures to /dev/null, so only the named figures print.
- `wrs2p` needs a vector `Rbase` in the current plot and writes only ports 1 and 2; ngspice
  also lower-cases the file name. The benches set `let Rbase = 50` and use lower-case names.
- Parameters named like the elements of a subcircuit (`r0`, `l1`) and the name `pi` are
  not accepted in ngspice parameter expressions; tline uses other names and the numeric
  constant.
- The first top level sized the cap_cmim side as sqrt(C/1.5e-3) um instead of metres, which
  gave attofarad capacitors and a dead amplifier; the rf bench read -353 dB.

## Crossing runs

Run once outside CI with `signoff sim` on a scratch configuration that adds four corners,
rf and switch benches with `--samples 0`, headroom at 2.625 V, -40 and 85 C. All rows held.

| Corner | Gain low / high after trim (dB) | NF low / high (dB) | Worst S11 low / high (dB) | mu_min | Switch on (dB) | vce_max_v (V) |
|---|---|---|---|---|---|---|
| ff, 85 C, 2.375 V, passives and HBT bcs | 19.27 / 19.04 | 6.13 / 5.89 | -9.53 / -17.36 | 1.0028 | -18.05 | |
| ff, 85 C, 2.625 V, passives and HBT bcs | 19.50 / 19.35 | 6.12 / 5.86 | -9.40 / -17.27 | 1.0027 | -18.08 | |
| ss, 27 C, 2.5 V, HBT wcs, passives bcs | 14.45 / 14.46 | 7.60 / 7.50 | -11.66 / -21.59 | 1.0029 | -16.44 | 1.3805 |
| ff, 27 C, 2.5 V, HBT bcs, passives wcs | 24.34 / 24.63 | 5.12 / 4.80 | -10.52 / -16.77 | 1.0041 | -18.10 | 1.3523 |

vce_max_v has 20 mV of margin at the wcs HBT and bcs passive crossing at -40 C, the
least of any run.
