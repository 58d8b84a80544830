# swelna design notes

Design failures met while building swelna, each with its cause and its fix, for the next
designer of the block. Every figure names its bench and corner and says whether it comes
from the schematic or from the extracted layout of lna_core and band_switch.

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

## Cascode-base decoupling (schematic)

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

## Ground returns of the drawn core

**Failure.** The first drawing of lna_core took every ground return (e2, dret1, dret2,
fret1, fret2) up to a TopMetal2 port. layout/straps.py estimated dret1 at 10 pH and dret2
at 13 pH against 3 pH budgets. With those values the extracted amplifier oscillated at
fast_cold (rf bench paths, mu 0.36 at 121 GHz in band 0 and -0.16 at 135 GHz in band 1).
One return at a time showed that dret2 binds: the amplifier stays stable with 8 pH in dret1
(least mu above 20 GHz 1.09) but not above about 6 pH in dret2 (mu 0.82 at 7 pH, 0.59 at
8 pH). e2, fret1 and fret2 mostly cost gain.
**Cause.** Each return climbed two via stacks of 3.4 to 3.8 pH, and Q4's base bar in the
kit cell is a 0.24 um Metal1 strip of 6.65 pH for each half.
**Fix.** The return pads sit on Metal5 at the capacitor edges, over local Metal4 ground, and
e2 drops to a Metal1 pad beside the substrate-tie rail. The base bars of Q2 and Q4 are
widened to 2 um, and CT2A and CT2B sit at the two ends of Q4's bar. The estimates are now
e2 0.17, dret1 2.89, dret2 2.59, fret1 1.08 and fret2 0.70 pH, inside every 3 pH budget,
and `make layout` fails if one grows past its budget. The estimate treats a via stack as a
strap as high as its own rise, so a stack listed in pieces reads lower than the same stack
listed whole; every stack is listed whole except where the drawing steps sideways. The wider bars add 4.9 fF from c3 to
casc2 and 3.0 fF from c1 to casc1.

## Drawn band switch

**Failure.** On the extracted switch the low band collapsed: the rf bench read -1.7 dB at
120 GHz at typ, because L11 no longer resonated the off switch.
**Cause.** Magic extracts 25 fF of wiring on sw, mostly the edges of the stacked via plates,
and 5 fF from sw to ctl, so the off switch presents about 66 fF (from s21_off_db of the
switch bench, -4.09 dB at typ) instead of the 30 fF of the devices alone.
**Fix.** L11 was shortened from 0.962 ps to 0.455 ps, and to 0.409 ps in the network
redesign below. The low band now sits on a sharp resonance of L11, its via and the switch:
at slow_hot with code 7, 2 pH more in the switch strap costs 2.4 dB at 120 GHz and 2 pH more
in every stub via 3 dB (extracted core, sweep below). Both budgets are hard limits for the
drawing of the lines.

**Shorter ground loop.** The switch loop read 4.88 pH in doc/inductance.md (make em at
5ba60dc), because the current came down 9 um of emitter stack and went back along the Metal2
bars to a Metal2 gnd pin several um away. At ddf3b43 the right spine is stacked from Metal2
to Metal5 0.28 um from the east ends of the emitter stacks and joins, through TopVia1, a
TopMetal1 gnd strip that holds the gnd pin. The sw plate runs on over the strip, so the sw line
lands 2.8 um over ground, and TopMetal1 teeth reach from the strip between the rows beside the
east end of the emitter plates. The rows are now 7.45 um apart, which fits the teeth and keeps
the pSD of neighbouring devices apart. `layout/em.py --only switch` at ddf3b43 solves the loop
at 3.11 pH, and spice/budgets.spice carries 3.2 pH. The switch bench at slow_hot
(`signoff sim`, no mismatch samples) on the extracted band_switch reads:

| Drawing | Solved loop (pH) | lstrap_switch (pH) | sw to gnd, extracted (fF) | s21_on_db (dB) | s21_off_db (dB) |
|---|---|---|---|---|---|
| 9bd24d0 | 4.88 | 4.9 | 20.9 | -14.85 | -4.94 |
| ddf3b43 | 3.11 | 3.2 | 26.4 | -16.61 | -5.11 |

The base current is unchanged (ib_total_ma 3.26). The landing alone, solved with the plate
shorted to the strip 1 um west of the sw line end, reads 1.04 pH, a third of the loop, and
TM1.b keeps the strip 1.64 um from the emitter plates. More ground beside the stacks adds
off-state capacitance faster than it takes inductance off the loop. In trial drawings derived
from ddf3b43 and not kept, stacking the bars to Metal5 as well solved at 2.91 pH with 5.3 fF
more on sw, and teeth along the whole rows at 3.10 pH with 7.4 fF more. An earlier trial with
stacked bars and TopMetal1 bars along the whole rows solved at 2.76 pH, but with 36 fF on sw
and lstrap_switch at 2.8 pH the switch bench read s21_off_db -5.93 dB at slow_hot. The loop
is therefore left at 3.1 pH rather than the 2.5 pH aimed at.

## Networks on the load-reflection plane

The stages bench gives the extracted stages' two-ports, the noise parameters of stage 1 and
the reflections that the networks present, and `python3 -m swelna_rf.chart` draws them
(doc/circles.png, slow_hot, code 7). With the first-cut networks on the extracted core
(slow_hot, code 4) ΓL1 sat at 0.39/47 degrees at 120 GHz and 0.49/55 degrees at 140 GHz,
4.2 and 2.75 dB of Gp1 below MAG, and the ISMN with stage 2 and the OMN lost 4.3 dB at
120 GHz against 2.2 dB at 140 GHz. The chart's direction was taken: ΓL1 moved outward
towards the MAG point, more in band 0 than in band 1, with the input match far from the
-10 dB circles. The values were then refined by a local search outside the project (a
linear-programming step on sensitivities of gain and S11 at typ, slow_hot and fast_cold,
codes 4 and 7, on the extracted core), which maximised the lower band gain at slow_hot
with code 7 while keeping S11 under -9 dB and the untrimmed balance within 1 dB. That
script is not part of the project; its values were the starting point of the re-tune in
the next section.

| Run | Gain after trim, slow_hot (dB) | Untrimmed balance, worst corner (dB) | Worst S11 (dB) |
|---|---|---|---|
| first-cut networks, extracted core | 11.72 / 10.66 (code 7, both bands) | 1.32 (typ) | -9.4 |
| redesigned networks, extracted core | 12.32 / 12.35 (held codes 6 and 7) | 0.78 (typ) | -11.1 |

Predicted against simulated at slow_hot (chart table, extracted core, code 7): gain 12.94
and 12.50 dB predicted from the stage gains at the presented loads with the network losses,
12.80 and 12.35 dB simulated; |S11| -31.3 and -15.2 dB predicted, -31.2 and -14.6 dB
simulated. The noise prediction leaves out stage 2 and the ISMN and reads about 1 dB low.

## Current density of the drawn core

The SG13G2 Process Specification, section 2.15, limits each metal and cut for 11 years at
105 C. Each drawing script lists every DC path crossing in build/layout/CELL/density.txt
(a cut line across a metal, or a box of cuts) with its current at code 7 and iref 110 uA,
and `layout/density.py` measures the width or counts the cuts in the GDS and fails `make
layout` on any ratio over 1, with 1.5 times margin on cuts. The currents are 5% over a
schematic run at fast_cold, 2.625 V, band 1: stage 1 8.01 mA, stage 2 10.62 mA, mirror
references 1.48 and 0.96 mA, dividers 0.72 and 1.29 mA, switch bases 1.79 mA a device.

