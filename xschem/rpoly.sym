v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=resistor
format="@name @pinlist rpoly w=@w l=@l"
template="name=R1 w=0.35 l=10"}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
L 4 0 -20 8 -15 {}
L 4 8 -15 -8 -5 {}
L 4 -8 -5 8 5 {}
L 4 8 5 -8 15 {}
L 4 -8 15 0 20 {}
L 4 10 0 20 0 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=r0 dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=r1 dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=sub dir=in}
T {@name} 15 -24 0 0 0.2 0.2 {}
T {@w / @l} 15 6 0 0 0.15 0.15 {}
