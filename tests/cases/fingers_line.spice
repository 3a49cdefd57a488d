* four fingers of one starving pfet, two written with drain and source swapped, a dummy, a wider finger, a capacitor
.subckt cut clk np vbp vdd vss
X0 np vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.3 ps=2.28 w=4 l=0.3
X1 vdd vbp np vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.28 as=0.56 ps=4.28 w=4 l=0.3
X2 np vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.3
X3 vdd vbp np vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.3
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=186.2648 ps=1.47435k w=4 l=0.3
X5 np vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4.01 l=0.3
X6 np clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.3
X7 np vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
C0 np vbp 1.2e-16
.ends cut
