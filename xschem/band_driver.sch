v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP1
l=0.45u
w=16u
ng=2
m=1
as=5.44p
ad=3.04p
ps=33.36u
pd=16.76u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 -130 20 -150 {lab=vcc}
C {lab_pin.sym} 20 -150 1 0 {name=l2 sig_type=std_logic lab=vcc}
N 20 -70 20 -50 {lab=band_inverted}
C {lab_pin.sym} 20 -50 3 0 {name=l4 sig_type=std_logic lab=band_inverted}
N -20 -100 -50 -100 {lab=band}
C {lab_pin.sym} -50 -100 0 0 {name=l6 sig_type=std_logic lab=band}
N 20 -100 50 -100 {lab=vcc}
C {lab_pin.sym} 50 -100 2 0 {name=l8 sig_type=std_logic lab=vcc}
T {16u: swings the mp2 gate in 0.5 ns} 70 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1
l=0.45u
w=8u
ng=1
m=1
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 70 20 50 {lab=band_inverted}
C {lab_pin.sym} 20 50 1 0 {name=l12 sig_type=std_logic lab=band_inverted}
N 20 130 20 150 {lab=gnd}
C {lab_pin.sym} 20 150 3 0 {name=l14 sig_type=std_logic lab=gnd}
N -20 100 -50 100 {lab=band}
C {lab_pin.sym} -50 100 0 0 {name=l16 sig_type=std_logic lab=band}
N 20 100 50 100 {lab=gnd}
C {lab_pin.sym} 50 100 2 0 {name=l18 sig_type=std_logic lab=gnd}
T {half of mp1 for a mid-rail trip} 70 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MP2
l=0.45u
w=400u
ng=40
m=1
as=79p
ad=76p
ps=435.8u
pd=415.2u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
N 520 -130 520 -150 {lab=vcc}
C {lab_pin.sym} 520 -150 1 0 {name=l22 sig_type=std_logic lab=vcc}
N 520 -70 520 -50 {lab=feed}
C {lab_pin.sym} 520 -50 3 0 {name=l24 sig_type=std_logic lab=feed}
N 480 -100 450 -100 {lab=band_inverted}
C {lab_pin.sym} 450 -100 0 0 {name=l26 sig_type=std_logic lab=band_inverted}
N 520 -100 550 -100 {lab=vcc}
C {lab_pin.sym} 550 -100 2 0 {name=l28 sig_type=std_logic lab=vcc}
T {400u: 80 mV drop at 4.5 mA} 570 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MN2
l=0.45u
w=10u
ng=2
m=1
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
N 520 70 520 50 {lab=feed}
C {lab_pin.sym} 520 50 1 0 {name=l32 sig_type=std_logic lab=feed}
N 520 130 520 150 {lab=gnd}
C {lab_pin.sym} 520 150 3 0 {name=l34 sig_type=std_logic lab=gnd}
N 480 100 450 100 {lab=band_inverted}
C {lab_pin.sym} 450 100 0 0 {name=l36 sig_type=std_logic lab=band_inverted}
N 520 100 550 100 {lab=gnd}
C {lab_pin.sym} 550 100 2 0 {name=l38 sig_type=std_logic lab=gnd}
T {10u: pulls the base charge out at turn-off} 570 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RB
w=10e-6
l=14.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 900 -30 900 -50 {lab=feed}
C {lab_pin.sym} 900 -50 1 0 {name=l42 sig_type=std_logic lab=feed}
N 900 30 900 50 {lab=drive}
C {lab_pin.sym} 900 50 3 0 {name=l44 sig_type=std_logic lab=drive}
T {385 ohm: 1.23 mA a base at typ, enough to hold isolation; more costs supply power at iref 110 uA} 940 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CD
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
N 1200 -30 1200 -50 {lab=drive}
C {lab_pin.sym} 1200 -50 1 0 {name=l48 sig_type=std_logic lab=drive}
N 1200 30 1200 50 {lab=gnd}
C {lab_pin.sym} 1200 50 3 0 {name=l50 sig_type=std_logic lab=gnd}
T {0.6 pF: 2 ohm at 140 GHz grounds the choke end} 1240 -40 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p_band lab=band}
C {opin.sym} -300 -260 0 1 {name=p_drive lab=drive}
C {iopin.sym} -300 -220 0 1 {name=p_vcc lab=vcc}
C {iopin.sym} -300 -180 0 1 {name=p_gnd lab=gnd}
N -300 -300 -240 -300 {lab=band}
C {lab_pin.sym} -240 -300 2 0 {name=l57 sig_type=std_logic lab=band}
N -300 -260 -240 -260 {lab=drive}
C {lab_pin.sym} -240 -260 2 0 {name=l59 sig_type=std_logic lab=drive}
N -300 -220 -240 -220 {lab=vcc}
C {lab_pin.sym} -240 -220 2 0 {name=l61 sig_type=std_logic lab=vcc}
N -300 -180 -240 -180 {lab=gnd}
C {lab_pin.sym} -240 -180 2 0 {name=l63 sig_type=std_logic lab=gnd}
