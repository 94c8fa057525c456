* diode_unit split in two halves, on continued lines
.subckt diode_unit anode cathode vss
XD1 anode cathode sky130_fd_pr__diode_pd2nw_05v5
+ area=0.2048
+ perim = 1.92
XD2 anode cathode sky130_fd_pr__diode_pd2nw_05v5
+ area=0.2048 perim=1.92
.ends