**Failure.** Read with the same table, the previous drawing of lna_core ran up to 42 times
over: the Q2 and Q4 collectors left their 0.44 um Metal1 strips from one end (19 and 25
times) and rose through single cuts (31 times), each rppd head of RF1 and RF2 took the stage
current through one Via1 (31 and 42 times), one TopVia1 fed each supply stack (9 times), the
vcc pin and the stage-2 supply strap were 4 and 0.6 um of Metal3 (2.8 and 10.5 times), and
QM1's ground and RB2's return had one cut a level (6 and 5.3 times). The switch base strips
ran 4 times over.
**Fix.** Each collector strip grows into a Metal1 plate with a Via1 array along its length;
out1 rises straight up, out2 rises east of the ct2a plate (only Metal2 runs under it). Every
rppd head of the stage supply has a via row along its width. Stage 1 and the dividers draw
from a Metal3 plate that the TopMetal1 plate of CSW feeds from the switch's drain plate, and
stage 2 draws down a 7 um Metal3 bus, with Metal4 doubling the drain plate at that end. The
mirrors, dividers and ground rails have via arrays and wider bars; the vcc pin is 16 um. The
switch bases have 1.18 um straps fed from both ends by a symmetric Metal3 bus. The worst
ratio is now 0.91 (the Q2 collector plate); band_switch's worst is 0.79.

Traps met on the way, each caught by the density check, DRC or LVS:
- `stack X1 Y1 X2 Y2 1 2` stops at Metal2, so the first rppd head stacks had no Via2; the
  density check reported no Via2 cut in the box.
- Magic draws no TopVia2 cut in a 1.2 um strip and one cut in a 3.5 um square; the feed
  stacks are 6 x 4 um.
- The Metal5 bottom plate of cap_cmim reaches 0.6 um beyond the MIM and its TopMetal1 plate
  starts 0.2 um inside it, so RF1 moved up 0.8 um (M5.f) and the bridge into CSW's top plate
  reaches 1.4 um into the capacitor.
- TopMetal2 needs 2.0 um of space (TM2.b), not 1.64 um.
- Two via arrays drawn 0.1 um apart leave cuts 0.1 um apart (V2.b to V4.b).
- RT2's Metal3 strap first crossed RF1's feed stack and shorted vsw to feed1 (LVS).

**Cost.** The plates add capacitance: out1 5.4 to 9.2 fF and out2 7.1 to 22.8 fF
(`signoff extract`, capacitance only), mostly to ground, casc2 and dret2. With the previous
networks the gain after trim at slow_hot fell from 12.32 to 9.35 dB (lna_core sign-off run),
which the re-tune below recovers.

## Supply power at iref 110 uA

**Failure.** Supply power at code 7 read 65.6 mW at iref 110 uA (typ), the top of the iref
range that the wake point names, against the specification's 65 mW.
**Cause.** The switch bases take 4.5 mA from vcc in band 1 whatever iref is.
**Fix.** RB of band_driver is 385 ohm (14.5 um long), for 1.23 mA a base at typ. The power
bench reads 59.5 mW at iref 100 uA and 63.9 mW at 110 uA at typ (schematic band_driver and
bias_trim), and the project row power_iref110 holds it. Isolation moves by less than
0.07 dB for 18% less base current (switch bench at typ and slow_hot).

## Resistance of the drawn core

`make resistance CORNER=typ` runs benches/dc.sp, an operating point of the cells joined as
the lines join them at DC, with lna_core extracted with resistance (benches/resistance.toml,
parasitics rc), outside CI; `-D parasitics=c` runs the same with capacitance only.

Operating points at code 7 in band 1 and code 0 in band 0 (`signoff sim` of the dc bench,
lna_core extracted, band_switch extracted with capacitance only, band_driver and bias_trim
as schematics, iref 100 uA):

| Corner, vdd | Extraction | Power, code 7 (mW) | Stage 1, stage 2, code 7 (mA) | Worst Vce, code 7 / code 0 (V) | Run time |
|---|---|---|---|---|---|
| typ, 2.5 V | capacitance | 59.514 | 6.871, 9.036 | 1.268 / 1.288 | 22 s |
| typ, 2.5 V | resistance | 59.011 | 6.820, 8.901 | 1.260 / 1.285 | 76 s |
| typ, 2.625 V | capacitance | 64.177 | 6.964, 9.179 | 1.292 / 1.312 | 21 s |
| typ, 2.625 V | resistance | 63.627 | 6.911, 9.037 | 1.284 / 1.310 | 91 s |
| slow_cold, 2.375 V | capacitance | 53.132 | 6.662, 8.728 | 1.302 / 1.324 | 26 s |
| slow_cold, 2.375 V | resistance | 52.743 | 6.621, 8.617 | 1.295 / 1.322 | 177 s |
| slow_cold, 2.625 V | capacitance | 61.758 | 6.820, 8.976 | 1.350 / 1.373 | 28 s |
| slow_cold, 2.625 V | resistance | 61.295 | 6.776, 8.856 | 1.342 / 1.370 | 147 s |

Wire and via resistance lowers stage 1 by 0.6 to 0.8% and stage 2 by 1.3 to 1.6%, the
supply power by 0.4 to 0.6 mW, and the worst Vce by up to 8 mV, so the capacitance-only
sign-off is the pessimistic one for Vce and power. The stage-2 loss follows the emitter and
mirror ground paths, whose resistances do not scale exactly with the mirror ratio. The run
of the previous drawing read 60.43 mW against 61.2 mW at typ in the power bench.

On the drawing over the ground plane (9bd24d0, `signoff sim benches/resistance.toml dc
--corner typ`, with and without `-D parasitics=c`) the typ point at 2.5 V read 58.990 mW,
6.818 and 8.894 mA and a worst Vce of 1.264 / 1.289 V with resistance, against 59.514 mW,
6.871 and 9.036 mA and 1.268 / 1.288 V with capacitance only. The plane and the shorter pins
moved no figure by more than 5 mV or 0.03 mW against the drawing before.

## Inductance from 3D solves

`make em` (outside CI) solves each loop of layout/loops with Palace from the drawn GDS and
writes doc/inductance.md. The reference bar reads 18.11 pH against 17.08 pH for its closed
form. On the redrawn cells at 5ba60dc:
- The switch strap reads 4.88 pH (2.19 times the formula estimate of 2.23 pH), over its
  3 pH budget. The strap from the sw plate down the three emitter stacks and back through
  the collector plates and ground bars is longer than the formula's pieces assume.
- Stage 2 is well grounded: e2 0.73, dret2 0.58, fret2 1.07 pH, in2 5.71 pH, couplings
  under 0.08.
- Stage 1 is not. Its devices have no ground metal within several um, so every stage-1 loop
  returns through the same distant Metal4 ground: in1 32.1, e1 32.6, dret1 45.2 and out1
  74.1 pH, with couplings of 0.47 to 0.74.

The section on the ground plane under the core gives the figures of the present drawing,
which the top level carries.

`make layout` gates on the committed solve and no longer on the closed-form estimates of
layout/straps.py, which the solve at 5ba60dc places from 0.22 (dret2) to 15.7 (dret1) times
their value. layout/em.py records in doc/inductance.md a digest of each solved cell, taken
over the flattened geometry of every layer with its labels, so the dates that Magic writes
into the GDS leave it unchanged. layout/inductance.py takes the digest of the cell just
drawn and fails when it differs from the recorded one. It also fails when a solved figure
is over the value that its Feeds parameter carries in spice/budgets.spice, or when a coupling
of 0.1 or more is not carried there as `k_A_B` (A and B in the order of the Sources column)
with the solved sign and its magnitude rounded up to two digits, at or above the solved
magnitude and less than 0.01 over it.
layout/straps.py still prints its estimates beside the solves and marks one more than 20%
from its solve as not used.
The benches and `make em` depend on `make drawing`, which draws the cells and checks
their current density without the table, because a changed drawing must be solved before
`make layout` can pass.

