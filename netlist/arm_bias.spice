* arm_bias schematic
.subckt arm_bias vdd vss on anode cathode trim0 trim1 trim2
Xref vdd vss nbias trim0 trim1 trim2 gp gc reference
Xdriver vdd vss on nbias anode cathode driver
Xarray anode cathode vss diode_array
.ends
