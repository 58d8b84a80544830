v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10
}
N 20 -30 20 -60 {lab=gnd}
C {lab_pin.sym} 20 -60 1 0 {name=l2 sig_type=std_logic lab=gnd}
N -20 0 -60 0 {lab=ctl}
C {lab_pin.sym} -60 0 0 0 {name=l4 sig_type=std_logic lab=ctl}
N 20 30 20 60 {lab=sw}
C {lab_pin.sym} 20 60 3 0 {name=l6 sig_type=std_logic lab=sw}
N 20 0 60 0 {lab=gnd}
C {lab_pin.sym} 60 0 2 0 {name=l8 sig_type=std_logic lab=gnd}
T {nx 10, largest unit: lowest re + rcx} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10
}
N 320 -30 320 -60 {lab=gnd}
C {lab_pin.sym} 320 -60 1 0 {name=l12 sig_type=std_logic lab=gnd}
N 280 0 240 0 {lab=ctl}
C {lab_pin.sym} 240 0 0 0 {name=l14 sig_type=std_logic lab=ctl}
N 320 30 320 60 {lab=sw}
C {lab_pin.sym} 320 60 3 0 {name=l16 sig_type=std_logic lab=sw}
N 320 0 360 0 {lab=gnd}
C {lab_pin.sym} 360 0 2 0 {name=l18 sig_type=std_logic lab=gnd}
T {nx 10, largest unit: lowest re + rcx} 370 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=10
}
N 620 -30 620 -60 {lab=gnd}
C {lab_pin.sym} 620 -60 1 0 {name=l22 sig_type=std_logic lab=gnd}
N 580 0 540 0 {lab=ctl}
C {lab_pin.sym} 540 0 0 0 {name=l24 sig_type=std_logic lab=ctl}
N 620 30 620 60 {lab=sw}
C {lab_pin.sym} 620 60 3 0 {name=l26 sig_type=std_logic lab=sw}
N 620 0 660 0 {lab=gnd}
C {lab_pin.sym} 660 0 2 0 {name=l28 sig_type=std_logic lab=gnd}
T {nx 10, largest unit: lowest re + rcx} 670 -60 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 1 {name=p_sw lab=sw}
C {ipin.sym} -200 -160 0 0 {name=p_ctl lab=ctl}
C {iopin.sym} -200 -120 0 1 {name=p_gnd lab=gnd}
N -200 -200 -140 -200 {lab=sw}
C {lab_pin.sym} -140 -200 2 0 {name=l34 sig_type=std_logic lab=sw}
N -200 -160 -140 -160 {lab=ctl}
C {lab_pin.sym} -140 -160 2 0 {name=l36 sig_type=std_logic lab=ctl}
N -200 -120 -140 -120 {lab=gnd}
C {lab_pin.sym} -140 -120 2 0 {name=l38 sig_type=std_logic lab=gnd}
