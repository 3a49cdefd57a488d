v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
B 4 -80 -190 80 190 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 100 -160 80 -160 {}
L 4 100 -140 80 -140 {}
L 4 100 -120 80 -120 {}
L 4 100 -100 80 -100 {}
L 4 100 -80 80 -80 {}
L 4 100 -60 80 -60 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 100 60 80 60 {}
L 4 100 80 80 80 {}
L 4 100 100 80 100 {}
L 4 100 120 80 120 {}
L 4 100 140 80 140 {}
L 4 100 160 80 160 {}
L 4 0 -210 0 -190 {}
L 4 0 210 0 190 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=clk dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=vctrl dir=in}
B 5 97.5 -162.5 102.5 -157.5 {name=tap0 dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=tap1 dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=tap2 dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=tap3 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=tap4 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=tap5 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=tap6 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=tap7 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=tap8 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=tap9 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=tap10 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=tap11 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=tap12 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=tap13 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=tap14 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=tap15 dir=out}
B 5 97.5 157.5 102.5 162.5 {name=tap16 dir=out}
B 5 -2.5 -212.5 2.5 -207.5 {name=vdd dir=inout}
B 5 -2.5 207.5 2.5 212.5 {name=vss dir=inout}
T {clk} -75 -16 0 0 0.2 0.2 {}
T {vctrl} -75 4 0 0 0.2 0.2 {}
T {tap0} 75 -166 0 1 0.2 0.2 {}
T {tap1} 75 -146 0 1 0.2 0.2 {}
T {tap2} 75 -126 0 1 0.2 0.2 {}
T {tap3} 75 -106 0 1 0.2 0.2 {}
T {tap4} 75 -86 0 1 0.2 0.2 {}
T {tap5} 75 -66 0 1 0.2 0.2 {}
T {tap6} 75 -46 0 1 0.2 0.2 {}
T {tap7} 75 -26 0 1 0.2 0.2 {}
T {tap8} 75 -6 0 1 0.2 0.2 {}
T {tap9} 75 14 0 1 0.2 0.2 {}
T {tap10} 75 34 0 1 0.2 0.2 {}
T {tap11} 75 54 0 1 0.2 0.2 {}
T {tap12} 75 74 0 1 0.2 0.2 {}
T {tap13} 75 94 0 1 0.2 0.2 {}
T {tap14} 75 114 0 1 0.2 0.2 {}
T {tap15} 75 134 0 1 0.2 0.2 {}
T {tap16} 75 154 0 1 0.2 0.2 {}
T {vdd} -8 -188 0 0 0.2 0.2 {}
T {vss} -8 176 0 0 0.2 0.2 {}
T {@symname} -76 -214 0 0 0.3 0.3 {}
T {@name} -76 196 0 0 0.2 0.2 {}
