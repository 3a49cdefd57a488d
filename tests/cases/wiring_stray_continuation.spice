+ C0 out vss 0.3f
.subckt delay_stage in out tap vbn vbp vdd vss
C1 in vss 0.2f
.ends delay_stage
