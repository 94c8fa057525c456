* block deck case without a control block
Vdd vdd 0 dc {vdd}
Xdut vdd 0 on anode cathode trim0 trim1 trim2 arm_bias
.end
