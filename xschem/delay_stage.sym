v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
B 4 -80 -50 80 50 {}
L 4 -100 -20 -80 -20 {}
L 4 100 -10 80 -10 {}
L 4 100 10 80 10 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 0 -70 0 -50 {}
L 4 0 70 0 50 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=out dir=out}
B 5 97.5 7.5 102.5 12.5 {name=tap dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vbp dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {in} -75 -26 0 0 0.2 0.2 {}
T {out} 75 -16 0 1 0.2 0.2 {}
T {tap} 75 4 0 1 0.2 0.2 {}
T {vbn} -75 -6 0 0 0.2 0.2 {}
T {vbp} -75 14 0 0 0.2 0.2 {}
T {vdd} -8 -48 0 0 0.2 0.2 {}
T {vss} -8 36 0 0 0.2 0.2 {}
T {@symname} -76 -74 0 0 0.3 0.3 {}
T {@name} -76 56 0 0 0.2 0.2 {}
