v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
T {iref} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=iref dir=in sim_pinnumber=1}
L 7 -100 -20 -80 -20 {}
T {trim0} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trim0 dir=in sim_pinnumber=2}
L 7 -100 20 -80 20 {}
T {trim1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=trim1 dir=in sim_pinnumber=3}
L 7 -100 60 -80 60 {}
T {trim2} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=trim2 dir=in sim_pinnumber=4}
L 7 80 -20 100 -20 {}
T {ibias1} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ibias1 dir=out sim_pinnumber=5}
L 7 80 20 100 20 {}
T {ibias2} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ibias2 dir=out sim_pinnumber=6}
L 7 0 -100 0 -80 {}
T {vcc} 5 -80 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vcc dir=inout sim_pinnumber=7}
L 7 0 100 0 80 {}
T {gnd} 5 65 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout sim_pinnumber=8}
L 7 80 60 100 60 {}
T {sleep} 75 54 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=sleep dir=out sim_pinnumber=9}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
