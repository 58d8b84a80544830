* Inductance of the wires, straps, vias and ground returns that Magic does not extract,
* read by the top level and by the switch bench. Each drawn figure is the committed solve
* of doc/inductance.md rounded up, and make layout fails when a solve exceeds its figure
* here or when the drawing has changed since the solve.

* switch emitter straps, via stacks and ground vias, the three devices together
.param lstrap_switch = 3.2p

* stage-1 wires: in1 riser, e1 tab and stack, out1 rise
.param lwire_in1 = 5.6p
.param lwire_e1 = 0.3p
.param lwire_out1 = 5.8p

* stage-2 wires: in2 riser, out2 rise
.param lwire_in2 = 5.8p
.param lwire_out2 = 5.1p

* emitter strap of q3
.param lstrap_e2 = 0.8p

* cascode-base decoupling returns, the q4 base bar included in dret2
.param lstrap_dret1 = 1.5p
.param lstrap_dret2 = 0.6p

* feed decoupling returns of cf1, cf2 and rd2
.param lstrap_fret1 = 1.0p
.param lstrap_fret2 = 1.1p

* ground via at each shorted stub end, drawn in the top level
.param lvia_stub = 3p
