v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
B 4 -80 -40 80 40 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 100 -10 80 -10 {}
L 4 100 10 80 10 {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 40 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=clk dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=vctrl dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=vbn dir=out}
B 5 97.5 7.5 102.5 12.5 {name=vbp dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {clk} -75 -16 0 0 0.2 0.2 {}
T {vctrl} -75 4 0 0 0.2 0.2 {}
T {vbn} 75 -16 0 1 0.2 0.2 {}
T {vbp} 75 4 0 1 0.2 0.2 {}
T {vdd} -8 -38 0 0 0.2 0.2 {}
T {vss} -8 26 0 0 0.2 0.2 {}
T {@symname} -76 -64 0 0 0.3 0.3 {}
T {@name} -76 46 0 0 0.2 0.2 {}
