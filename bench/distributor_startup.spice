* varactor_bias startup bench
.option klu itl1=1000 method=gear

* supply ramped over 10 us, and rf at its bias
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vrf rf 0 dc 1.4
Xdut vdd 0 rf tap0 tap1 tap2 tap3 varactor_bias

* n-well junction of each well to the substrate, which the varactor card leaves out
XDw0 0 xdut.well0 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=24
XDw1 0 xdut.well1 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=24
XDw2 0 xdut.well2 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=24
XDw3 0 xdut.well3 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=24

* Start the operating point near the taps, and let its first Newton iteration run up to 1000 steps (itl1), because
* the gmin stepping that follows a failed one overflows the varactor card's log(cosh()) and ngspice reports an error.
.nodeset v(tap0)=0.375 v(tap1)=0.925 v(tap2)=1.475 v(tap3)=2.025
.nodeset v(xdut.well0)=0.375 v(xdut.well1)=0.925 v(xdut.well2)=1.475 v(xdut.well3)=2.025

.control
* write the taps at the full supply, then their start-up, for the script that follows
op
let final0 = v(tap0)
let final1 = v(tap1)
let final2 = v(tap2)
let final3 = v(tap3)
wrdata final.data final0 final1 final2 final3
tran 10n 16u
wrdata startup.data v(tap0) v(tap1) v(tap2) v(tap3)
.endc
.end
