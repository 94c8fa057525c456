* diode_unit and an array of four units
.subckt diode_unit anode cathode vss
XD1 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56
.ends
.subckt diode_array anode cathode vss
Xunit0 anode cathode vss diode_unit
Xunit1 anode cathode vss diode_unit
Xunit2 anode cathode vss diode_unit
Xunit3 anode cathode vss diode_unit
.ends
