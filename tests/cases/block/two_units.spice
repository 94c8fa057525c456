* two units of an array under a top
.subckt unit a c vss
XD1 a c sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56
.ends
.subckt array a c vss
Xunit0 a c vss unit
Xunit1 a c vss unit
.ends
.subckt top vss anode cathode
Xarray anode cathode vss array
.ends
