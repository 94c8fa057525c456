.subckt reference vdd vss nbias trim0 trim1 trim2 gp gc
XM1 gn gn a vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10
.ends
