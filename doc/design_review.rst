Design review
=============

The plan was reviewed before design work started, again in a second reading of the plan
against the specification (R2), and once more after the design changed it (R3: the supply
switch, the stage-1 current, the held trim codes and the line model). The first landed
circuit was then reviewed on its own (L1 to L7), and the drawn core against the kit's
documents (D1 to D10), and the redrawn core with its own solved inductances carried (E1 to
E6). Each row gives the failing case, its
severity, the fix carried in the design (or the reason there is none) and the bench or test
that covers it. Figures in rows DR1 to R3-5 are from the schematic; figures in rows L1 to L7
and D1 to E6 say where they come from.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Cascode dividers at 0.82 to 0.84 of vcc let Vce1 reach 1.41 to 1.44 V at fast or slow
       process, 85 C, 2.625 V and code 0, where Vbe of Q2 is only 0.76 V.
     - high
     - Both dividers at 0.805 of vcc. The vce row runs at 2.625 V at -40 and 85 C at every
       process corner.
     - headroom bench, row vce
   * - DR2
     - vcc present before iref: the dividers hold the cascode bases near 2.1 V while no
       current flows, so Vce1 reaches about 1.8 V.
     - medium
     - A PMOS switch in lna_core feeds both collector loads and both dividers from vsw, and
       bias_trim turns it off (sleep high) whenever no iref flows. With vcc first the
       highest npn Vce is 0.21 V. A datasheet warning was not accepted as the fix, because
       the specification allows no Vce above 1.4 V at 2.625 V.
     - headroom bench, project row vce_noref
   * - DR3
     - Switch on state: the resistive floor is RE + RCX over three devices (2.7 ohm, 3.3 ohm at
       the slow corner), and 5 pH of strap and via inductance takes isolation to -14.3 dB.
       More than about 1.5 mA of base current a device buys nothing.
     - medium
     - 1.5 mA of base current a device at typical, a 3 pH budget for the emitter and ground
       connections, carried as an estimate in the switch bench and in the top level.
     - switch bench, row switch_isolation
   * - DR4
     - Switch off state: three Nx 10 devices give about 29 fF, so an L11 sized for 10 fF
       resonates near 70 GHz and detunes the low band. R_OFF costs about 0.5 dB.
     - medium
     - The devices alone give 26 to 35 fF over corners (schematic, 30 fF at typical); the
       drawn switch adds 25 fF of via-plate wiring on sw, about 66 fF in all at typical
       (extracted). L11 is a 0.41 ps stub of 50 ohm, about 24 pH with its via at 120 GHz.
       The off loss is in the gain, which is met at slow_hot.
     - switch bench (s21_off_db); rf bench low-band rows
   * - DR5
     - An early block diagram joined X to in2, which returns Q3's base to gnd through L9.
     - medium
     - C11 couples out1 to in2; X joins only L6, L9, L11 and the switch.
     - rf bench gain rows
   * - DR6
     - mu at 1 GHz equals 1/|S22| once the series capacitors cut the gain; a nearly lossless
       output reads mu = 1.0006 against the 1.001 bar.
     - medium
     - Cout of 250 fF or more and a damping rppd in the feed2 decoupling of lna_core.
     - rf bench prints mu_min_freq_ghz and s22_at_mu_min_db; row mu
   * - DR7
     - The trim rule had no tie rule, so a last-maximum pick could return 2.6 dB of
       imbalance where a pair with 0.1 dB existed.
     - medium
     - Ties are broken by the smaller difference, then the lower code sum.
     - tests/test_trim.py, in both band orders
   * - DR8
     - Mirror base current at beta 250 takes up to 19% off the stage currents; self-heating
       lifts the ratio; the divider Thevenin resistance was too high.
     - medium
     - Compensating resistors 5 R1 and 10 R2 in the mirror diodes, dividers at 0.63 mA and
       1.13 mA (623 and 347 ohm). Self-heating lifts the ratio by about 5% at typical.
     - mag bench (ic1_ma, ic3_ma), headroom bench (supply currents), power bench
   * - DR9
     - Gain at slow_hot: the wcs HBT corner and 85 C cut both stages.
     - high
     - Cascode MAG measured first (about 6.3 dB a stage lost at 140 GHz, far beyond the
       plan's 2 to 5 dB for two stages). Q2 reduced to Nx 5, stage 1 raised to 5 mA at
       code 4, and the networks designed for gain at slow_hot.
     - mag bench; rf bench at slow_hot, rows s21_low and s21_high
   * - R2-1
     - Codes re-picked at each temperature hide a part that was trimmed once at production
       test and then falls below 10 dB when hot.
     - high
     - Codes are picked once per process corner at 27 C and 2.5 V and held over supply and
       temperature. Among pairs within 1 dB, those within 0.5 dB of the best lower gain are
       kept and the smallest difference is taken (see R3-4).
     - rf bench (every row uses the held codes); tests/test_trim.py
   * - R2-2
     - Inductance in the cascode-base decoupling return and at Q3's emitter is never
       simulated, so mu and gain can pass falsely.
     - high
     - e2, dret1 and dret2 are lna_core ports. The top level carries 3 pH on each as a
       budget for the drawn straps. The mag bench showed stage 2 marginal at 5 pH and
       unstable at 10 pH, so 3 pH is a hard layout budget.
     - mag bench (k1_min, k2_min); rf bench row mu
   * - R2-3
     - A fixed series R set for Q = 37 at 130 GHz gives the lines a Q of 8.5 at 30 GHz,
       which damps low-frequency resonances and flatters mu.
     - medium
     - tline uses a conductor-loss ladder whose resistance follows sqrt(f) within 11% from
       1 to 200 GHz, with Q = 37 at 130 GHz.
     - rf bench row mu
   * - R2-4
     - Same case as DR2: with vcc before iref, Vce1 reaches about 1.8 V, while vce_max_v
       covered only runs with iref present.
     - medium
     - As DR2. The vcc-first run is held to 1.4 V by the project row vce_noref at 2.625 V,
       -40 and 85 C, at every process corner.
     - headroom bench, project row vce_noref
   * - R3-1
     - vcc first, iref late: the supply switch raised vsw in about 2.5 ns while the cascode
       bases lagged by about 2 ns behind 623 and 347 ohm, so Q2 and Q4 saw 2.2 to 2.55 V with
       6 to 8 mA flowing.
     - high
     - A 2.5 pF Miller capacitor across the switch sets the vsw slope to about 25 mV/ns,
       and a kick stage with an iref-referenced pull-down settles vsw before the first
       steady-state point. Worst peak Vce 1.376 V.
     - headroom bench, project row vce_peak
   * - R3-2
     - iref removed with vcc on: the 1 uA pull-up asserted sleep 95 to 115 ns late, while
       vsw stayed up with no stage current and Q1 and Q3 reached 1.64 to 1.68 V.
     - medium
     - An rppd pull-up against a sink of iref/2 turns the switch off within 14 to 21 ns.
     - headroom bench (iref steps off at 1100 ns), row vce_peak
   * - R3-3
     - Weak iref: sleep released at 6 to 15 uA, where the stages run at about 12% of their
       current and Q1 and Q3 sit at 1.40 to 1.41 V.
     - low
     - Wake at 30 to 43 uA, sleep at 26 to 38 uA over corners (hysteresis), at least 2.3
       times below the 100 uA reference. Ten mismatch samples at typ move the wake point by
       0.29 uA (sigma).
     - bias bench (wake_iref_ua, sleep_iref_ua); the mismatch run was made outside CI
   * - R3-4
     - Trim rule: the highest lower gain alone took a 0.74 dB pair over a 0.01 dB pair for
       0.01 dB of gain; with code 7 buying 1 dB less at 85 C the held balance became 1.74 dB.
     - medium
     - Pairs within 0.5 dB of the best lower gain are kept and the smallest difference is
       taken.
     - tests/test_trim.py, in both band orders
   * - R3-5
     - The switch devices run at vbe 0.92 to 1.02 V and vce = 0, outside the model's stated
       range (vbe 0.65 to 0.96 V, vce 0.4 to 2 V), so the isolation is an extrapolation.
     - low
     - No fix in the circuit: vbe stays above 0.96 V at -40 C at any useful drive. The
       datasheet must say so beside the isolation figure.
     - switch bench; datasheet (not written yet)
   * - L1
     - Layout parasitics: 6 fF wire loads and 5 pH straps took gain after trim at slow_hot
       to 9.5 and 9.0 dB, and untrimmed balance to 3.1 dB.
     - high
     - lna_core and band_switch are drawn and every transistor row runs on the extracted
       cells. The networks were redesigned from the extracted stages with every budget in
       place, for gain at slow_hot: 12.3 dB after trim at slow_hot (extracted).
     - rf bench on the extracted core at every corner, rows s21_low, s21_high and
       core_gain; stretch row balance_untrimmed
   * - L2
     - Unbudgeted grounds: the feed decoupling returns and the shorted stub ends were ideal.
     - high
     - CF1, CF2 and RD2 return through the lna_core ports fret1 and fret2, and each shorted
       stub end and the stage-1 emitter line end in a via budget (spice/budgets.spice).
       Every budget was swept by 2 pH outside CI (doc/design_notes.md).
     - rf bench; the recorded budget sweep
   * - L3
     - Stage-2 cascode base loop without inductance; at fast_cold mu above 20 GHz fell to
       0.95 with 4 pH.
     - high
     - CT2 is split into CT2A and CT2B at the two ends of Q4's base bar, the bar is
       widened to 2 um, and the whole loop (bar, straps, capacitors and return) is
       estimated from the drawing at 2.6 pH against a 3 pH budget. The rf bench prints the
       least mu and mu' from 20 to 200 GHz. A first drawing at 13 pH oscillated.
     - rf bench figures mu_min_above_20ghz and mu_prime_min_above_20ghz; straps check in
       make layout
   * - L4
     - Power-up with iref present: vcc ramped in 10 ns drove Vce to 1.63 to 1.77 V while
       the trim DAC was still settling.
     - high
     - bias_trim holds sleep at vcc until its DAC carries current (ready), then releases the
       stage supply through the soft start, whatever the order of vcc and iref.
     - headroom bench in both orders with 10 ns and 1 us ramps, ramps included, row
       vce_peak
   * - L5
     - Bench coverage: one power-up order, the first 100 ns skipped, iref always 100 uA.
     - medium
     - Both orders and the ramps are in the headroom bench. Supply power and Vce at iref of
       90 and 110 uA are printed as design figures.
     - headroom bench (vce_iref90_v, vce_iref110_v); power bench (power_iref90_mw,
       power_iref110_mw)
   * - L6
     - mu at 1 GHz is passive loss, so the rows' margin says little about the transistors.
     - medium
     - The locked rows stay. The rf bench also prints the least mu and mu' from 20 to
       200 GHz; mu there reaches the 1.05 target, mu' does not (about 1.014 at 20 GHz,
       where the input blocking capacitor reflects nearly all of the power).
     - rf bench design figures
   * - L7
     - The switch bench carried its own strap value and no wire loads.
     - medium
     - spice/budgets.spice holds every strap and via budget once; the top level, the switch,
       mag and stages benches read it. The drawn cells carry their own wiring.
     - switch bench
   * - D1
     - Current density: the Q2 and Q4 collectors left their 0.44 um Metal1 strips from one
       end and rose through single cuts, the rppd heads of RF1 and RF2 took the stage current
       through one Via1, the supply straps and vcc pin were narrow and the switch base strips
       carried 1.5 mA on 0.24 um Metal1: up to 42 times the limits of the SG13G2 Process
       Specification, section 2.15, with 1.5 times margin on cuts.
     - critical
     - Every DC path is sized for code 7 and iref 110 uA: collector plates with Via1 arrays,
       via rows along every supply rppd head, wide supply buses through CSW's top plate and
       an east bus, via arrays on mirrors and dividers, switch base straps fed from both ends.
       Worst ratio 0.91 (lna_core) and 0.79 (band_switch).
     - layout/density.py in make layout, from the GDS; tests/test_density.py on both sides of
       each limit
   * - D2
     - QM1's emitter reached ground through one cut a level.
     - medium
     - A Via2 and Via3 array over QM1's emitter and a Metal4 bar to the ground spine. With
       resistance extracted the stage currents fall 0.7% (stage 1) and 1.5% (stage 2) at typ.
     - make resistance, recorded in doc/design_notes.md
   * - D3
     - The RF wires in1, e1, out1 and out2 carried no inductance.
     - high
     - Each RF pin sits at its device over the core's ground plane (E1). Every wire is solved
       by make em (in1 5.53, e1 0.29, out1 5.78, in2 5.71, out2 5.01 pH at 9bd24d0) and
       carried in series at its pin in the top level (lna_core_wired in spice/swelna.spice).
     - make em (doc/inductance.md); make layout (layout/inductance.py); rf bench at every
       corner
   * - D4
     - Strap estimates low against coupled geometry: dret1 and the switch strap over 3 pH.
     - high
     - The dret1 columns are one block below TopMetal1 and the switch plate is fed at the
       centre device. The band_switch ground now climbs to a TopMetal1 strip under the sw line
       end, beside the emitter stacks, and the switch loop solves at 3.11 pH (4.88 pH before);
       dret1 solves at 1.50 pH over the core's ground plane (E1). Every strap carries its
       solved figure rounded up, and straps.py estimates gate nothing (E4).
     - make em (doc/inductance.md); make layout; switch bench at slow_hot (-16.61 dB against
       -14.85 dB with the 4.88 pH loop)
   * - D5
     - The sleep release has no hysteresis at codes 0 and 1.
     - medium
     - Not built yet: belongs to the bias_trim redesign.
     - none yet
   * - D6
     - Sleep leaves band_driver on (4.45 to 4.94 mA with iref absent and band at vcc).
     - medium
     - Not built yet: belongs to the bias_trim redesign.
     - none yet
   * - D7
     - Band settling ignores the code step (26 to 29 ns at the mirror nodes).
     - high
     - Not built yet: bias_trim redesign and model. Datasheet and README limit the model's
       settling figures to the band switch and its tuning.
     - none yet
   * - D8
     - Supply power at iref 110 uA read 65.6 mW against 65 mW.
     - medium
     - RB of band_driver is 385 ohm, for 18% less base current: 63.9 mW at iref 110 uA,
       isolation within 0.07 dB.
     - power bench, project row power_iref110
   * - D9
     - The datasheet's figures had no run record in the project.
     - medium
     - The datasheet generator writes the run's values.csv beside the datasheet as
       doc/datasheet_values.csv, labelled with the run.
     - tests/test_datasheet.py reads the committed record against the committed table
   * - D10
     - The P1dB stretch rows rest on one large-signal point a band.
     - low
     - Not built yet: the limiter fit on a power sweep belongs to the model work.
     - none yet
   * - E1
     - With every inductance solved from the drawing carried at the lna_core pins (in1 32.1,
       e1 32.6, dret1 45.2, out1 74.1 pH with couplings of 0.47 to 0.74, in2 5.7, out2 36.5 pH,
       switch strap 4.88 pH), the rf bench at typ reads mu 0.978 and mu' 0.831 at 128 GHz. The
       core has no ground plane, and stage 1 finds ground metal 3.6 to 5.85 um from its devices.
     - critical
     - A Metal4 ground plane over Q1 and Q2 and under every stage-1 pin and the out2 pin,
       joined to the rail, the mirror ground bars, the ptap rails and the ground under the
       return pads, with a substrate tie beside Q1. Each RF pin sits at its device and e1 on a
       Metal5 tab over the plane. make em at 9bd24d0 reads in1 5.53, e1 0.29, dret1 1.50, out1
       5.78, in2 5.71, out2 5.01 pH and every coupling under 0.1. Every figure is carried
       rounded up through lna_core_wired, and make networks re-tuned the networks for them:
       every locked rf row holds at the four corners (12.79 dB after trim at slow_hot, worst
       S11 -11.2 dB, least mu above 20 GHz 1.104). dret1 stays over the 1.1 pH aim at 1.5 pH.
     - make em table; make layout; make networks confirm run; rf bench at every corner in
       the sign-off run
   * - E2
     - make networks stopped at once from a clean clone (Error 127): its per-corner loop was
       deleted with the move of its bench into the sign-off configuration, and no test ran it.
     - high
     - One signoff sim for the measuring corners and one for the confirming corners, and a
       ROUNDS variable for a short search.
     - tests/test_bench_copies.py runs make networks CORNERS=typ CONFIRM_CORNERS=typ ROUNDS=1
       on a copy of the project
   * - E3
     - The rf bench did not converge at tt, 2.375 V, 85 C, inside the specified range, and at
       slow_hot after small changes of the circuit. Over 864 operating points every hand
       nodeset or stepping option failed at 2 to 5 hot band-1 points.
     - high
     - Each band and code's operating point is found by a dc sweep of temperature from 27 C
       at the run's supply, and its last point nodesets every node (826 in the rf bench) of
       a deck of its own for the sp and noise analyses. The hand nodesets and their
       temperature shift are gone. The rf, stages, networks and model benches use it
       (swelna_rf/operating.py), and a failed or short sweep fails the bench. The rf bench at
       typ prints the same figures in 101 s against 32 s. A setting whose 27 C start fails from
       scratch (three mismatch samples at typ on the core over its ground plane) starts again
       from the 27 C point of its nearest converged neighbour, and fails the bench if it fails
       again.
     - rf bench over 2.375, 2.5 and 2.625 V by -40, 27 and 85 C at tt, every point
       converged (design notes, rf bench over supply and temperature); rf bench at every
       locked corner and 10 mismatch samples; tests/test_operating.py
   * - E4
     - The 'tool:' inductance row named layout/straps.py as its stand-in, which passes the 3 pH
       budgets while the solve reads the switch strap at 4.88 pH and dret1 at 45.2 pH.
     - medium
     - doc/inductance.md records a digest of each solved cell's flattened geometry and labels.
       make layout (layout/inductance.py) fails when the cell just drawn has another digest,
       when a solved figure is over its carried value in spice/budgets.spice, or when a
       coupling of 0.1 or more is not carried as a K parameter with its sign. layout/straps.py
       prints its estimates beside the solves and gates nothing. The pending row names the
       committed solve as the stand-in.
     - make layout; tests/test_inductance.py (stale drawing, figure over its value, coupling
       missing or of the wrong sign, garbled table)
   * - E5
     - In-channel flatness was printed nowhere. At typ the low band moves 1.87 dB over 119 to
       121 GHz and peaks at 123 GHz; at fast_cold it moves 1.95 dB and the high band 1.22 dB.
     - medium
     - The rf bench prints the ripple over each centre +-1 GHz from a 21-point sweep at the
       picked codes, the 3-dB bandwidth around each centre with its edges, and the gain peak,
       and the datasheet shows them. Stretch rows ripple_low and ripple_high hold the 1 dB aim.
       make networks weighs the ripple above 1 dB; the re-tune that uses it waits for E1.
     - rf bench at every corner, stretch rows ripple_low and ripple_high (listed in
       signoff/pending while they miss), tests/test_measure.py
   * - E6
     - A failed meas keeps its vector's value in the plot, so a reading that misses inside a
       node loop of the headroom bench, or in the second state of the dc bench, would repeat
       the previous figure.
     - low
     - Every measured vector is set to a value its check rejects right before its meas, and
       the bench stops with an error naming the node and time. In the power bench each iref
       level is a new plot, where a failed meas leaves no vector and an avg window past the
       run reads 0; both are rejected by its 1 mW check.
     - tests/test_bench_copies.py runs a copy of the headroom bench with a reading past the
       end of the run
