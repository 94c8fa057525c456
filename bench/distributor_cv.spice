* varactor_bias cv bench
.option klu itl1=1000

* supply, rf swept by the loop below with a small signal at 1 MHz, and the block
Vdd vdd 0 dc {vdd}
Vrf rf 0 dc -0.3 ac 1
Xdut vdd 0 rf tap0 tap1 tap2 tap3 varactor_bias

* n-well junction of each well to the substrate, which the varactor card leaves out
XDw0 0 xdut.well0 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=24
XDw1 0 xdut.well1 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=24
XDw2 0 xdut.well2 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=24
XDw3 0 xdut.well3 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=24

* Test equipment: a bank of the same sixteen kit devices, four varactors of four, on their own gate node rfb,
* with every well on one ideal source that the control section sets to the mean of the block's taps
Vrfb rfb 0 dc -0.3 ac 1
Vwb wb 0 dc 1.2
XB0 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5
XB1 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5
XB2 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5
XB3 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5
XB4 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5
XB5 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5
XB6 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5
XB7 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5
XB8 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5
XB9 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5
XB10 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5
XB11 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5
XB12 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5
XB13 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5
XB14 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5
XB15 rfb wb 0 sky130_fd_pr__cap_var_hvt w=5 l=0.5

* Start the operating point near the taps, and let its first Newton iteration run up to 1000 steps (itl1), because
* the gmin stepping that follows a failed one overflows the varactor card's log(cosh()) and ngspice reports an error.
.nodeset v(tap0)=0.375 v(tap1)=0.925 v(tap2)=1.475 v(tap3)=2.025
.nodeset v(xdut.well0)=0.375 v(xdut.well1)=0.925 v(xdut.well2)=1.475 v(xdut.well3)=2.025

.control
set wr_singlescale
option numdgt=12

* write the taps, and put the bank's wells at their mean
op
let tap0_v = v(tap0)
let tap1_v = v(tap1)
let tap2_v = v(tap2)
let tap3_v = v(tap3)
wrdata taps.data tap0_v tap1_v tap2_v tap3_v
let mean_tap = (tap0_v + tap1_v + tap2_v + tap3_v) / 4
alter vwb dc = $&mean_tap
setplot const

* sweep rf from -0.3 to 3.3 V in 181 steps of 20 mV, and write both capacitances at each, from the AC currents
set appendwrite
let point = 0
while point < 181
  let rf_v = -0.3 + 0.02 * point
  alter vrf dc = $&rf_v
  alter vrfb dc = $&rf_v
  ac lin 1 1meg 1meg
  let volts = const.rf_v
  let block_f = -imag(i(vrf)) / (2 * pi * 1e6)
  let bank_f = -imag(i(vrfb)) / (2 * pi * 1e6)
  wrdata cv.data volts block_f bank_f
  destroy
  let point = point + 1
end
.endc
.end