## Ground plane under the core

**Failure.** With every solved figure of the drawing at 5ba60dc carried at the lna_core pins
(in1 32.1, e1 32.6, dret1 45.2, out1 74.1 pH with couplings of 0.47 to 0.74, in2 5.7, out2
36.5 pH, switch strap 4.88 pH), the rf bench at typ read mu 0.978 and mu' 0.831 at 128 GHz.
**Cause.** The RF pins sat at the cell edge at the ends of TopMetal2 wires 10 to 32 um long
with no ground under them. Stage 1 found ground metal only 3.6 to 5.85 um from its devices,
so all four stage-1 loops returned through the same distant Metal4, and the out2 pin was
11.9 um from any ground.
**Fix.** The core is drawn over a Metal4 ground plane, and each pin sits at its device:
- Metal4 runs over Q1 and Q2 between the e1 stack and the Q2 rise, under the in1 pad, and
  under and around the out1 pin. It joins the rail, the QM1 ground bar, the ptap rail and the
  ground under CT1. Wide Metal4 keeps 0.6 um from other nets where their run is long.
- Stage 2 gets Metal4 under and beside the out2 pin, joined to the ground strip of the dret2
  pad and to the QM2 ground bar.
- in1 is the TopMetal2 pad of its riser, out1 and out2 the TopMetal2 ends of the collector
  rises, and e1 a Metal5 tab of the emitter stack over the plane. The wires to the cell edge
  and the TopMetal1 and TopMetal2 emitter plates are gone, and the top level's lines reach
  the pins over the plane.
- A substrate tie with a via stack up to the plane sits beside Q1.

In the stage-1 solve the devices are now a ground block over their footprint, from Metal1
up to the plane that lies over them. The first solve of the plane kept the block along their
west end and the e1 pin on TopMetal2. It read in1 5.94, e1 3.79, dret1 5.86 and out1 6.66 pH,
with couplings up to 0.115 (dret1 with out1). The e1 figure alone was more than the whole
emitter line of the top level (2.1 pH), so e1 moved down to the Metal5 tab.

`make em` at 8b4bfc4 (doc/inductance.md, the lna_core figures the same as at 9bd24d0) reads:

| Loop | Before (pH) | Now (pH) | Carried (pH) |
|---|---|---|---|
| in1 | 32.09 | 5.53 | 5.6 |
| e1 | 32.63 | 0.29 | 0.3 |
| dret1 | 45.23 | 1.50 | 1.5 |
| out1 | 74.12 | 5.78 | 5.8 |
| fret1 | 0.95 | 0.95 | 1.0 |
| in2 | 5.71 | 5.71 | 5.8 |
| e2 | 0.73 | 0.72 | 0.8 |
| dret2 | 0.58 | 0.57 | 0.6 |
| fret2 | 1.07 | 1.06 | 1.1 |
| out2 | 36.50 | 5.01 | 5.1 |
| switch strap | 4.88 | 3.11 | 3.2 |

Every coupling is now under 0.1. The largest are dret1 with out1 at 0.091 and in2 with e2 at
0.075, so no K element is carried. spice/swelna.spice wraps lna_core in lna_core_wired. Each
wire is an inductor in series at its pin and each return an inductor from its pin to ground,
all pointing into the pin as the sources of the solve do, so a coupling that reaches 0.1
after a later solve keeps its solved sign. The stage fixtures of the stages bench use the
same wrapper.

With the networks tuned for the old core, the rf bench (extracted core, codes held from
27 C) read 20.26 and 20.25 dB after trim at typ, 13.24 and 13.04 dB at slow_hot and 22.88 and
24.27 dB at fast_cold, where the balance reached 1.39 dB. The switch bench at slow_hot read
-14.85 dB of isolation with the strap at 4.9 pH, against -16.68 dB with 3 pH.

`make networks` (default corners, 12 rounds, 287 candidates) then took 12.8 minutes. Its
rf bench at the four locked corners, on the extracted core at 79f142b:

| Corner | Codes | Gain after trim (dB) | Untrimmed (dB) | Balance (dB) | NF (dB) | Worst S11 (dB) | Ripple (dB) | mu above 20 GHz |
|---|---|---|---|---|---|---|---|---|
| typ | 7, 7 | 22.07 / 22.11 | 20.10 / 20.37 | 0.03 | 5.71 / 5.98 | -21.4 / -11.2 | 1.26 / 0.49 | 1.125 |
| slow_hot | 4, 7 | 12.88 / 12.79 | 12.88 / 11.03 | 0.09 | 8.35 / 8.86 | -19.1 / -11.5 | 0.79 / 0.84 | 1.160 |
| slow_cold | 4, 7 | 19.18 / 19.15 | 19.18 / 17.83 | 0.03 | 5.71 / 5.95 | -23.7 / -11.7 | 0.52 / 0.89 | 1.138 |
| fast_cold | 7, 2 | 25.13 / 25.98 | 23.35 / 28.00 | 0.85 | 3.73 / 3.73 | -15.3 / -11.7 | 2.25 / 1.00 | 1.104 |

Every locked rf row holds, the gain after trim at slow_hot is above 12.5 dB, and the worst
S11 is -11.2 dB. The low-band ripple at fast_cold (2.25 dB) and typ (1.26 dB) still misses
its 1 dB stretch row.

The band switch was then redrawn for a shorter ground loop (3.11 pH, section on the drawn
band switch). With the networks above, slow_hot picked codes 4 and 6 and read 12.56 and
12.27 dB after trim in the search's cascade, so `make networks` ran again (12.6 minutes).
Its rf bench at the four locked corners, on the extracted cells at 8b4bfc4, now the values of
spice/networks.spice:

| Corner | Codes | Gain after trim (dB) | Untrimmed (dB) | Balance (dB) | NF (dB) | Worst S11 (dB) | Ripple (dB) | mu above 20 GHz |
|---|---|---|---|---|---|---|---|---|
| typ | 6, 7 | 21.84 / 21.90 | 20.43 / 20.13 | 0.05 | 5.70 / 6.00 | -22.2 / -11.2 | 1.01 / 0.38 | 1.131 |
| slow_hot | 4, 7 | 12.78 / 12.71 | 12.78 / 10.93 | 0.07 | 8.34 / 8.89 | -19.1 / -11.5 | 1.00 / 0.78 | 1.167 |
| slow_cold | 4, 7 | 19.10 / 19.07 | 19.10 / 17.73 | 0.03 | 5.70 / 5.97 | -23.9 / -11.6 | 0.80 / 0.82 | 1.144 |
| fast_cold | 7, 3 | 25.75 / 26.60 | 23.96 / 27.48 | 0.85 | 3.71 / 3.70 | -15.3 / -11.7 | 2.33 / 1.00 | 1.109 |

Every locked rf row holds at the four corners.

## Network re-tune on the redrawn core

**Failure.** After lna_core and band_switch were redrawn for current density, the networks
above gave 9.36 dB after trim at slow_hot (rf bench, held codes 3 and 7), under the 10 dB
row, while typ, slow_cold and fast_cold held.
**Cause.** The redrawn core moved the balance of the bands. At 27 C the low band read 2.5 to
3 dB above the high band at code 4, so the trim pick held code 3 for the low band, which lost
its gain at 85 C, and the high band reached only 9.53 dB at code 7.
**Fix.** The networks were re-tuned with `make networks`, which now repeats the re-tune after
every change of the core or of the budgets.

