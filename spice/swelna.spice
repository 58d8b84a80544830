* Line lengths are delays in ps at z0 = 50 ohm; 1 ps is 50.4 degrees at 140 GHz.
* Magic extracts no inductance, so the wire, strap, via and return inductances of
* spice/budgets.spice stay in this level, and every deck that includes this file includes
* that one too.
* The line delays and capacitor sides of the networks are parameters written by make networks,
* which re-tunes them on the extracted core.
.include networks.spice

.subckt swelna_imn rfin in1 gnd
* shunt stub at the pad: 45 pH at 130 GHz, lifts the low real part of stage 1's input
xlsh rfin nsh gnd tline z0=50 td={imn_shunt_delay}
lsh nsh gnd {lvia_stub}
* dc block and series match, resonates the input capacitance of q1 across both bands
xcin rfin nin cap_cmim w={imn_block_side} l={imn_block_side}
* short feed from the block to the base pad
xlin nin in1 gnd tline z0=50 td={imn_feed_delay}
.ends swelna_imn

.subckt swelna_ismn out1 in2 feed1 band vcc gnd
* collector stub to the decoupled feed1, tunes out q2's output capacitance
xl5 out1 feed1 gnd tline z0=50 td={ismn_collector_delay}
* dc block of the switched stub, a near short in band
xcb out1 ny cap_cmim w={ismn_block_side} l={ismn_block_side}
* first stub segment, alone in band 1 (switch on)
xl6 ny x gnd tline z0=50 td={ismn_first_stub_delay}
* second stub segment, added in band 0 (switch off)
xl9 x n9 gnd tline z0=50 td={ismn_second_stub_delay}
l9 n9 gnd {lvia_stub}
* 23 pH with its via at 120 GHz, near resonance with the 66 fF of the drawn off switch
xl11 x n11 gnd tline z0=50 td={ismn_switch_stub_delay}
l11 n11 gnd {lvia_stub}
* series coupling to stage 2, sets the load line of stage 1
xc11 out1 in2 cap_cmim w={ismn_coupling_side} l={ismn_coupling_side}

* switch and its drive
lsw x sw {lstrap_switch}
xsw sw ctl gnd band_switch
* quarter wave at 140 GHz from the decoupled drive node, an open at the bases
xl10 drive ctl gnd tline z0=60 td={ismn_choke_delay}
xdrv band drive vcc gnd band_driver
.ends swelna_ismn

.subckt swelna_omn out2 feed2 rfout gnd
* collector stub to the decoupled feed2
xl8 out2 feed2 gnd tline z0=50 td={omn_collector_delay}
* series line to the output block in two equal halves, to keep each section short
xl7 out2 n7 gnd tline z0=50 td={omn_series_delay/2}
xl7b n7 no gnd tline z0=50 td={omn_series_delay/2}
* 274 fF keeps port 2 lossy at 1 GHz, so mu stays above 1.001 there
xcout no rfout cap_cmim w={omn_block_side} l={omn_block_side}
.ends swelna_omn

* lna_core as the top level sees it, with the solved inductance of each internal wire in
* series at its pin and each return from its pin to ground (doc/inductance.md). Every
* inductor points into its pin, as the sources of the solve do, so the couplings keep
* their solved signs; those under 0.1 are left out.
.subckt lna_core_wired vcc gnd in1 e1 out1 in2 out2 feed1 feed2 ibias1 ibias2 sleep
xcore vcc gnd cin1 ce1 cout1 cin2 e2 cout2 feed1 feed2 ibias1 ibias2 dret1 dret2 sleep fret1 fret2 lna_core
lwin1 in1 cin1 {lwire_in1}
lwe1 e1 ce1 {lwire_e1}
lwout1 out1 cout1 {lwire_out1}
lwin2 in2 cin2 {lwire_in2}
lwout2 out2 cout2 {lwire_out2}
le2 gnd e2 {lstrap_e2}
ldret1 gnd dret1 {lstrap_dret1}
ldret2 gnd dret2 {lstrap_dret2}
lfret1 gnd fret1 {lstrap_fret1}
lfret2 gnd fret2 {lstrap_fret2}
.ends lna_core_wired

.subckt swelna rfin rfout band trim0 trim1 trim2 iref vcc gnd
ximn rfin in1 gnd swelna_imn
xismn out1 in2 feed1 band vcc gnd swelna_ismn
xomn out2 feed2 rfout gnd swelna_omn

* emitter strap of q1: minimal degeneration, the gain at slow_hot binds
xle1 e1 ne1 gnd tline z0=50 td=0.0421p
le1 ne1 gnd {lvia_stub}

* core and bias
xcore vcc gnd in1 e1 out1 in2 out2 feed1 feed2 ibias1 ibias2 sleep lna_core_wired
xtrim iref trim0 trim1 trim2 ibias1 ibias2 vcc gnd sleep bias_trim

.ends swelna
