* unit placed with two nodes for its three ports
.subckt unit a c vss
XD1 a c sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56
.ends
.subckt top vss anode cathode
Xunit0 anode cathode unit
.ends
