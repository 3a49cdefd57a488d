.subckt delay_stage in out tap vbn vbp vdd vss
C0 out__label4xn2 vss 0.3f
C1 in__label3xn0 vss 0.2f
C2 in__label3xn0 out__label4xn2 0.25f
C3 tap vss 0.9f
.ends delay_stage
