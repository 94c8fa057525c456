* kit diode whose first parameter has no value
.subckt diode_unit anode cathode vss
XD1 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area= perim=2.56
.ends
