* varactor_hvt schematic
.subckt varactor_hvt gate well vss
XC1 gate well vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
.ends
