* varactor_bias split bench: the dc operating point with the reference's R1 and R2 and the ladder's bottom strip
* read by device, for the split of the top tap's spread (doc/tap_split.tcl). It names devices of the schematic,
* so it runs only on the schematic, from signoff/split.toml.
.option klu itl1=1000

* supply, and rf at the bias that the RF circuit gives it
Vdd vdd 0 dc {vdd}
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
op
let tap0_v = v(tap0)
let tap1_v = v(tap1)
let tap2_v = v(tap2)
let tap3_v = v(tap3)
let iladder_ua = 1e6 * @r.xdut.xdist.xr0.rbody[i]
let isupply_ua = -1e6 * i(vdd)
print tap0_v tap1_v tap2_v tap3_v iladder_ua isupply_ua

* print the drops across R1 and R2 of the reference and their currents, for the split of the taps' spread
let vr1_mv = 1e3 * (v(xdut.xref.b) - v(xdut.xref.e8))
let vr2_mv = 1e3 * v(xdut.xref.c)
let ir1_ua = 1e6 * @r.xdut.xref.xr1_0.rbody[i]
let ir2_ua = 1e6 * @r.xdut.xref.xr2_0.rbody[i]
print vr1_mv vr2_mv ir1_ua ir2_ua

.endc
.end
