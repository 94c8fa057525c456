* subcircuit that holds itself
.subckt loop a c
Xagain a c loop
.ends
.subckt top anode cathode
Xloop anode cathode loop
.ends
