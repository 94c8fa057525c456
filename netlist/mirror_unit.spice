* mirror_unit schematic
.subckt mirror_unit d g vss
XM1 m g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XM2 d g m vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
.ends
