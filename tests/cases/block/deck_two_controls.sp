* block deck case with two control blocks
Vdd vdd 0 dc {vdd}
Xdut vdd 0 on anode cathode trim0 trim1 trim2 arm_bias
.control
op
.endc
.control
print v(anode)
.endc
.end