The values of the three networks are parameters in spice/networks.spice, which the command
writes. At each corner of `CORNERS` the networks bench takes the core between the networks as a
6-port (in1, out1, in2, out2, feed1, feed2, with every return and budget of the swelna
level), the drawn switch with its driver as a one-port at sw, and the noise parameters of
stage 1, at every code, once at the corner and once for the trim pick at 27 C and 2.5 V.
The search then simulates the IMN, the ISMN without its switch and the OMN alone for each
candidate, joins them to the measured ports in Python, picks the codes from the 27 C gains
as the rf bench does, and reads the gain after trim, balance, S11, mu and mu' over the rf
bench's own grid. The noise figure is modelled from the IMN and stage 1 and is only compared
with the starting values. The search is a pattern search over every line and capacitor
except the switch's drive line, in 12 rounds of at most 25 candidates. It keeps a predicted
candidate at least 0.5 dB above the gain rows, 0.3 dB inside the balance row, 1 dB inside
the S11 rows, with mu and mu' at least 1.002, mu above 20 GHz at no less than 1.05 or the
start's own margin, and a modelled NF within 0.2 dB of the start. Inside those margins it
raises the lowest gain after trim towards 12.5 dB and the worst S11 towards -10 dB. The rf
bench then runs at every locked corner, and values that miss a locked row are replaced by
the previous ones.

With the starting values the cascade reproduced the rf bench within 0.005 dB in gain and
exactly in S11 and mu at typ and fast_cold. The re-tune took 4.2 minutes to measure three
corners, 4.0 minutes for 285 candidates and 4.2 minutes for the rf bench at four corners.

| Corner | Networks | Codes (120, 140 GHz) | Gain after trim (dB) | Untrimmed (dB) | Balance (dB) | NF (dB) | Worst S11 (dB) | mu above 20 GHz |
|---|---|---|---|---|---|---|---|---|
| typ | before | 3, 7 | 19.15 / 18.66 | 20.00 / 17.04 | 0.49 | 5.85 / 5.93 | -14.5 / -13.1 | 1.087 |
| typ | re-tuned | 7, 4 | 18.34 / 18.25 | 16.51 / 18.25 | 0.08 | 5.85 / 6.07 | -16.5 / -12.3 | 1.108 |
| slow_hot | before | 3, 7 | 9.36 / 9.53 | 10.27 / 7.77 | 0.17 | 8.71 / 8.87 | -23.5 / -14.6 | 1.122 |
| slow_hot | re-tuned | 6, 7 | 12.87 / 12.41 | 11.44 / 10.51 | 0.46 | 8.30 / 8.86 | -26.0 / -13.0 | 1.153 |
| slow_cold | before | 3, 7 | 15.93 / 15.76 | 16.62 / 14.45 | 0.18 | 5.87 / 5.94 | -19.2 / -14.0 | 1.098 |
| slow_cold | re-tuned | 6, 7 | 18.14 / 18.64 | 17.07 / 17.23 | 0.50 | 5.76 / 5.95 | -18.2 / -12.2 | 1.120 |
| fast_cold | before | 4, 7 | 25.87 / 26.11 | 25.87 / 24.66 | 0.23 | 3.79 / 3.68 | -9.6 / -11.3 | 1.040 |
| fast_cold | re-tuned | 7, 2 | 20.93 / 21.37 | 19.33 / 23.13 | 0.43 | 3.86 / 3.85 | -11.8 / -11.5 | 1.057 |

The rf bench ran with `--samples 0` on the extracted core. Every locked rf row holds at the
four corners, and the worst S11 is now -11.5 dB. The gain after trim at slow_hot stays
0.09 dB short of 12.5 dB. The high band NF rose by 0.14 dB at typ and 0.17 dB at fast_cold
while the model predicted a small fall, because the model leaves out stage 2. The untrimmed
balance at code 4 reads 1.74, 0.93, 0.16 and 3.80 dB at typ, slow_hot, slow_cold and
fast_cold, against 2.96, 2.51, 2.16 and 1.21 dB before, so its stretch row now misses at typ
and fast_cold instead of at the other three corners.

**Failure.** The first measurement took 4 s for each noise analysis at slow_hot, because
every analysis finds the operating point again by gmin stepping, so 224 analyses for both
stages would have taken 15 minutes.
**Fix.** Each source is a resistor, an inductor and a capacitor whose impedance is known at
every frequency, so one sweep gives both band centres from one operating point. Five
sources, one more than the four noise parameters, are fitted for stage 1 alone.

ngspice refuses an sp analysis with a single port, so the switch one-port carries a second
port on its own 50 ohm resistor.

**Failure.** A second run of `make networks` from the values above moved three of them a
little (ismn_block_side 18.7 to 38.2 um, ismn_second_stub_delay 1.2 to 1.16 ps,
omn_series_delay 2.06 to 2.14 ps) for 0.02 dB of predicted gain at slow_hot. The rf bench at
slow_hot then failed its operating point ('Transient op failed, timestep too small' in
sweep.sp), the fragility that the section on the operating point of the rf bench describes.
**Fix.** None yet in the bench. The confirming step counts a failed rf bench run as a miss
and puts the previous values back, which it did, so the values above stand. A whole run took
17.6 minutes on a loaded machine.

## Flatness over the channel

A backhaul channel is up to 2 GHz wide. The rf bench prints the gain ripple over each band
centre plus and minus 1 GHz at the picked code, from a deck of its own (channel.sp) with one
21-point sweep for each band. It also prints the 3-dB bandwidth around each centre with its
edges, measured from the gain at the centre and interpolated on the 1 GHz grid of the 1 to
200 GHz sweep, and the frequency of the gain peak on that grid. The stretch rows ripple_low
and ripple_high aim at 1 dB; the bandwidth has no row.

`signoff sim` of the rf bench at 60cb522, `--samples 0`, with lna_core and band_switch
extracted (capacitance only) and band_driver and bias_trim as schematics:

| Corner | Codes (120, 140 GHz) | Ripple (dB) | 3-dB bandwidth (GHz) | 3-dB edges, 120 GHz band (GHz) | 3-dB edges, 140 GHz band (GHz) | Peak, 120 GHz band | Peak, 140 GHz band |
|---|---|---|---|---|---|---|---|
| typ | 7, 4 | 1.87 / 0.55 | 11.72 / 17.09 | 116.86 to 128.58 | 133.26 to 150.36 | 20.19 dB at 123 GHz | 18.54 dB at 142 GHz |
| fast_cold | 7, 2 | 1.95 / 1.22 | 17.89 / 23.55 | 116.53 to 134.42 | 134.82 to 158.38 | 27.19 dB at 127 GHz | 24.74 dB at 148 GHz |

**Failure.** The 120 GHz band misses the 1 dB aim at both corners, and the 140 GHz band
misses it at fast_cold.
**Cause.** Both bands peak above their centres. The 120 GHz band peaks 3 GHz above its
centre at typ and 7 GHz above at fast_cold, so the channel lies on the rising side of the
response. At typ |S21| climbs from 17.23 dB at 119 GHz to 19.11 dB at 121 GHz, and at
fast_cold the centre sits 6.4 dB under the peak.
**Fix, not yet run.** The network re-tune now reads the ripple over each channel at the
picked codes, from the core, switch and networks simulated on the rf bench's 21-point
channel grid, and takes 0.25 from the score for each dB above 1 dB in each band at each
corner. At a quarter of the gain's weight a dB of gain below the cap still outweighs a dB of
ripple, and the term stays out of the margins, so it cannot admit a candidate that breaks
one. With the networks of spice/networks.spice the cascade at typ gave 1.874 and 0.554 dB
against 1.874 and 0.553 dB from the rf bench (networks bench at typ at 55259ba, 36 s, on the
extracted core). `make networks` has not been run with the new term, so the table above
holds the networks as they stand.

