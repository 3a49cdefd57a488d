* written for tests/test_reduce.py: two equal fingers with their own terminal nodes, a shorted dummy and a rail mesh
.subckt cell a g vss
X0 a__t0 g__t0 vss__t0 vss__t4 sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.3
X1 vss__t1 g__t1 a__t1 vss__t4 sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.3
X2 vss__t2 vss__t2 vss__t3 vss__t4 sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.3
Ra0 a a__t0 100
Ra1 a a__t1 100
Ra2 a__t0 a__t1 15
Rg0 g g__t0 300
Rg1 g g__t1 300
Rs0 vss vss__t0 0.999
Rs1 vss vss__t1 1.001
Rs2 vss vss__n1 5
Rs3 vss__n1 vss__t0 2001
Rs4 vss__n1 vss__t2 2001
Rs5 vss__t2 vss__t3 7
Rs6 vss vss__t4 40
C0 a__t0 vss 1f
C1 a__t1 vss 1f
C2 vss__n1 g 0.1f
.ends cell
