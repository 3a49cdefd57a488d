.subckt delay_stage in out tap vbn vbp vdd vss
C0 vss in 0.6f
C1 tap in__label3xn0 0.1f
C2 vss out 0.15f
.ends delay_stage
