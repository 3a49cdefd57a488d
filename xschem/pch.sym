v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=pmos
format="@name @pinlist pch w=@w l=@l nf=@nf"
template="name=M1 w=2 l=0.15 nf=1"}
V {}
S {}
E {}
L 4 -20 0 -14 0 {}
A 4 -10 0 4 0 360 {}
L 4 -6 -16 -6 16 {}
L 4 0 -20 0 20 {}
L 4 0 -20 20 -20 {}
L 4 20 -20 20 -30 {}
L 4 0 20 20 20 {}
L 4 20 20 20 30 {}
L 4 0 0 20 0 {}
L 4 8 -24 0 -20 {}
L 4 8 -16 0 -20 {}
B 5 17.5 27.5 22.5 32.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 25 -12 0 0 0.2 0.2 {}
T {@w x @nf / @l} 25 4 0 0 0.15 0.15 {}
