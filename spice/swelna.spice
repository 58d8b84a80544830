* swelna top level: networks, lines and the four leaf cells
*
* Lines are lumped (tline). The estimated wire loads (2 fF on each RF node of a cell that is not
* drawn yet) and the estimated strap and via inductances stay here, because Magic extracts no
* inductance and the cells are not drawn yet.

.subckt swelna rfin rfout band trim0 trim1 trim2 iref vcc gnd
+ tsh=0.695p cin=130f tin=0.114p te1=0.0552p
+ t5=0.574p cb=450f t6=1.82p t9=0.952p t11=0.962p c11=30.2f
+ t8=0.933p t7=1.91p cout=295f
+ zsh=50 zin=50 ze1=50 z5=50 z6=50 z9=50 z11=50 z8=50 z7=50

* input network
xlsh rfin gnd gnd tline z0={zsh} td={tsh}
xcin rfin nin cap_cmim w={sqrt(cin/1.5e-3)} l={sqrt(cin/1.5e-3)}
xlin nin in1 gnd tline z0={zin} td={tin}
xle1 e1 gnd gnd tline z0={ze1} td={te1}

* interstage network
xl5 out1 feed1 gnd tline z0={z5} td={t5}
xcb out1 ny cap_cmim w={sqrt(cb/1.5e-3)} l={sqrt(cb/1.5e-3)}
xl6 ny x gnd tline z0={z6} td={t6}
xl9 x gnd gnd tline z0={z9} td={t9}
xl11 x gnd gnd tline z0={z11} td={t11}
xc11 out1 in2 cap_cmim w={sqrt(c11/1.5e-3)} l={sqrt(c11/1.5e-3)}

* switch and its drive
lsw x sw 3p
xsw sw ctl gnd band_switch
xl10 drive ctl gnd tline z0=60 td=1.786p
xdrv band drive vcc gnd band_driver

* output network
xl8 out2 feed2 gnd tline z0={z8} td={t8}
xl7 out2 no gnd tline z0={z7} td={t7}
xcout no rfout cap_cmim w={sqrt(cout/1.5e-3)} l={sqrt(cout/1.5e-3)}

* core and bias
xcore vcc gnd in1 e1 out1 in2 e2 out2 feed1 feed2 ibias1 ibias2 dret1 dret2 sleep lna_core
xtrim iref trim0 trim1 trim2 ibias1 ibias2 vcc gnd sleep bias_trim
le2 e2 gnd 3p
ldret1 dret1 gnd 3p
ldret2 dret2 gnd 3p

* estimated wire loads
cw1 in1 gnd 2f
cw2 e1 gnd 2f
cw3 out1 gnd 2f
cw4 in2 gnd 2f
cw5 e2 gnd 2f
cw6 out2 gnd 2f
cw7 sw gnd 2f
cw8 ctl gnd 2f
.ends swelna
