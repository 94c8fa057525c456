* varactor_lvt schematic
.subckt varactor_lvt gate well vss
XC1 gate well vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
.ends
