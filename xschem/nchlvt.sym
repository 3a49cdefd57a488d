v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="@name @pinlist nchlvt w=@w l=@l nf=@nf"
template="name=M1 w=1 l=0.15 nf=1"}
V {}
S {}
E {}
L 4 -20 0 -6 0 {}
L 4 -6 -16 -6 16 {}
L 4 0 -20 0 20 {}
L 4 0 -20 20 -20 {}
L 4 20 -20 20 -30 {}
L 4 0 20 20 20 {}
L 4 20 20 20 30 {}
L 4 0 0 20 0 {}
L 4 12 16 20 20 {}
L 4 12 24 20 20 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 25 -12 0 0 0.2 0.2 {}
T {lvt} -30 6 0 0 0.15 0.15 {}
T {@w x @nf / @l} 25 4 0 0 0.15 0.15 {}
