.subckt delay_stage in out tap vbn vbp vdd vss
X0 out__label4xt0 in__label3xt0 nn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 out out__label4xt0 123.4
Rw1 in in__label3xt0 245.5
C0 out__label4xt0 vss 0.35f
C1 out vdd 2.0e-16
C2 in__label3xt0 vss 2651a
.ends delay_stage
