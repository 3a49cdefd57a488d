.subckt delay_stage in out tap vbn vbp vdd vss
C0 out vss 0.3f
C1 in vss 0.2f
