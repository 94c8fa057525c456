* mirror_pair: copy ratio of two mirror units under mismatch
Vdd vdd 0 {vdd}
Iin vdd g 10u
Xinput g g 0 mirror_unit
Xcopy out g 0 mirror_unit
Vout out 0 2.5

.control
op
let ratio = -i(Vout) / 10u
print ratio
.endc
.end
