.subckt reference vdd vss nbias trim0 trim1 trim2 gp gc
XMb0 gp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2x l=20
.ends
