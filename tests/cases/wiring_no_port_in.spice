.subckt delay_stage out tap vbn vbp vdd vss
C0 out vss 0.3f
C1 in vss 0.2f
.ends delay_stage
