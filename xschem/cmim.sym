v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist cmim w=@w l=@l"
template="name=C1 w=2 l=2"}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -15 -5 15 -5 {}
L 4 -15 5 15 5 {}
L 4 -12 -12 -6 -12 {}
L 4 -9 -15 -9 -9 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=c0 dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=c1 dir=inout}
T {@name} 20 -14 0 0 0.2 0.2 {}
T {@w x @l} 20 2 0 0 0.15 0.15 {}
