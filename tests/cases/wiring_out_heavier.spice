.subckt delay_stage in out tap vbn vbp vdd vss
C0 out vss 0.6f
C1 out__label4xn1 tap 0.1f
C2 in vss 0.15f
.ends delay_stage