The channel deck takes 2.1 s. The rf bench at typ took 35.0 s at 60cb522 against 30.7 s at
bb2cea7 on the same machine, which other runs were sharing, and 49.2 s at fast_cold.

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

## Power-up with iref present

**Failure.** With iref present and vcc ramped in 10 ns to 2.625 V, the headroom bench read
vce_peak_v 1.63 V at -40 C and 1.77 V at 85 C (schematic, typ), on Q1 and Q3.
**Cause.** awake follows vcc up when iref is already there, so sleep stayed low during the
ramp and MSW switched the stage supply on at once. The trim DAC's PMOS gate needs about
40 ns to settle, so the cascode bases stood at 0.8 vsw with no stage current. A 1 pF
capacitor from vcc to sleep (CUP, which stays in the design) alone left the gate of MSW at
1.8 V and the peak at 1.76 V.
**Fix.** bias_trim derives ready from one DAC PMOS unit into 100 kohm (rppd), so ready rises
only once the DAC carries current, which is when ibias1 and ibias2 flow. MPU holds sleep at
vcc until then, MNR gates the soft-start pull-down and the kick stage follows ready. The
headroom bench now runs four power-ups at 2.625 V, vcc first and iref first, each with a
10 ns and a 1 us vcc ramp, the ramps included: vce_peak_v reads 1.370 and 1.312 V at typ
(-40 and 85 C) and 1.379 V at the ss corners at -40 C (extracted core, whole sign-off run).
No power-up transient rises above the steady state that follows it by more than 7 mV.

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
  1.41 V. With the rppd pull-up and hysteresis the wake point is 30 to 43 uA and the sleep
  point 26 to 38 uA over the four corners (bias bench, wake_iref_ua and sleep_iref_ua).
  Ten mismatch samples at typ spread them over 35.1 to 36.2 uA and 30.8 to 31.7 uA
  (sigma 0.29 and 0.26 uA), a run made outside CI with `--samples 10`.

## Run time of the headroom bench

The headroom bench simulates four power-ups at 2.625 V (vcc first and iref first, each with
10 ns and 1 us vcc ramps), each followed by the code and band steps, iref at 110 and 90 uA
and iref removal, about 9.6 us of transient on the extracted core in one run.

**Failure.** With a 0.1 ns maximum step each run took 19 to 26 minutes in CI, which set the
length of CI, and 23 to 47 minutes on the shared 8-core machine under load.
**Fix.** Every pwl corner of the sources is a breakpoint, where ngspice cuts the step and
lets it grow again only as the truncation error allows, so the ramps and steps are resolved
by the error control and the maximum step only bounds the settled stretches between edges.
The maximum step is 2 ns. A run now takes 2.6 to 4.5 minutes on the same loaded machine,
and every figure reads the same within 0.5 mV (`signoff sim` of the headroom bench,
extracted core, 2.625 V):

| Corner, temperature | Maximum step | vce_max_v | vce_noref_v | vce_peak_v | vce_iref110_v | vce_iref90_v | Run time |
|---|---|---|---|---|---|---|---|
| typ, -40 C | 0.1 ns | 1.36576 | 0.188144 | 1.36983 | 1.33180 | 1.34183 | about 30 min |
| typ, -40 C | 2 ns | 1.36576 | 0.188144 | 1.36983 | 1.33180 | 1.34183 | 166 s |
| typ, 85 C | 0.1 ns | 1.31218 | 0.193054 | 1.31226 | 1.24630 | 1.25298 | 33 min |
| typ, 85 C | 2 ns | 1.31218 | 0.193053 | 1.31226 | 1.24630 | 1.25298 | 215 s |
| slow_cold, -40 C | 0.1 ns | 1.37278 | 0.178024 | 1.37916 | 1.34502 | 1.35393 | 47 min |
| slow_cold, -40 C | 2 ns | 1.37278 | 0.178024 | 1.37938 | 1.34502 | 1.35393 | 154 s |
| slow_cold, 85 C | 0.1 ns | 1.29811 | 0.182655 | 1.29818 | 1.26866 | 1.27204 | 23 min |
| slow_cold, 85 C | 2 ns | 1.29811 | 0.182655 | 1.29818 | 1.26866 | 1.27204 | 271 s |

The peaks of the single power-ups move most, up to 0.4 mV higher with the larger step
(typ, -40 C, iref first with a 10 ns ramp: 1.36715 V against 1.36675 V). slow_hot and
fast_cold took 221 to 247 s a run. A 5 ns maximum step was no faster, and at typ, 85 C
the transient stopped with 'timestep too small' at the switch devices 145 ns into the
third power-up, so 2 ns is kept.

The four power-ups stay in one run. The vce row is judged at 2.625 V, -40 and 85 C with no
further condition, so its run must hold every power-up order; a run for each order would
add runs without shortening that one.

## Operating point of the rf bench

**Failure.** The rf bench found the operating point of every band and code from hand
nodesets near the bias point, which followed the temperature at -0.75 mV/K, with gmin
stepped by factors of 2. It still stopped at typ, 2.375 V, 85 C with 'Transient op failed,
timestep too small' at the VBIC instances of the band switch (band high), and at slow_hot
after small, unrelated edits of the circuit. Across the 864 operating points of the range
(tt, ss and ff, 2.375 to 2.625 V, -40 to 85 C, both bands, every code, sp and noise mode)
every hand nodeset and stepping option left 2 to 5 hot band-1 points unsolved, so the hot
band-1 operating point is ill-conditioned and no hand nodeset cures it. A dc sweep of the
temperature from 27 C, which starts each point from the last, reached every one of them.

**Fix.** Each band and code now gets its operating point by that continuation, and its sp
and noise analyses start from it. `swelna_rf/operating.py` holds the procedure for every
command bench.

1. One ngspice run takes each setting in turn (band, code and any other bench parameter).
   It solves the 27 C point at the run's own supply from scratch, then sweeps the
   temperature to the run temperature with `dc temp` in equal steps of at most 2 C. At
   27 C the sweep is the 27 C point alone.
2. `wrdata` writes every vector of the sweep, and the last row becomes one `.nodeset` line
   for each node voltage, 826 in the rf bench. Branch currents and the internal nodes of
   the devices are left out, because a nodeset cannot reach them.
3. Each setting runs in a deck of its own that includes its nodeset file. ngspice reads
   nodesets only while it parses a deck, and an sp or noise analysis solves its operating
   point from scratch even after a sweep in the same run.

A sweep that fails, stops short of the run temperature or leaves a missing or garbled file
stops the bench with a non-zero exit. There is no fallback. The rf bench uses the procedure
for its sweep, for its pick run at 27 C and 2.5 V, and for the noise sweeps at the picked
codes, which reuse the files of the sweep. The stages bench, the core, switch and noise
decks of `networks measure`, and the gains, pick, settling and compression decks of the
model bench do the same on their own circuits.

The hand nodesets and their temperature shift are gone, and so is `.option gminfactor=2`
from the analysis decks. The continuation deck keeps it for its 27 C start, which is solved
from scratch. With tenfold gmin steps that start failed at typ for mismatch sample 8 in band
1 at code 4, where gmin stepping, source stepping and the transient all ended with 'timestep
too small' at the switch devices. With steps by factors of 2 it converges in 4 s, and it
costs about 1 s a setting at typ. `.option rshunt=1e12` stays, because the extracted core still has nodes
that reach ground only through capacitors.

