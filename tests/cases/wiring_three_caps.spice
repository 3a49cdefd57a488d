.subckt delay_stage in out tap vbn vbp vdd vss
X0 out in np vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
C0 out__label4xn1 vss
+ 0.21fF
C1 in vbn 3.4e-16
C2 out in__label3xt1 120a
C3 tap vss 0.5f
.ends delay_stage
