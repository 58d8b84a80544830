v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -30 60 30 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=sw dir=inout}
T {sw} 55 -16 0 1 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ctl dir=in}
T {ctl} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=gnd dir=inout}
T {gnd} -55 4 0 0 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 35 0 0 0.2 0.2 {hcenter=true}