**Band 0 when hot.** With the switch off, Newton still fails from the nodesets at 85 C and
dynamic gmin stepping finds the operating point. That takes 10 to 20 s for each operating
point, against 3 to 4 s for a whole band-1 deck. An off npn13G2 fails Newton when hot: one
npn13G2 (Nx=10, hbt_wcs) with base and collector at 0 V converges at 27 and 40 C and fails
at 60 and 85 C. ngspice starts every junction at its own start value in the first iteration
whatever the nodesets say, and gmin stepping then takes longer from the nodesets than from
scratch. The operating point is the same, since the slow_hot figures below agree with the
sign-off run at c559e29 to the printed digit.

**Cost.** Each setting now parses its own deck (about 0.9 s), and the 27 C start of each
setting needs a short gmin step from scratch. `signoff sim signoff/swelna.toml rf --corner
typ --samples 0 -j 1`, extracted core, alone on the machine:

| Revision | Run time | code_low, code_high | s21_low_db | s21_high_db | nf_low_db | nf_high_db | s11_low_db | s11_high_db | mu_min | mu_min_above_20ghz |
|---|---|---|---|---|---|---|---|---|---|---|
| bb2cea7, hand nodesets | 32 s | 7, 4 | 18.204 | 18.189 | 5.8473 | 6.0744 | -16.553 | -12.32 | 1.003 | 1.1212 |
| 2347fdf, continuation | 101 s | 7, 4 | 18.204 | 18.189 | 5.8473 | 6.0744 | -16.553 | -12.32 | 1.003 | 1.1212 |

The bench prints the same line at both revisions, and the locked row s21_low reads 18.2037
against 18.2036 dB. No S-parameter of the 16 files moves by more than 4.3e-5 and no noise
figure by more than 1e-6 relative, the spread of reltol=1e-4 about one solution. At the hot
corners a run takes 6 to 7 minutes with two other runs beside it (slow_hot 398 s), most of
it in the band-0 gmin steps. The bench allows 20 minutes.

The other command benches give the same figures from the continuation (extracted core,
`signoff sim ... --samples 0 -j 1`, bb2cea7 against 2347fdf): every figure of the stages
bench at slow_hot within 1e-5 relative, every figure of `networks measure` at slow_hot to
its printed digits, and every figure of the model bench at typ within 3e-5 dB (model
against transistors 0.21311 dB at both). Their run times go from 27 to 76 s, 120 to 85 s
(the earlier run beside the stages run) and 81 to 147 s.

At 2347fdf on the extracted core the rf bench also runs at every locked corner and under
mismatch (`signoff sim ... rf --corner C --samples 0 -j 1`, and `--samples 10` at typ):

| Corner | Codes | s21_low_db | s21_high_db | nf_low_db | nf_high_db | s11_low_db | s11_high_db | mu_min | mu_min_above_20ghz |
|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 6, 7 | 12.733 | 12.395 | 8.2973 | 8.8577 | -26.038 | -13.065 | 1.0037 | 1.1658 |
| slow_cold | 6, 7 | 17.999 | 18.589 | 5.7621 | 5.9543 | -18.241 | -12.258 | 1.0036 | 1.1331 |
| fast_cold | 7, 2 | 20.799 | 21.284 | 3.8638 | 3.8504 | -11.833 | -11.486 | 1.0023 | 1.0898 |

With `--samples 10` at typ all eleven runs converge: codes 7 and 4 or 5, s21_low_db 15.974
to 19.429 and s21_high_db 16.167 to 19.536 (gain under mismatch 15.97 dB at sample 3, as in
the sign-off run at c559e29), nf_low_db 5.613 to 6.385 and nf_high_db 5.869 to 6.432. No
analysis deck of the eleven needed gmin stepping, so the nodesets of the continuation run
hold the same mismatch draw as the analysis runs.

**Failure.** The clean-clone CI run at 4360353, the first on the core over its ground plane,
stopped the rf bench at three of ten mismatch samples at typ (2, 5 and 8) with 'Transient op
failed, timestep too small' in the continuation run. At sample 2 only band 1 at code 2 failed:
its 27 C point, solved from scratch, ran out of gmin steps, source steps and the transient
after them, while every other setting of the same run converged.
**Cause.** The 27 C start of each setting is solved from scratch, and for a few mismatch draws
one setting has no path there from the junction start values.
**Fix.** A setting that fails starts again, in a deck of its own, from the 27 C point of the
nearest setting that converged (the one before it first), as nodesets, and then runs its own
sweep. The codes differ by one step of the DAC, so the start lies close. A setting that fails
again fails the bench, and a run in which no setting converges gives its first error. The rf
bench at typ with `--samples 10` at 40c91e4 retried one setting at each of the three samples
(band 1 code 2 at sample 2, band 0 code 6 at sample 5, band 0 code 1 at sample 8), and all
eleven runs converged, with gain under mismatch from 19.87 dB (sample 3) to 21.80 dB.
An ngspice error in a continuation run that still leaves every setting solved belongs to no
setting, so it fails the bench as before the neighbour start.

## rf bench over supply and temperature

`signoff sim signoff/swelna.toml rf --corner typ --samples 0 -j 1 --at vdd=2.375,2.5,2.625
--at temp=T`, run once for each of -40, 27 and 85 C at 2347fdf, extracted lna_core and
band_switch, band_driver and bias_trim as schematics, tt process. Codes are picked at 27 C
and 2.5 V and held. Every point converges, the three 85 C points included, which stopped
before the continuation.

| Figure | 2.375 V, -40 C | 2.5 V, -40 C | 2.625 V, -40 C | 2.375 V, 27 C | 2.5 V, 27 C | 2.625 V, 27 C | 2.375 V, 85 C | 2.5 V, 85 C | 2.625 V, 85 C |
|---|---|---|---|---|---|---|---|---|---|
| code_low | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| code_high | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| s21_low_db | 20.254 | 20.358 | 20.451 | 18.097 | 18.204 | 18.296 | 16.218 | 16.333 | 16.432 |
| s21_high_db | 21.028 | 21.181 | 21.323 | 18.019 | 18.189 | 18.345 | 15.379 | 15.567 | 15.742 |
| s21_min_db | 20.254 | 20.358 | 20.451 | 18.019 | 18.189 | 18.296 | 15.379 | 15.567 | 15.742 |
| balance_db | 0.77378 | 0.82357 | 0.87229 | 0.078125 | 0.014696 | 0.04884 | 0.83925 | 0.76649 | 0.69037 |
| nf_low_db | 4.7302 | 4.7241 | 4.72 | 5.8574 | 5.8473 | 5.8405 | 6.8574 | 6.8414 | 6.8301 |
| nf_high_db | 4.7716 | 4.7587 | 4.7485 | 6.0954 | 6.0744 | 6.0574 | 7.2983 | 7.2679 | 7.2427 |
| s11_low_db | -14.081 | -13.936 | -13.824 | -16.793 | -16.553 | -16.365 | -19.074 | -18.713 | -18.431 |
| s11_high_db | -11.595 | -11.637 | -11.677 | -12.273 | -12.32 | -12.361 | -12.905 | -12.952 | -12.992 |
| mu_min | 1.0029 | 1.0029 | 1.0029 | 1.003 | 1.003 | 1.003 | 1.003 | 1.003 | 1.003 |
| mu_prime_min | 1.0033 | 1.0033 | 1.0033 | 1.0033 | 1.0033 | 1.0033 | 1.0033 | 1.0033 | 1.0033 |
| mu_min_freq_ghz | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| mu_min_band | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| mu_min_code | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| s22_at_mu_min_db | -0.025442 | -0.025354 | -0.025275 | -0.025813 | -0.02572 | -0.025636 | -0.026133 | -0.02604 | -0.025955 |
| mu_min_above_20ghz | 1.1093 | 1.1087 | 1.1082 | 1.1218 | 1.1212 | 1.1206 | 1.1337 | 1.1329 | 1.1321 |
| mu_min_above_20ghz_freq_ghz | 200 | 200 | 200 | 200 | 200 | 200 | 200 | 200 | 200 |
| mu_prime_min_above_20ghz | 1.0142 | 1.0142 | 1.0142 | 1.0143 | 1.0143 | 1.0143 | 1.0143 | 1.0143 | 1.0143 |
| s21_low_untrimmed_db | 18.691 | 18.809 | 18.919 | 16.252 | 16.374 | 16.487 | 14.15 | 14.279 | 14.4 |
| s21_high_untrimmed_db | 21.028 | 21.181 | 21.323 | 18.019 | 18.189 | 18.345 | 15.379 | 15.567 | 15.742 |
| balance_untrimmed_db | 2.3375 | 2.3727 | 2.4038 | 1.7667 | 1.8151 | 1.8585 | 1.2287 | 1.2878 | 1.3411 |
| nf_low_untrimmed_db | 4.809 | 4.7977 | 4.7883 | 5.9904 | 5.974 | 5.9604 | 7.057 | 7.034 | 7.0147 |
| nf_high_untrimmed_db | 4.7716 | 4.7587 | 4.7485 | 6.0954 | 6.0744 | 6.0574 | 7.2983 | 7.2679 | 7.2427 |
| s21_low_pick_db | 18.204 | 18.204 | 18.204 | 18.204 | 18.204 | 18.204 | 18.204 | 18.204 | 18.204 |
| s21_high_pick_db | 18.189 | 18.189 | 18.189 | 18.189 | 18.189 | 18.189 | 18.189 | 18.189 | 18.189 |

