* units of the pw2nd_05v5 and pd2nw_05v5_lvt diodes
.subckt pw2nd_unit anode cathode vss
XD1 anode cathode sky130_fd_pr__diode_pw2nd_05v5 area=0.4096 perim=2.56
.ends
.subckt lvt_unit anode cathode vss
XD1 anode cathode sky130_fd_pr__diode_pd2nw_05v5_lvt area=0.4096 perim=2.56
.ends
