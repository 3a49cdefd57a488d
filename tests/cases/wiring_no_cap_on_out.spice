.subckt delay_stage in out tap vbn vbp vdd vss
Rw0 out out__label4xn1 188.8
C0 in vss 0.3f
C1 tap vss 0.2f
.ends delay_stage
