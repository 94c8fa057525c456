* diode_array of four units, flat as Magic extracts it
.subckt diode_array anode cathode vss
X0 anode cathode sky130_fd_pr__diode_pd2nw_05v5 perim=2.56 area=0.4096
X1 anode cathode sky130_fd_pr__diode_pd2nw_05v5 perim=2.56 area=0.4096
X2 anode cathode sky130_fd_pr__diode_pd2nw_05v5 perim=2.56 area=0.4096
X3 anode cathode sky130_fd_pr__diode_pd2nw_05v5 perim=2.56 area=0.4096
.ends
