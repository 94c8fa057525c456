* kit diode with a bare word after its parameters
.subckt diode_unit anode cathode vss
XD1 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 big
.ends
