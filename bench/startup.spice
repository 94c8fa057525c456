* startup bench
.option klu method=gear

* supply ramped over 10 us, with on held high and the trim code of the dc bench
Vdd vdd 0 dc 0 pwl(0 0 10u {vdd})
Et0 trim0 0 vdd 0 {code0}
Et1 trim1 0 vdd 0 {code1}
Et2 trim2 0 vdd 0 {code2}

Xdut vdd 0 vdd anode cathode trim0 trim1 trim2 arm_bias

* arm loads
Cbypass cathode 0 2p
Ccoupling anode port 1p
Rport port 0 50

* one-to-one copy of the reference's output into a node 0.75 V below the supply, never below ground
Bcopy copy 0 v = max(v(vdd) - 0.75, 0)
Vcopy copy drain 0
Xcopy0 drain xdut.nbias 0 mirror_unit
Xcopy1 drain xdut.nbias 0 mirror_unit

.control
save $array_saves i(vcopy)
tran 10n 14u
let iarray = $array_current
wrdata startup.data iarray i(vcopy)
.endc
.end
