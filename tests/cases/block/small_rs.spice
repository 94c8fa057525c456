* diode_unit with rs_int set to 1 nano-ohm
.subckt diode_unit anode cathode vss
XD1 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=1e-9
.ends