From 27 to 85 C the gain after trim falls by 1.9 dB at 120 GHz and 2.6 dB at 140 GHz, and at
-40 C it rises by 2.2 and 3.0 dB. The supply range moves it by 0.2 to 0.4 dB. The held codes
7 and 4 keep the balance at 0.87 dB or less, while the untrimmed balance runs from 1.23 dB
(2.375 V, 85 C) to 2.40 dB (2.625 V, -40 C). With other runs beside them the points took 2.6
to 3.4 minutes at -40 and 27 C and 6.2 to 6.4 minutes at 85 C.

## Band switch and driver

- The first driver gave 3.94 mA of base current against 4.5 mA: RB was sized without the
  135 mV drop of a 200 um driver PMOS. The PMOS is 400 um (about 80 mV) and RB 321 ohm.
- The switch took 1.5 ns to turn on and 3.6 ns to turn off, because a 4 um pre-inverter
  slewed the 400 um gate. A 16 um / 8 um pre-inverter gives 0.57 ns and 1.1 ns.
- The switch devices run above the model's 0.96 V vbe limit: 0.970 V at typ and 1.5 mA a
  device, and above 0.96 V at -40 C even at 0.25 mA. The model's range also assumes vce of
  0.4 to 2 V, while the switch sits at vce = 0. The on-state isolation therefore rests on
  the model outside its measured range at every corner except slow_hot. It is kept at
  1.5 mA a device, as the review asked; no drive level brings vbe inside the range at cold.
- The resistive drive spreads the base current from 1.24 mA (slow_cold) to 1.79 mA a
  device (fast_cold), so the switch takes 14.1 mW at fast_cold against 11.3 mW at typ.
- Isolation fails at about 5.3 pH of strap inductance (-13.8 dB at slow_hot with 5.5 pH,
  schematic switch), so the 3 pH budget has about 2 pH of slack. The drawn switch
  estimates 2.33 pH (layout/straps.py).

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
- `alterparam name = value` with spaces drops the value when it comes from `$&vector`;
  write `alterparam name=$&vector`. `if $var eq 'text'` compares vectors, not strings, so
  the headroom bench loops over numbered orders.
- A `noise` sweep of more than one point leaves the integrated noise plot current; the
  spectrum is one plot back (`setplot previous`).
- After `reset` and a new analysis the vectors of the earlier plot are out of reach, so the
  power bench prints each figure as soon as it is measured.
- The time of ngspice's `sp` grows steeply with the number of ports (a trivial deck took
  0.01 s with 6 ports and 52 s with 10), so no deck has more than 6 ports.
- Magic's cap_cmim generator stops at 30 um; `lmax 75 wmax 75` lifts it to the kit's
  5625 um2 (MIM.g). Magic extracts the 200-finger MSW as 200 devices, which netgen merges.

## Crossing runs

Run once outside CI with `signoff sim` on a scratch configuration that adds four corners to
the locked four, with the extracted lna_core and band_switch and `--samples 0`: the rf and
switch benches at every added corner, and the headroom bench (2.625 V, -40 and 85 C) at the
two crossings of HBT and passive corners. Every row held.

| Corner | Codes (120, 140 GHz) | Gain after trim (dB) | Untrimmed balance (dB) | NF (dB) | Worst S11 (dB) | mu_min | mu above 20 GHz | Switch on (dB) |
|---|---|---|---|---|---|---|---|---|
| ff, 85 C, 2.375 V, passives and HBT bcs | 7, 6 | 21.15 / 20.58 | 0.05 | 5.56 / 5.77 | -13.4 / -12.7 | 1.0028 | 1.155 | -18.34 |
| ff, 85 C, 2.625 V, passives and HBT bcs | 7, 6 | 21.38 / 20.87 | 0.10 | 5.54 / 5.74 | -13.3 / -12.8 | 1.0027 | 1.154 | -18.37 |
| tt, 27 C, 2.5 V, HBT wcs, passives bcs | 6, 7 | 14.62 / 14.66 | 0.48 | 7.22 / 7.58 | -18.0 / -14.2 | 1.0028 | 1.197 | -16.89 |
| tt, 27 C, 2.5 V, HBT bcs, passives wcs | 6, 7 | 25.41 / 25.59 | 0.20 | 4.56 / 4.66 | -14.3 / -12.4 | 1.0041 | 1.117 | -18.37 |

Headroom at 2.625 V on the extracted core: with HBT wcs and passives bcs, vce_max_v 1.382 V
and vce_peak_v 1.385 V at -40 C (15 mV of margin, the least of any run); with HBT bcs and
passives wcs, 1.352 V and 1.358 V at -40 C. vce_noref_v stays at or below 0.212 V.

## Strap budgets swept by 2 pH

Every inductance budget of `spice/budgets.spice` (the switch strap, e2, dret1, dret2, fret1,
fret2 and the stub vias) was moved together to 1 pH and to 5 pH, outside CI, on the
extracted core (rf bench circuit, codes 4 and 7, both bands).

| Budgets | fast_cold least mu above 20 GHz | slow_hot gain at code 7, 120 / 140 GHz (dB) |
|---|---|---|
| 1 pH | 1.189 | 13.56 / 12.23 |
| 3 pH (as designed) | 1.119 | 12.80 / 12.35 |
| 5 pH | 1.021 | 6.15 / 10.77 |

The amplifier stays stable with every budget at 5 pH, but the low band loses 6.6 dB at
slow_hot. One budget at a time at 5 pH, slow_hot, code 7 (120 / 140 GHz): the switch strap
10.43 / 12.48 dB, the stub vias 9.83 / 12.10 dB, fret1 11.40 / 11.03 dB, e2 12.60 /
11.97 dB, fret2 12.71 / 11.93 dB, dret1 13.03 / 12.74 dB, dret2 13.22 / 12.84 dB. The
switch strap and the stub vias of L9 and L11 are therefore the budgets that the drawing of
the lines must hold: at 5 pH on either, the 120 GHz gain at slow_hot falls to about 10 dB.

