* an area that is no number
.subckt cut np vbp vdd
X0 np vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0..56 ps=4.28 w=4 l=0.3
.ends cut
