* one stage of the line with its bias, in the names of the extracted line
.subckt delay_line clk vctrl tap0 tap1 vdd vss
Xm1 vdd vbp x1_np vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.3 m=8 mult=8
Xm2 x1_nn vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.3 m=8 mult=8
Xm3 n1 n0 x1_np vdd sky130_fd_pr__pfet_01v8 ad=0.4452 pd=3.89 as=0.2352 ps=1.96 w=1.68 l=0.15 m=2 mult=2
Xm4 n1 n0 x1_nn vss sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.2226 ps=2.21 w=0.84 l=0.15 m=2 mult=2
Xm5 vdd n1 tap1 vdd sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.12 as=0.2226 ps=2.21 w=0.84 l=0.15 m=1 mult=1
Xm6 vss n1 tap1 vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15 m=1 mult=1
X7 n1 vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
Xm8 vbp vctrl vss vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5 m=2 mult=2
Xm9 xbias_fx clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15 m=1 mult=1
Xm10 xbias_fx clk xbias_fd vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15 m=1 mult=1
Xm11 xbias_fd xbias_fd vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=1 m=2 mult=2
X12 xbias_fx vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
Xm13 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0 ps=0 w=0.42 l=0.3 m=18 mult=18
C0 xbias_fx vss 1.1e-15
C1 n1 vss 2.2e-15
.ends delay_line
