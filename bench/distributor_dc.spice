* varactor_bias dc bench
.option klu itl1=1000

* supply, and rf at the bias that the RF circuit gives it
Vdd vdd 0 dc {vdd}
Vrf rf 0 dc 1.4
Xdut vdd 0 rf tap0 tap1 tap2 tap3 varactor_bias

* Test equipment: a second reference, tied as the block ties its own, whose supply current the block's
* is compared with, so that the rest is the current of the distributor's legs down the ladder
Vdr vdr 0 dc {vdd}
Xrep vdr 0 nrep 0 0 0 gprep gcrep reference

* n-well junction of each well to the substrate, which the varactor card leaves out
XDw0 0 xdut.well0 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=24
XDw1 0 xdut.well1 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=24
XDw2 0 xdut.well2 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=24
XDw3 0 xdut.well3 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=24

* a current into each well, stepped to measure its feed
Iw0 0 xdut.well0 dc 0
Iw1 0 xdut.well1 dc 0
Iw2 0 xdut.well2 dc 0
Iw3 0 xdut.well3 dc 0

* Start the operating point near the taps, and let its first Newton iteration run up to 1000 steps (itl1), because
* the gmin stepping that follows a failed one overflows the varactor card's log(cosh()) and ngspice reports an error.
.nodeset v(tap0)=0.375 v(tap1)=0.925 v(tap2)=1.475 v(tap3)=2.025
.nodeset v(xdut.well0)=0.375 v(xdut.well1)=0.925 v(xdut.well2)=1.475 v(xdut.well3)=2.025

.control
op
let tap0_v = v(tap0)
let tap1_v = v(tap1)
let tap2_v = v(tap2)
let tap3_v = v(tap3)
let isupply_ua = -1e6 * i(vdd)
let iladder_ua = -1e6 * (i(vdd) - i(vdr))
print tap0_v tap1_v tap2_v tap3_v iladder_ua isupply_ua

* write each feed's drop at two injected currents for the script that follows
set wr_singlescale
option numdgt=12
alter iw0 dc = -1u
alter iw1 dc = -1u
alter iw2 dc = -1u
alter iw3 dc = -1u
op
let current = -1u
let drop0 = v(xdut.well0) - v(tap0)
let drop1 = v(xdut.well1) - v(tap1)
let drop2 = v(xdut.well2) - v(tap2)
let drop3 = v(xdut.well3) - v(tap3)
wrdata feed_low.data current drop0 drop1 drop2 drop3
alter iw0 dc = 1u
alter iw1 dc = 1u
alter iw2 dc = 1u
alter iw3 dc = 1u
op
let current = 1u
let drop0 = v(xdut.well0) - v(tap0)
let drop1 = v(xdut.well1) - v(tap1)
let drop2 = v(xdut.well2) - v(tap2)
let drop3 = v(xdut.well3) - v(tap3)
wrdata feed_high.data current drop0 drop1 drop2 drop3
.endc
.end
