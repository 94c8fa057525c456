* block deck case without the final .end
Vdd vdd 0 dc {vdd}
Xdut vdd 0 on anode cathode trim0 trim1 trim2 arm_bias
.control
op
.endc
