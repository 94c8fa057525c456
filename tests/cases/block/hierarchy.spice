* three units of an array under a top, and units between other nets
.subckt unit a c vss
XD1 a c sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56
.ends
.subckt array a c vss
Xunit0 a c vss unit
Xunit1 a c vss unit
Xunit2 a c vss unit
.ends
.subckt top vdd vss anode cathode
Xarray anode cathode vss array
XD9 anode vss sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56
Xreversed cathode anode vss unit
Xinner anode middle vss unit
Rmiddle middle cathode 1k
.ends
