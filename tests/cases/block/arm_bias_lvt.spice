* arm_bias whose array holds one unit of the lvt diode
.subckt diode_unit anode cathode vss
XD1 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56
.ends
.subckt lvt_unit anode cathode vss
XD1 anode cathode sky130_fd_pr__diode_pd2nw_05v5_lvt area=0.4096 perim=2.56
.ends
.subckt diode_array anode cathode vss
Xunit0 anode cathode vss diode_unit
Xunit1 anode cathode vss diode_unit
Xunit2 anode cathode vss lvt_unit
.ends
.subckt arm_bias vdd vss on anode cathode trim0 trim1 trim2
Xarray anode cathode vss diode_array
.ends
