.subckt reference vdd vss nbias trim0 trim1 trim2 gp gc
XMb0 gp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XMc0 gc gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
.ends
