* capacitors only
.subckt cut np vss
X7 np vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
C0 np vss 1.2e-16
.ends cut