## Real-number model

The model bench (`make bench BENCH=model CORNER=...`) takes the model's parameters at each
corner from the extracted core and compares the model with the transistors at the picked
codes. Its figures are in the README and the datasheet.

**Failure.** The plan's gain law, gain in dB linear in the code through codes 0 and 7,
missed the extracted core at typ by 1.1 dB at code 5 and 1.7 dB at code 3, in both bands
(S-parameter files of the rf bench in the sign-off run before the model).
**Cause.** Stage current is proportional to 4 + code, and the gain of each stage saturates
with current roughly as gm/(1 + gm Rx), so the gain in dB is concave in the code.
**Fix.** gain_db = gain_max_db + 40 log10((4 + code)/(4 + code + knee_code)), with both
parameters of each band fitted exactly at codes 0 and 7. Over the same files it predicts
codes 1 to 6 within 0.33 dB at every corner and within 0.44 dB at the worst of the ten
mismatch samples.

**Failure.** With the model's own noise on, a single model instance had to average long
windows to read a tone (7.4 s a run) and still read the 0.1 dB settling point late (1.94 ns
against 1.59 ns for the first-order answer, model test parameters).
**Fix.** The model testbench runs a second instance with the same seed and no input and
subtracts its output from the tone, so the random part of the noise cancels while its
effect through the limiter stays. The noise figure is read from the first instance alone.
A run takes about 2.2 s. Icarus does not connect an element of a real array to an output
port inside a generate loop, so both instances are written out.

**Failure.** A -30 dBm tone read the model's gain 0.06 to 0.08 dB under the gain law with a
vsat of 0.6 V, because the limiter already compresses there. The tone is at -40 dBm.

**Failure.** The first model moved the gain after a band step only between the gains of
the two band centres at the picked codes, which the trim balances, so the settling time at
slow_cold read 0 ns.
**Cause.** The model is flat in frequency, while the signal sits at the newly selected
centre and the tuning lags the band pin.
**Fix.** Each tuning has a detune_db, its loss at the other band's centre, taken from |S21|
at both centres at the code picked for the other band. At slow_cold the detunes are
17.2 dB (120 GHz tuning at 140 GHz) and 5.3 dB, and the model settles within 0.1 dB in
2.73 ns after a step to 140 GHz and 4.86 ns after a step back (`signoff sim` of the model
bench at slow_cold).

**Kit model in saturation.** The on-state switch devices saturate, where the npn13G2 card's
qco = 1e-18 misbehaves in ngspice. A transient cannot take its first time step from an
operating point with the switch saturated, so the 140 GHz compression transient starts in
band 0 and steps the band pin at once. The switch base settles at a voltage that depends
on the time step (0.928 V at 0.2 ps, 0.950 V at 0.5 ps, 0.963 V at 2 ps, against 0.969 V
at the operating point, typ), and a pwl corner of the band pin while the switch is
saturated leaves a false dip of 1.2 to 1.6 dB in the tone, so the settling transient uses
tanh band edges. At slow_hot the transient's gain reads 12.11 dB at a 0.2 ps step and
12.26 dB at 0.1 ps against 12.32 dB from the S-parameters, while the compression ratio
moves 0.01 dB, so only the ratio of large-drive to small-drive gain is used. Scratch runs
at typ outside the sign-off, on a copy of the card with qco = 0, put the switch base at
0.969 V at every step and read tau_fall 1.48 ns against 1.23 ns with the kit's card, with
tau_rise unchanged. The kit's card is used as it is, so tau_fall may be about 17% short.

**Drive level.** No single drive compresses the amplifier by 0.5 to 2 dB at every corner,
because its gain spans 12 to 25 dB. At -15 dBm the transistors compress by 0.39 dB
(slow_hot, 140 GHz) to 1.98 dB (fast_cold, 140 GHz). The vsat fit refuses a compression
under 0.1 dB, where the 0.01 dB accuracy of a transient fundamental would move vsat by more
than 5%.

**P1dB at fast_cold.** The stretch rows miss at fast_cold alone: -18.00 dBm at 120 GHz and
-18.37 dBm at 140 GHz. The 27 C pick holds codes 7 and 6 there, where the gain is 25.2 and
25.4 dB, so an output P1dB of about 6 dBm leaves the input P1dB at the limit. The trim
procedure keeps the balanced pair of highest gain, so a fast part runs near its highest
gain. A procedure that stops at a gain target would trade that gain for P1dB; it is not
built.

## Failed measures in the benches

**Failure.** The headroom bench reads every npn's Vce with one measured vector inside a node
loop, and the dc bench reads two states with the same vectors. A meas that finds nothing
leaves its vector as it was in the plot, so a reading that misses would repeat the previous
node's or the previous state's figure.
**Cause.** ngspice keeps the old value of a vector when its meas fails. Across plots the
vector is gone instead (each transient of the power bench starts a new plot), and an avg
window past the end of a run is clipped and reads 0 rather than failing (ngspice 45, tried
on a small deck).
**Fix.** Each measured vector is set to a value its check rejects right before its meas,
and the bench stops with an error naming the node and the time when that value is still
there: -1e30 in the headroom and dc benches, 0 A in the power bench, whose check refuses a
supply power under 1 mW. A copy of the headroom bench with one reading 1590 ns after the
settling time, past the end of each run, now stops at its first reading ('error: vq1 not
measured at 2.09E-06 s', 8 s on the schematic at typ, 85 C). The unpatched bench with the
same reading ran to the end (31 s) and was voided only by signoff's own check of failed
measures. `tests/test_bench_copies.py` applies that patch to a copy of the project and
runs it. `make resistance CORNER=typ` with the checked measures (72771e8, lna_core extracted
with resistance) printed 58.99 mW at code 7, stage currents of 6.818 and 8.894 mA and a
worst Vce of 1.263 V in 32 s.

## make networks from a clean clone

**Failure.** `make networks` stopped at once ('not found', Error 127) after the networks
bench moved into the sign-off configuration.
**Cause.** That change deleted the definition of the per-corner loop that the recipe still
called, and no test ran the target.
**Fix.** The recipe runs one `signoff sim` for all measuring corners and one for all
confirming corners, and takes the number of search rounds as `ROUNDS`. A unit test runs
`make networks CORNERS=typ CONFIRM_CORNERS=typ ROUNDS=1` on a copy of the project: it
measured the core, predicted 25 candidates, kept the committed values and confirmed every
locked rf row at typ in 80 s, layout included.

## CI run time with the continuation

.ci/run on a clean clone of 54eca35 with an empty HOME, on the 8-core machine with nothing
else running, took 24 min 20 s against 9 min 33 s for 9094059. The unit tests took 4 min 48
s, of which the short `make networks` run and the planted headroom reading on copies of the
project take most. The spec check of swelna took 587 s and its faults 195 s, and lna_core's
spec check 370 s. The rise comes from the rf bench, whose 85 C runs spend most of their time
in the gmin steps of band 0 (see the operating point of the rf bench). Every configuration
ended in SIGNOFF PASS, with spec 19 of 19 and faults 2 of 2 in swelna.

.ci/run on a clean clone of dd618e5 with an empty HOME, with nothing else running, took
26 min 54 s: the unit tests 4 min 33 s, lna_core's spec check 458 s, swelna's spec check
710 s and its faults 151 s. Every configuration ended in SIGNOFF PASS, with spec 19 of 19
and faults 2 of 2 in swelna. The run before it, at 4360353, failed at the three mismatch
samples that the neighbour start now carries (section on the operating point of the rf
bench), and the one at b3b73f8 failed a unit test of a sweep that stops short, which the
neighbour start broke and dd618e5 mends.
