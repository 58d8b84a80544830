v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mref0..15: 16 units of 6.25 uA, vov about 0.3 V, long l for matching and low lambda} -40 1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MREF0 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1370 20 1350 {lab=iref}
C {lab_pin.sym} 20 1350 3 0 {name=l1 sig_type=std_logic lab=iref}
N 20 1430 20 1450 {lab=gnd}
C {lab_pin.sym} 20 1450 1 0 {name=l2 sig_type=std_logic lab=gnd}
N -20 1400 -40 1400 {lab=iref}
C {lab_pin.sym} -40 1400 0 0 {name=l3 sig_type=std_logic lab=iref}
N 20 1400 40 1400 {lab=gnd}
C {lab_pin.sym} 40 1400 2 0 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1400 0 0 {name=MREF1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 140 1370 140 1350 {lab=iref}
C {lab_pin.sym} 140 1350 3 0 {name=l5 sig_type=std_logic lab=iref}
N 140 1430 140 1450 {lab=gnd}
C {lab_pin.sym} 140 1450 1 0 {name=l6 sig_type=std_logic lab=gnd}
N 100 1400 80 1400 {lab=iref}
C {lab_pin.sym} 80 1400 0 0 {name=l7 sig_type=std_logic lab=iref}
N 140 1400 160 1400 {lab=gnd}
C {lab_pin.sym} 160 1400 2 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1400 0 0 {name=MREF2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 260 1370 260 1350 {lab=iref}
C {lab_pin.sym} 260 1350 3 0 {name=l9 sig_type=std_logic lab=iref}
N 260 1430 260 1450 {lab=gnd}
C {lab_pin.sym} 260 1450 1 0 {name=l10 sig_type=std_logic lab=gnd}
N 220 1400 200 1400 {lab=iref}
C {lab_pin.sym} 200 1400 0 0 {name=l11 sig_type=std_logic lab=iref}
N 260 1400 280 1400 {lab=gnd}
C {lab_pin.sym} 280 1400 2 0 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1400 0 0 {name=MREF3 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 380 1370 380 1350 {lab=iref}
C {lab_pin.sym} 380 1350 3 0 {name=l13 sig_type=std_logic lab=iref}
N 380 1430 380 1450 {lab=gnd}
C {lab_pin.sym} 380 1450 1 0 {name=l14 sig_type=std_logic lab=gnd}
N 340 1400 320 1400 {lab=iref}
C {lab_pin.sym} 320 1400 0 0 {name=l15 sig_type=std_logic lab=iref}
N 380 1400 400 1400 {lab=gnd}
C {lab_pin.sym} 400 1400 2 0 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1400 0 0 {name=MREF4 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 500 1370 500 1350 {lab=iref}
C {lab_pin.sym} 500 1350 3 0 {name=l17 sig_type=std_logic lab=iref}
N 500 1430 500 1450 {lab=gnd}
C {lab_pin.sym} 500 1450 1 0 {name=l18 sig_type=std_logic lab=gnd}
N 460 1400 440 1400 {lab=iref}
C {lab_pin.sym} 440 1400 0 0 {name=l19 sig_type=std_logic lab=iref}
N 500 1400 520 1400 {lab=gnd}
C {lab_pin.sym} 520 1400 2 0 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MREF5 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 620 1370 620 1350 {lab=iref}
C {lab_pin.sym} 620 1350 3 0 {name=l21 sig_type=std_logic lab=iref}
N 620 1430 620 1450 {lab=gnd}
C {lab_pin.sym} 620 1450 1 0 {name=l22 sig_type=std_logic lab=gnd}
N 580 1400 560 1400 {lab=iref}
C {lab_pin.sym} 560 1400 0 0 {name=l23 sig_type=std_logic lab=iref}
N 620 1400 640 1400 {lab=gnd}
C {lab_pin.sym} 640 1400 2 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1400 0 0 {name=MREF6 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 740 1370 740 1350 {lab=iref}
C {lab_pin.sym} 740 1350 3 0 {name=l25 sig_type=std_logic lab=iref}
N 740 1430 740 1450 {lab=gnd}
C {lab_pin.sym} 740 1450 1 0 {name=l26 sig_type=std_logic lab=gnd}
N 700 1400 680 1400 {lab=iref}
C {lab_pin.sym} 680 1400 0 0 {name=l27 sig_type=std_logic lab=iref}
N 740 1400 760 1400 {lab=gnd}
C {lab_pin.sym} 760 1400 2 0 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1400 0 0 {name=MREF7 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 860 1370 860 1350 {lab=iref}
C {lab_pin.sym} 860 1350 3 0 {name=l29 sig_type=std_logic lab=iref}
N 860 1430 860 1450 {lab=gnd}
C {lab_pin.sym} 860 1450 1 0 {name=l30 sig_type=std_logic lab=gnd}
N 820 1400 800 1400 {lab=iref}
C {lab_pin.sym} 800 1400 0 0 {name=l31 sig_type=std_logic lab=iref}
N 860 1400 880 1400 {lab=gnd}
C {lab_pin.sym} 880 1400 2 0 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1400 0 0 {name=MREF8 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 980 1370 980 1350 {lab=iref}
C {lab_pin.sym} 980 1350 3 0 {name=l33 sig_type=std_logic lab=iref}
N 980 1430 980 1450 {lab=gnd}
C {lab_pin.sym} 980 1450 1 0 {name=l34 sig_type=std_logic lab=gnd}
N 940 1400 920 1400 {lab=iref}
C {lab_pin.sym} 920 1400 0 0 {name=l35 sig_type=std_logic lab=iref}
N 980 1400 1000 1400 {lab=gnd}
C {lab_pin.sym} 1000 1400 2 0 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1400 0 0 {name=MREF9 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1100 1370 1100 1350 {lab=iref}
C {lab_pin.sym} 1100 1350 3 0 {name=l37 sig_type=std_logic lab=iref}
N 1100 1430 1100 1450 {lab=gnd}
C {lab_pin.sym} 1100 1450 1 0 {name=l38 sig_type=std_logic lab=gnd}
N 1060 1400 1040 1400 {lab=iref}
C {lab_pin.sym} 1040 1400 0 0 {name=l39 sig_type=std_logic lab=iref}
N 1100 1400 1120 1400 {lab=gnd}
C {lab_pin.sym} 1120 1400 2 0 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MREF10 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 1370 1220 1350 {lab=iref}
C {lab_pin.sym} 1220 1350 3 0 {name=l41 sig_type=std_logic lab=iref}
N 1220 1430 1220 1450 {lab=gnd}
C {lab_pin.sym} 1220 1450 1 0 {name=l42 sig_type=std_logic lab=gnd}
N 1180 1400 1160 1400 {lab=iref}
C {lab_pin.sym} 1160 1400 0 0 {name=l43 sig_type=std_logic lab=iref}
N 1220 1400 1240 1400 {lab=gnd}
C {lab_pin.sym} 1240 1400 2 0 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1400 0 0 {name=MREF11 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1340 1370 1340 1350 {lab=iref}
C {lab_pin.sym} 1340 1350 3 0 {name=l45 sig_type=std_logic lab=iref}
N 1340 1430 1340 1450 {lab=gnd}
C {lab_pin.sym} 1340 1450 1 0 {name=l46 sig_type=std_logic lab=gnd}
N 1300 1400 1280 1400 {lab=iref}
C {lab_pin.sym} 1280 1400 0 0 {name=l47 sig_type=std_logic lab=iref}
N 1340 1400 1360 1400 {lab=gnd}
C {lab_pin.sym} 1360 1400 2 0 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1400 0 0 {name=MREF12 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1460 1370 1460 1350 {lab=iref}
C {lab_pin.sym} 1460 1350 3 0 {name=l49 sig_type=std_logic lab=iref}
N 1460 1430 1460 1450 {lab=gnd}
C {lab_pin.sym} 1460 1450 1 0 {name=l50 sig_type=std_logic lab=gnd}
N 1420 1400 1400 1400 {lab=iref}
C {lab_pin.sym} 1400 1400 0 0 {name=l51 sig_type=std_logic lab=iref}
N 1460 1400 1480 1400 {lab=gnd}
C {lab_pin.sym} 1480 1400 2 0 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1400 0 0 {name=MREF13 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1580 1370 1580 1350 {lab=iref}
C {lab_pin.sym} 1580 1350 3 0 {name=l53 sig_type=std_logic lab=iref}
N 1580 1430 1580 1450 {lab=gnd}
C {lab_pin.sym} 1580 1450 1 0 {name=l54 sig_type=std_logic lab=gnd}
N 1540 1400 1520 1400 {lab=iref}
C {lab_pin.sym} 1520 1400 0 0 {name=l55 sig_type=std_logic lab=iref}
N 1580 1400 1600 1400 {lab=gnd}
C {lab_pin.sym} 1600 1400 2 0 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1400 0 0 {name=MREF14 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 1370 1700 1350 {lab=iref}
C {lab_pin.sym} 1700 1350 3 0 {name=l57 sig_type=std_logic lab=iref}
N 1700 1430 1700 1450 {lab=gnd}
C {lab_pin.sym} 1700 1450 1 0 {name=l58 sig_type=std_logic lab=gnd}
N 1660 1400 1640 1400 {lab=iref}
C {lab_pin.sym} 1640 1400 0 0 {name=l59 sig_type=std_logic lab=iref}
N 1700 1400 1720 1400 {lab=gnd}
C {lab_pin.sym} 1720 1400 2 0 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1400 0 0 {name=MREF15 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1820 1370 1820 1350 {lab=iref}
C {lab_pin.sym} 1820 1350 3 0 {name=l61 sig_type=std_logic lab=iref}
N 1820 1430 1820 1450 {lab=gnd}
C {lab_pin.sym} 1820 1450 1 0 {name=l62 sig_type=std_logic lab=gnd}
N 1780 1400 1760 1400 {lab=iref}
C {lab_pin.sym} 1760 1400 0 0 {name=l63 sig_type=std_logic lab=iref}
N 1820 1400 1840 1400 {lab=gnd}
C {lab_pin.sym} 1840 1400 2 0 {name=l64 sig_type=std_logic lab=gnd}
T {mfix0..7: 8 fixed units, 50 uA} -40 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MFIX0 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1070 20 1050 {lab=sink_fix}
C {lab_pin.sym} 20 1050 3 0 {name=l65 sig_type=std_logic lab=sink_fix}
N 20 1130 20 1150 {lab=gnd}
C {lab_pin.sym} 20 1150 1 0 {name=l66 sig_type=std_logic lab=gnd}
N -20 1100 -40 1100 {lab=iref}
C {lab_pin.sym} -40 1100 0 0 {name=l67 sig_type=std_logic lab=iref}
N 20 1100 40 1100 {lab=gnd}
C {lab_pin.sym} 40 1100 2 0 {name=l68 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1100 0 0 {name=MFIX1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 140 1070 140 1050 {lab=sink_fix}
C {lab_pin.sym} 140 1050 3 0 {name=l69 sig_type=std_logic lab=sink_fix}
N 140 1130 140 1150 {lab=gnd}
C {lab_pin.sym} 140 1150 1 0 {name=l70 sig_type=std_logic lab=gnd}
N 100 1100 80 1100 {lab=iref}
C {lab_pin.sym} 80 1100 0 0 {name=l71 sig_type=std_logic lab=iref}
N 140 1100 160 1100 {lab=gnd}
C {lab_pin.sym} 160 1100 2 0 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1100 0 0 {name=MFIX2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 260 1070 260 1050 {lab=sink_fix}
C {lab_pin.sym} 260 1050 3 0 {name=l73 sig_type=std_logic lab=sink_fix}
N 260 1130 260 1150 {lab=gnd}
C {lab_pin.sym} 260 1150 1 0 {name=l74 sig_type=std_logic lab=gnd}
N 220 1100 200 1100 {lab=iref}
C {lab_pin.sym} 200 1100 0 0 {name=l75 sig_type=std_logic lab=iref}
N 260 1100 280 1100 {lab=gnd}
C {lab_pin.sym} 280 1100 2 0 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1100 0 0 {name=MFIX3 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 380 1070 380 1050 {lab=sink_fix}
C {lab_pin.sym} 380 1050 3 0 {name=l77 sig_type=std_logic lab=sink_fix}
N 380 1130 380 1150 {lab=gnd}
C {lab_pin.sym} 380 1150 1 0 {name=l78 sig_type=std_logic lab=gnd}
N 340 1100 320 1100 {lab=iref}
C {lab_pin.sym} 320 1100 0 0 {name=l79 sig_type=std_logic lab=iref}
N 380 1100 400 1100 {lab=gnd}
C {lab_pin.sym} 400 1100 2 0 {name=l80 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1100 0 0 {name=MFIX4 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 500 1070 500 1050 {lab=sink_fix}
C {lab_pin.sym} 500 1050 3 0 {name=l81 sig_type=std_logic lab=sink_fix}
N 500 1130 500 1150 {lab=gnd}
C {lab_pin.sym} 500 1150 1 0 {name=l82 sig_type=std_logic lab=gnd}
N 460 1100 440 1100 {lab=iref}
C {lab_pin.sym} 440 1100 0 0 {name=l83 sig_type=std_logic lab=iref}
N 500 1100 520 1100 {lab=gnd}
C {lab_pin.sym} 520 1100 2 0 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=MFIX5 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 620 1070 620 1050 {lab=sink_fix}
C {lab_pin.sym} 620 1050 3 0 {name=l85 sig_type=std_logic lab=sink_fix}
N 620 1130 620 1150 {lab=gnd}
C {lab_pin.sym} 620 1150 1 0 {name=l86 sig_type=std_logic lab=gnd}
N 580 1100 560 1100 {lab=iref}
C {lab_pin.sym} 560 1100 0 0 {name=l87 sig_type=std_logic lab=iref}
N 620 1100 640 1100 {lab=gnd}
C {lab_pin.sym} 640 1100 2 0 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1100 0 0 {name=MFIX6 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 740 1070 740 1050 {lab=sink_fix}
C {lab_pin.sym} 740 1050 3 0 {name=l89 sig_type=std_logic lab=sink_fix}
N 740 1130 740 1150 {lab=gnd}
C {lab_pin.sym} 740 1150 1 0 {name=l90 sig_type=std_logic lab=gnd}
N 700 1100 680 1100 {lab=iref}
C {lab_pin.sym} 680 1100 0 0 {name=l91 sig_type=std_logic lab=iref}
N 740 1100 760 1100 {lab=gnd}
C {lab_pin.sym} 760 1100 2 0 {name=l92 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1100 0 0 {name=MFIX7 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 860 1070 860 1050 {lab=sink_fix}
C {lab_pin.sym} 860 1050 3 0 {name=l93 sig_type=std_logic lab=sink_fix}
N 860 1130 860 1150 {lab=gnd}
C {lab_pin.sym} 860 1150 1 0 {name=l94 sig_type=std_logic lab=gnd}
N 820 1100 800 1100 {lab=iref}
C {lab_pin.sym} 800 1100 0 0 {name=l95 sig_type=std_logic lab=iref}
N 860 1100 880 1100 {lab=gnd}
C {lab_pin.sym} 880 1100 2 0 {name=l96 sig_type=std_logic lab=gnd}
T {mbit0_0..1: 2 units on trim0} 1060 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1100 0 0 {name=MBIT0_0 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 1070 1120 1050 {lab=sink0}
C {lab_pin.sym} 1120 1050 3 0 {name=l97 sig_type=std_logic lab=sink0}
N 1120 1130 1120 1150 {lab=gnd}
C {lab_pin.sym} 1120 1150 1 0 {name=l98 sig_type=std_logic lab=gnd}
N 1080 1100 1060 1100 {lab=iref}
C {lab_pin.sym} 1060 1100 0 0 {name=l99 sig_type=std_logic lab=iref}
N 1120 1100 1140 1100 {lab=gnd}
C {lab_pin.sym} 1140 1100 2 0 {name=l100 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1100 0 0 {name=MBIT0_1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 1070 1240 1050 {lab=sink0}
C {lab_pin.sym} 1240 1050 3 0 {name=l101 sig_type=std_logic lab=sink0}
N 1240 1130 1240 1150 {lab=gnd}
C {lab_pin.sym} 1240 1150 1 0 {name=l102 sig_type=std_logic lab=gnd}
N 1200 1100 1180 1100 {lab=iref}
C {lab_pin.sym} 1180 1100 0 0 {name=l103 sig_type=std_logic lab=iref}
N 1240 1100 1260 1100 {lab=gnd}
C {lab_pin.sym} 1260 1100 2 0 {name=l104 sig_type=std_logic lab=gnd}
T {mbit1_0..3: 4 units on trim1} -40 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MBIT1_0 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 20 770 20 750 {lab=sink1}
C {lab_pin.sym} 20 750 3 0 {name=l105 sig_type=std_logic lab=sink1}
N 20 830 20 850 {lab=gnd}
C {lab_pin.sym} 20 850 1 0 {name=l106 sig_type=std_logic lab=gnd}
N -20 800 -40 800 {lab=iref}
C {lab_pin.sym} -40 800 0 0 {name=l107 sig_type=std_logic lab=iref}
N 20 800 40 800 {lab=gnd}
C {lab_pin.sym} 40 800 2 0 {name=l108 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 800 0 0 {name=MBIT1_1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 140 770 140 750 {lab=sink1}
C {lab_pin.sym} 140 750 3 0 {name=l109 sig_type=std_logic lab=sink1}
N 140 830 140 850 {lab=gnd}
C {lab_pin.sym} 140 850 1 0 {name=l110 sig_type=std_logic lab=gnd}
N 100 800 80 800 {lab=iref}
C {lab_pin.sym} 80 800 0 0 {name=l111 sig_type=std_logic lab=iref}
N 140 800 160 800 {lab=gnd}
C {lab_pin.sym} 160 800 2 0 {name=l112 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 800 0 0 {name=MBIT1_2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 260 770 260 750 {lab=sink1}
C {lab_pin.sym} 260 750 3 0 {name=l113 sig_type=std_logic lab=sink1}
N 260 830 260 850 {lab=gnd}
C {lab_pin.sym} 260 850 1 0 {name=l114 sig_type=std_logic lab=gnd}
N 220 800 200 800 {lab=iref}
C {lab_pin.sym} 200 800 0 0 {name=l115 sig_type=std_logic lab=iref}
N 260 800 280 800 {lab=gnd}
C {lab_pin.sym} 280 800 2 0 {name=l116 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 800 0 0 {name=MBIT1_3 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 380 770 380 750 {lab=sink1}
C {lab_pin.sym} 380 750 3 0 {name=l117 sig_type=std_logic lab=sink1}
N 380 830 380 850 {lab=gnd}
C {lab_pin.sym} 380 850 1 0 {name=l118 sig_type=std_logic lab=gnd}
N 340 800 320 800 {lab=iref}
C {lab_pin.sym} 320 800 0 0 {name=l119 sig_type=std_logic lab=iref}
N 380 800 400 800 {lab=gnd}
C {lab_pin.sym} 400 800 2 0 {name=l120 sig_type=std_logic lab=gnd}
T {mbit2_0..7: 8 units on trim2} 560 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MBIT2_0 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 620 770 620 750 {lab=sink2}
C {lab_pin.sym} 620 750 3 0 {name=l121 sig_type=std_logic lab=sink2}
N 620 830 620 850 {lab=gnd}
C {lab_pin.sym} 620 850 1 0 {name=l122 sig_type=std_logic lab=gnd}
N 580 800 560 800 {lab=iref}
C {lab_pin.sym} 560 800 0 0 {name=l123 sig_type=std_logic lab=iref}
N 620 800 640 800 {lab=gnd}
C {lab_pin.sym} 640 800 2 0 {name=l124 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=MBIT2_1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 740 770 740 750 {lab=sink2}
C {lab_pin.sym} 740 750 3 0 {name=l125 sig_type=std_logic lab=sink2}
N 740 830 740 850 {lab=gnd}
C {lab_pin.sym} 740 850 1 0 {name=l126 sig_type=std_logic lab=gnd}
N 700 800 680 800 {lab=iref}
C {lab_pin.sym} 680 800 0 0 {name=l127 sig_type=std_logic lab=iref}
N 740 800 760 800 {lab=gnd}
C {lab_pin.sym} 760 800 2 0 {name=l128 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=MBIT2_2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 860 770 860 750 {lab=sink2}
C {lab_pin.sym} 860 750 3 0 {name=l129 sig_type=std_logic lab=sink2}
N 860 830 860 850 {lab=gnd}
C {lab_pin.sym} 860 850 1 0 {name=l130 sig_type=std_logic lab=gnd}
N 820 800 800 800 {lab=iref}
C {lab_pin.sym} 800 800 0 0 {name=l131 sig_type=std_logic lab=iref}
N 860 800 880 800 {lab=gnd}
C {lab_pin.sym} 880 800 2 0 {name=l132 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=MBIT2_3 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 980 770 980 750 {lab=sink2}
C {lab_pin.sym} 980 750 3 0 {name=l133 sig_type=std_logic lab=sink2}
N 980 830 980 850 {lab=gnd}
C {lab_pin.sym} 980 850 1 0 {name=l134 sig_type=std_logic lab=gnd}
N 940 800 920 800 {lab=iref}
C {lab_pin.sym} 920 800 0 0 {name=l135 sig_type=std_logic lab=iref}
N 980 800 1000 800 {lab=gnd}
C {lab_pin.sym} 1000 800 2 0 {name=l136 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 800 0 0 {name=MBIT2_4 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1100 770 1100 750 {lab=sink2}
C {lab_pin.sym} 1100 750 3 0 {name=l137 sig_type=std_logic lab=sink2}
N 1100 830 1100 850 {lab=gnd}
C {lab_pin.sym} 1100 850 1 0 {name=l138 sig_type=std_logic lab=gnd}
N 1060 800 1040 800 {lab=iref}
C {lab_pin.sym} 1040 800 0 0 {name=l139 sig_type=std_logic lab=iref}
N 1100 800 1120 800 {lab=gnd}
C {lab_pin.sym} 1120 800 2 0 {name=l140 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MBIT2_5 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 770 1220 750 {lab=sink2}
C {lab_pin.sym} 1220 750 3 0 {name=l141 sig_type=std_logic lab=sink2}
N 1220 830 1220 850 {lab=gnd}
C {lab_pin.sym} 1220 850 1 0 {name=l142 sig_type=std_logic lab=gnd}
N 1180 800 1160 800 {lab=iref}
C {lab_pin.sym} 1160 800 0 0 {name=l143 sig_type=std_logic lab=iref}
N 1220 800 1240 800 {lab=gnd}
C {lab_pin.sym} 1240 800 2 0 {name=l144 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 800 0 0 {name=MBIT2_6 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1340 770 1340 750 {lab=sink2}
C {lab_pin.sym} 1340 750 3 0 {name=l145 sig_type=std_logic lab=sink2}
N 1340 830 1340 850 {lab=gnd}
C {lab_pin.sym} 1340 850 1 0 {name=l146 sig_type=std_logic lab=gnd}
N 1300 800 1280 800 {lab=iref}
C {lab_pin.sym} 1280 800 0 0 {name=l147 sig_type=std_logic lab=iref}
N 1340 800 1360 800 {lab=gnd}
C {lab_pin.sym} 1360 800 2 0 {name=l148 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 800 0 0 {name=MBIT2_7 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1460 770 1460 750 {lab=sink2}
C {lab_pin.sym} 1460 750 3 0 {name=l149 sig_type=std_logic lab=sink2}
N 1460 830 1460 850 {lab=gnd}
C {lab_pin.sym} 1460 850 1 0 {name=l150 sig_type=std_logic lab=gnd}
N 1420 800 1400 800 {lab=iref}
C {lab_pin.sym} 1400 800 0 0 {name=l151 sig_type=std_logic lab=iref}
N 1460 800 1480 800 {lab=gnd}
C {lab_pin.sym} 1480 800 2 0 {name=l152 sig_type=std_logic lab=gnd}
T {switches on the drain side, so the sinks have no source degeneration, 12.5 uA per um, under 50 mV} -40 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MSWFIX w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 20 470 20 450 {lab=pgate}
C {lab_pin.sym} 20 450 3 0 {name=l153 sig_type=std_logic lab=pgate}
N 20 530 20 550 {lab=sink_fix}
C {lab_pin.sym} 20 550 1 0 {name=l154 sig_type=std_logic lab=sink_fix}
N -20 500 -40 500 {lab=vcc}
C {lab_pin.sym} -40 500 0 0 {name=l155 sig_type=std_logic lab=vcc}
N 20 500 40 500 {lab=gnd}
C {lab_pin.sym} 40 500 2 0 {name=l156 sig_type=std_logic lab=gnd}
T {mswfix: always on, same drain voltage for the fixed sinks} 50 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MSW0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 420 470 420 450 {lab=pgate}
C {lab_pin.sym} 420 450 3 0 {name=l157 sig_type=std_logic lab=pgate}
N 420 530 420 550 {lab=sink0}
C {lab_pin.sym} 420 550 1 0 {name=l158 sig_type=std_logic lab=sink0}
N 380 500 360 500 {lab=trim0}
C {lab_pin.sym} 360 500 0 0 {name=l159 sig_type=std_logic lab=trim0}
N 420 500 440 500 {lab=gnd}
C {lab_pin.sym} 440 500 2 0 {name=l160 sig_type=std_logic lab=gnd}
T {msw0: 1u for 2 units} 450 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=MSW1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 820 470 820 450 {lab=pgate}
C {lab_pin.sym} 820 450 3 0 {name=l161 sig_type=std_logic lab=pgate}
N 820 530 820 550 {lab=sink1}
C {lab_pin.sym} 820 550 1 0 {name=l162 sig_type=std_logic lab=sink1}
N 780 500 760 500 {lab=trim1}
C {lab_pin.sym} 760 500 0 0 {name=l163 sig_type=std_logic lab=trim1}
N 820 500 840 500 {lab=gnd}
C {lab_pin.sym} 840 500 2 0 {name=l164 sig_type=std_logic lab=gnd}
T {msw1: 2u for 4 units} 850 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MSW2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 470 1220 450 {lab=pgate}
C {lab_pin.sym} 1220 450 3 0 {name=l165 sig_type=std_logic lab=pgate}
N 1220 530 1220 550 {lab=sink2}
C {lab_pin.sym} 1220 550 1 0 {name=l166 sig_type=std_logic lab=sink2}
N 1180 500 1160 500 {lab=trim2}
C {lab_pin.sym} 1160 500 0 0 {name=l167 sig_type=std_logic lab=trim2}
N 1220 500 1240 500 {lab=gnd}
C {lab_pin.sym} 1240 500 2 0 {name=l168 sig_type=std_logic lab=gnd}
T {msw2: 4u for 8 units} 1250 420 0 0 0.25 0.25 {}
T {mpd0..1: 2 half-units of 20u/2u, 50 uA each at code 4, vsg 1.2 to 1.4 V, large area for matching} -40 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPD0 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 20 170 20 150 {lab=vcc}
C {lab_pin.sym} 20 150 3 0 {name=l169 sig_type=std_logic lab=vcc}
N 20 230 20 250 {lab=pgate}
C {lab_pin.sym} 20 250 1 0 {name=l170 sig_type=std_logic lab=pgate}
N -20 200 -40 200 {lab=pgate}
C {lab_pin.sym} -40 200 0 0 {name=l171 sig_type=std_logic lab=pgate}
N 20 200 40 200 {lab=vcc}
C {lab_pin.sym} 40 200 2 0 {name=l172 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 200 0 0 {name=MPD1 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 140 170 140 150 {lab=vcc}
C {lab_pin.sym} 140 150 3 0 {name=l173 sig_type=std_logic lab=vcc}
N 140 230 140 250 {lab=pgate}
C {lab_pin.sym} 140 250 1 0 {name=l174 sig_type=std_logic lab=pgate}
N 100 200 80 200 {lab=pgate}
C {lab_pin.sym} 80 200 0 0 {name=l175 sig_type=std_logic lab=pgate}
N 140 200 160 200 {lab=vcc}
C {lab_pin.sym} 160 200 2 0 {name=l176 sig_type=std_logic lab=vcc}
T {mpa0..15: 16 half-units, ibias1 = 8 i_p, within 1% down to vsd 0.56 V, 1.37 V available at 2.375 V} -40 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MPA0 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -130 20 -150 {lab=vcc}
C {lab_pin.sym} 20 -150 3 0 {name=l177 sig_type=std_logic lab=vcc}
N 20 -70 20 -50 {lab=ibias1}
C {lab_pin.sym} 20 -50 1 0 {name=l178 sig_type=std_logic lab=ibias1}
N -20 -100 -40 -100 {lab=pgate}
C {lab_pin.sym} -40 -100 0 0 {name=l179 sig_type=std_logic lab=pgate}
N 20 -100 40 -100 {lab=vcc}
C {lab_pin.sym} 40 -100 2 0 {name=l180 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -100 0 0 {name=MPA1 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 140 -130 140 -150 {lab=vcc}
C {lab_pin.sym} 140 -150 3 0 {name=l181 sig_type=std_logic lab=vcc}
N 140 -70 140 -50 {lab=ibias1}
C {lab_pin.sym} 140 -50 1 0 {name=l182 sig_type=std_logic lab=ibias1}
N 100 -100 80 -100 {lab=pgate}
C {lab_pin.sym} 80 -100 0 0 {name=l183 sig_type=std_logic lab=pgate}
N 140 -100 160 -100 {lab=vcc}
C {lab_pin.sym} 160 -100 2 0 {name=l184 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -100 0 0 {name=MPA2 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 260 -130 260 -150 {lab=vcc}
C {lab_pin.sym} 260 -150 3 0 {name=l185 sig_type=std_logic lab=vcc}
N 260 -70 260 -50 {lab=ibias1}
C {lab_pin.sym} 260 -50 1 0 {name=l186 sig_type=std_logic lab=ibias1}
N 220 -100 200 -100 {lab=pgate}
C {lab_pin.sym} 200 -100 0 0 {name=l187 sig_type=std_logic lab=pgate}
N 260 -100 280 -100 {lab=vcc}
C {lab_pin.sym} 280 -100 2 0 {name=l188 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -100 0 0 {name=MPA3 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 380 -130 380 -150 {lab=vcc}
C {lab_pin.sym} 380 -150 3 0 {name=l189 sig_type=std_logic lab=vcc}
N 380 -70 380 -50 {lab=ibias1}
C {lab_pin.sym} 380 -50 1 0 {name=l190 sig_type=std_logic lab=ibias1}
N 340 -100 320 -100 {lab=pgate}
C {lab_pin.sym} 320 -100 0 0 {name=l191 sig_type=std_logic lab=pgate}
N 380 -100 400 -100 {lab=vcc}
C {lab_pin.sym} 400 -100 2 0 {name=l192 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -100 0 0 {name=MPA4 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 500 -130 500 -150 {lab=vcc}
C {lab_pin.sym} 500 -150 3 0 {name=l193 sig_type=std_logic lab=vcc}
N 500 -70 500 -50 {lab=ibias1}
C {lab_pin.sym} 500 -50 1 0 {name=l194 sig_type=std_logic lab=ibias1}
N 460 -100 440 -100 {lab=pgate}
C {lab_pin.sym} 440 -100 0 0 {name=l195 sig_type=std_logic lab=pgate}
N 500 -100 520 -100 {lab=vcc}
C {lab_pin.sym} 520 -100 2 0 {name=l196 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MPA5 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 620 -130 620 -150 {lab=vcc}
C {lab_pin.sym} 620 -150 3 0 {name=l197 sig_type=std_logic lab=vcc}
N 620 -70 620 -50 {lab=ibias1}
C {lab_pin.sym} 620 -50 1 0 {name=l198 sig_type=std_logic lab=ibias1}
N 580 -100 560 -100 {lab=pgate}
C {lab_pin.sym} 560 -100 0 0 {name=l199 sig_type=std_logic lab=pgate}
N 620 -100 640 -100 {lab=vcc}
C {lab_pin.sym} 640 -100 2 0 {name=l200 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -100 0 0 {name=MPA6 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 740 -130 740 -150 {lab=vcc}
C {lab_pin.sym} 740 -150 3 0 {name=l201 sig_type=std_logic lab=vcc}
N 740 -70 740 -50 {lab=ibias1}
C {lab_pin.sym} 740 -50 1 0 {name=l202 sig_type=std_logic lab=ibias1}
N 700 -100 680 -100 {lab=pgate}
C {lab_pin.sym} 680 -100 0 0 {name=l203 sig_type=std_logic lab=pgate}
N 740 -100 760 -100 {lab=vcc}
C {lab_pin.sym} 760 -100 2 0 {name=l204 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -100 0 0 {name=MPA7 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 860 -130 860 -150 {lab=vcc}
C {lab_pin.sym} 860 -150 3 0 {name=l205 sig_type=std_logic lab=vcc}
N 860 -70 860 -50 {lab=ibias1}
C {lab_pin.sym} 860 -50 1 0 {name=l206 sig_type=std_logic lab=ibias1}
N 820 -100 800 -100 {lab=pgate}
C {lab_pin.sym} 800 -100 0 0 {name=l207 sig_type=std_logic lab=pgate}
N 860 -100 880 -100 {lab=vcc}
C {lab_pin.sym} 880 -100 2 0 {name=l208 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -100 0 0 {name=MPA8 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 980 -130 980 -150 {lab=vcc}
C {lab_pin.sym} 980 -150 3 0 {name=l209 sig_type=std_logic lab=vcc}
N 980 -70 980 -50 {lab=ibias1}
C {lab_pin.sym} 980 -50 1 0 {name=l210 sig_type=std_logic lab=ibias1}
N 940 -100 920 -100 {lab=pgate}
C {lab_pin.sym} 920 -100 0 0 {name=l211 sig_type=std_logic lab=pgate}
N 980 -100 1000 -100 {lab=vcc}
C {lab_pin.sym} 1000 -100 2 0 {name=l212 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -100 0 0 {name=MPA9 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1100 -130 1100 -150 {lab=vcc}
C {lab_pin.sym} 1100 -150 3 0 {name=l213 sig_type=std_logic lab=vcc}
N 1100 -70 1100 -50 {lab=ibias1}
C {lab_pin.sym} 1100 -50 1 0 {name=l214 sig_type=std_logic lab=ibias1}
N 1060 -100 1040 -100 {lab=pgate}
C {lab_pin.sym} 1040 -100 0 0 {name=l215 sig_type=std_logic lab=pgate}
N 1100 -100 1120 -100 {lab=vcc}
C {lab_pin.sym} 1120 -100 2 0 {name=l216 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=MPA10 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 -130 1220 -150 {lab=vcc}
C {lab_pin.sym} 1220 -150 3 0 {name=l217 sig_type=std_logic lab=vcc}
N 1220 -70 1220 -50 {lab=ibias1}
C {lab_pin.sym} 1220 -50 1 0 {name=l218 sig_type=std_logic lab=ibias1}
N 1180 -100 1160 -100 {lab=pgate}
C {lab_pin.sym} 1160 -100 0 0 {name=l219 sig_type=std_logic lab=pgate}
N 1220 -100 1240 -100 {lab=vcc}
C {lab_pin.sym} 1240 -100 2 0 {name=l220 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -100 0 0 {name=MPA11 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1340 -130 1340 -150 {lab=vcc}
C {lab_pin.sym} 1340 -150 3 0 {name=l221 sig_type=std_logic lab=vcc}
N 1340 -70 1340 -50 {lab=ibias1}
C {lab_pin.sym} 1340 -50 1 0 {name=l222 sig_type=std_logic lab=ibias1}
N 1300 -100 1280 -100 {lab=pgate}
C {lab_pin.sym} 1280 -100 0 0 {name=l223 sig_type=std_logic lab=pgate}
N 1340 -100 1360 -100 {lab=vcc}
C {lab_pin.sym} 1360 -100 2 0 {name=l224 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -100 0 0 {name=MPA12 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1460 -130 1460 -150 {lab=vcc}
C {lab_pin.sym} 1460 -150 3 0 {name=l225 sig_type=std_logic lab=vcc}
N 1460 -70 1460 -50 {lab=ibias1}
C {lab_pin.sym} 1460 -50 1 0 {name=l226 sig_type=std_logic lab=ibias1}
N 1420 -100 1400 -100 {lab=pgate}
C {lab_pin.sym} 1400 -100 0 0 {name=l227 sig_type=std_logic lab=pgate}
N 1460 -100 1480 -100 {lab=vcc}
C {lab_pin.sym} 1480 -100 2 0 {name=l228 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -100 0 0 {name=MPA13 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1580 -130 1580 -150 {lab=vcc}
C {lab_pin.sym} 1580 -150 3 0 {name=l229 sig_type=std_logic lab=vcc}
N 1580 -70 1580 -50 {lab=ibias1}
C {lab_pin.sym} 1580 -50 1 0 {name=l230 sig_type=std_logic lab=ibias1}
N 1540 -100 1520 -100 {lab=pgate}
C {lab_pin.sym} 1520 -100 0 0 {name=l231 sig_type=std_logic lab=pgate}
N 1580 -100 1600 -100 {lab=vcc}
C {lab_pin.sym} 1600 -100 2 0 {name=l232 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -100 0 0 {name=MPA14 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 -130 1700 -150 {lab=vcc}
C {lab_pin.sym} 1700 -150 3 0 {name=l233 sig_type=std_logic lab=vcc}
N 1700 -70 1700 -50 {lab=ibias1}
C {lab_pin.sym} 1700 -50 1 0 {name=l234 sig_type=std_logic lab=ibias1}
N 1660 -100 1640 -100 {lab=pgate}
C {lab_pin.sym} 1640 -100 0 0 {name=l235 sig_type=std_logic lab=pgate}
N 1700 -100 1720 -100 {lab=vcc}
C {lab_pin.sym} 1720 -100 2 0 {name=l236 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=MPA15 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1820 -130 1820 -150 {lab=vcc}
C {lab_pin.sym} 1820 -150 3 0 {name=l237 sig_type=std_logic lab=vcc}
N 1820 -70 1820 -50 {lab=ibias1}
C {lab_pin.sym} 1820 -50 1 0 {name=l238 sig_type=std_logic lab=ibias1}
N 1780 -100 1760 -100 {lab=pgate}
C {lab_pin.sym} 1760 -100 0 0 {name=l239 sig_type=std_logic lab=pgate}
N 1820 -100 1840 -100 {lab=vcc}
C {lab_pin.sym} 1840 -100 2 0 {name=l240 sig_type=std_logic lab=vcc}
T {mpb0..12: 13 half-units, ibias2 = 6.5 i_p} -40 -510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPB0 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -430 20 -450 {lab=vcc}
C {lab_pin.sym} 20 -450 3 0 {name=l241 sig_type=std_logic lab=vcc}
N 20 -370 20 -350 {lab=ibias2}
C {lab_pin.sym} 20 -350 1 0 {name=l242 sig_type=std_logic lab=ibias2}
N -20 -400 -40 -400 {lab=pgate}
C {lab_pin.sym} -40 -400 0 0 {name=l243 sig_type=std_logic lab=pgate}
N 20 -400 40 -400 {lab=vcc}
C {lab_pin.sym} 40 -400 2 0 {name=l244 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -400 0 0 {name=MPB1 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 140 -430 140 -450 {lab=vcc}
C {lab_pin.sym} 140 -450 3 0 {name=l245 sig_type=std_logic lab=vcc}
N 140 -370 140 -350 {lab=ibias2}
C {lab_pin.sym} 140 -350 1 0 {name=l246 sig_type=std_logic lab=ibias2}
N 100 -400 80 -400 {lab=pgate}
C {lab_pin.sym} 80 -400 0 0 {name=l247 sig_type=std_logic lab=pgate}
N 140 -400 160 -400 {lab=vcc}
C {lab_pin.sym} 160 -400 2 0 {name=l248 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -400 0 0 {name=MPB2 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 260 -430 260 -450 {lab=vcc}
C {lab_pin.sym} 260 -450 3 0 {name=l249 sig_type=std_logic lab=vcc}
N 260 -370 260 -350 {lab=ibias2}
C {lab_pin.sym} 260 -350 1 0 {name=l250 sig_type=std_logic lab=ibias2}
N 220 -400 200 -400 {lab=pgate}
C {lab_pin.sym} 200 -400 0 0 {name=l251 sig_type=std_logic lab=pgate}
N 260 -400 280 -400 {lab=vcc}
C {lab_pin.sym} 280 -400 2 0 {name=l252 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -400 0 0 {name=MPB3 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 380 -430 380 -450 {lab=vcc}
C {lab_pin.sym} 380 -450 3 0 {name=l253 sig_type=std_logic lab=vcc}
N 380 -370 380 -350 {lab=ibias2}
C {lab_pin.sym} 380 -350 1 0 {name=l254 sig_type=std_logic lab=ibias2}
N 340 -400 320 -400 {lab=pgate}
C {lab_pin.sym} 320 -400 0 0 {name=l255 sig_type=std_logic lab=pgate}
N 380 -400 400 -400 {lab=vcc}
C {lab_pin.sym} 400 -400 2 0 {name=l256 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -400 0 0 {name=MPB4 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 500 -430 500 -450 {lab=vcc}
C {lab_pin.sym} 500 -450 3 0 {name=l257 sig_type=std_logic lab=vcc}
N 500 -370 500 -350 {lab=ibias2}
C {lab_pin.sym} 500 -350 1 0 {name=l258 sig_type=std_logic lab=ibias2}
N 460 -400 440 -400 {lab=pgate}
C {lab_pin.sym} 440 -400 0 0 {name=l259 sig_type=std_logic lab=pgate}
N 500 -400 520 -400 {lab=vcc}
C {lab_pin.sym} 520 -400 2 0 {name=l260 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MPB5 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 620 -430 620 -450 {lab=vcc}
C {lab_pin.sym} 620 -450 3 0 {name=l261 sig_type=std_logic lab=vcc}
N 620 -370 620 -350 {lab=ibias2}
C {lab_pin.sym} 620 -350 1 0 {name=l262 sig_type=std_logic lab=ibias2}
N 580 -400 560 -400 {lab=pgate}
C {lab_pin.sym} 560 -400 0 0 {name=l263 sig_type=std_logic lab=pgate}
N 620 -400 640 -400 {lab=vcc}
C {lab_pin.sym} 640 -400 2 0 {name=l264 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -400 0 0 {name=MPB6 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 740 -430 740 -450 {lab=vcc}
C {lab_pin.sym} 740 -450 3 0 {name=l265 sig_type=std_logic lab=vcc}
N 740 -370 740 -350 {lab=ibias2}
C {lab_pin.sym} 740 -350 1 0 {name=l266 sig_type=std_logic lab=ibias2}
N 700 -400 680 -400 {lab=pgate}
C {lab_pin.sym} 680 -400 0 0 {name=l267 sig_type=std_logic lab=pgate}
N 740 -400 760 -400 {lab=vcc}
C {lab_pin.sym} 760 -400 2 0 {name=l268 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -400 0 0 {name=MPB7 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 860 -430 860 -450 {lab=vcc}
C {lab_pin.sym} 860 -450 3 0 {name=l269 sig_type=std_logic lab=vcc}
N 860 -370 860 -350 {lab=ibias2}
C {lab_pin.sym} 860 -350 1 0 {name=l270 sig_type=std_logic lab=ibias2}
N 820 -400 800 -400 {lab=pgate}
C {lab_pin.sym} 800 -400 0 0 {name=l271 sig_type=std_logic lab=pgate}
N 860 -400 880 -400 {lab=vcc}
C {lab_pin.sym} 880 -400 2 0 {name=l272 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -400 0 0 {name=MPB8 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 980 -430 980 -450 {lab=vcc}
C {lab_pin.sym} 980 -450 3 0 {name=l273 sig_type=std_logic lab=vcc}
N 980 -370 980 -350 {lab=ibias2}
C {lab_pin.sym} 980 -350 1 0 {name=l274 sig_type=std_logic lab=ibias2}
N 940 -400 920 -400 {lab=pgate}
C {lab_pin.sym} 920 -400 0 0 {name=l275 sig_type=std_logic lab=pgate}
N 980 -400 1000 -400 {lab=vcc}
C {lab_pin.sym} 1000 -400 2 0 {name=l276 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -400 0 0 {name=MPB9 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1100 -430 1100 -450 {lab=vcc}
C {lab_pin.sym} 1100 -450 3 0 {name=l277 sig_type=std_logic lab=vcc}
N 1100 -370 1100 -350 {lab=ibias2}
C {lab_pin.sym} 1100 -350 1 0 {name=l278 sig_type=std_logic lab=ibias2}
N 1060 -400 1040 -400 {lab=pgate}
C {lab_pin.sym} 1040 -400 0 0 {name=l279 sig_type=std_logic lab=pgate}
N 1100 -400 1120 -400 {lab=vcc}
C {lab_pin.sym} 1120 -400 2 0 {name=l280 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MPB10 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 -430 1220 -450 {lab=vcc}
C {lab_pin.sym} 1220 -450 3 0 {name=l281 sig_type=std_logic lab=vcc}
N 1220 -370 1220 -350 {lab=ibias2}
C {lab_pin.sym} 1220 -350 1 0 {name=l282 sig_type=std_logic lab=ibias2}
N 1180 -400 1160 -400 {lab=pgate}
C {lab_pin.sym} 1160 -400 0 0 {name=l283 sig_type=std_logic lab=pgate}
N 1220 -400 1240 -400 {lab=vcc}
C {lab_pin.sym} 1240 -400 2 0 {name=l284 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -400 0 0 {name=MPB11 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1340 -430 1340 -450 {lab=vcc}
C {lab_pin.sym} 1340 -450 3 0 {name=l285 sig_type=std_logic lab=vcc}
N 1340 -370 1340 -350 {lab=ibias2}
C {lab_pin.sym} 1340 -350 1 0 {name=l286 sig_type=std_logic lab=ibias2}
N 1300 -400 1280 -400 {lab=pgate}
C {lab_pin.sym} 1280 -400 0 0 {name=l287 sig_type=std_logic lab=pgate}
N 1340 -400 1360 -400 {lab=vcc}
C {lab_pin.sym} 1360 -400 2 0 {name=l288 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -400 0 0 {name=MPB12 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1460 -430 1460 -450 {lab=vcc}
C {lab_pin.sym} 1460 -450 3 0 {name=l289 sig_type=std_logic lab=vcc}
N 1460 -370 1460 -350 {lab=ibias2}
C {lab_pin.sym} 1460 -350 1 0 {name=l290 sig_type=std_logic lab=ibias2}
N 1420 -400 1400 -400 {lab=pgate}
C {lab_pin.sym} 1400 -400 0 0 {name=l291 sig_type=std_logic lab=pgate}
N 1460 -400 1480 -400 {lab=vcc}
C {lab_pin.sym} 1480 -400 2 0 {name=l292 sig_type=std_logic lab=vcc}
C {ipin.sym} -300 -700 0 0 {name=p1 lab=iref}
N -300 -700 -260 -700 {lab=iref}
C {lab_pin.sym} -260 -700 2 0 {name=l293 sig_type=std_logic lab=iref}
C {ipin.sym} -300 -660 0 0 {name=p2 lab=trim0}
N -300 -660 -260 -660 {lab=trim0}
C {lab_pin.sym} -260 -660 2 0 {name=l294 sig_type=std_logic lab=trim0}
C {ipin.sym} -300 -620 0 0 {name=p3 lab=trim1}
N -300 -620 -260 -620 {lab=trim1}
C {lab_pin.sym} -260 -620 2 0 {name=l295 sig_type=std_logic lab=trim1}
C {ipin.sym} -300 -580 0 0 {name=p4 lab=trim2}
N -300 -580 -260 -580 {lab=trim2}
C {lab_pin.sym} -260 -580 2 0 {name=l296 sig_type=std_logic lab=trim2}
C {opin.sym} -300 -540 0 0 {name=p5 lab=ibias1}
N -300 -540 -260 -540 {lab=ibias1}
C {lab_pin.sym} -260 -540 2 0 {name=l297 sig_type=std_logic lab=ibias1}
C {opin.sym} -300 -500 0 0 {name=p6 lab=ibias2}
N -300 -500 -260 -500 {lab=ibias2}
C {lab_pin.sym} -260 -500 2 0 {name=l298 sig_type=std_logic lab=ibias2}
C {iopin.sym} -300 -460 0 0 {name=p7 lab=vcc}
N -300 -460 -260 -460 {lab=vcc}
C {lab_pin.sym} -260 -460 2 0 {name=l299 sig_type=std_logic lab=vcc}
C {iopin.sym} -300 -420 0 0 {name=p8 lab=gnd}
N -300 -420 -260 -420 {lab=gnd}
C {lab_pin.sym} -260 -420 2 0 {name=l300 sig_type=std_logic lab=gnd}
