* switch bench
.option klu method=gear

* supply and the trim code of the dc bench
Vdd vdd 0 dc {vdd}
Et0 trim0 0 vdd 0 {code0}
Et1 trim1 0 vdd 0 {code1}
Et2 trim2 0 vdd 0 {code2}

Xdut vdd 0 on anode cathode trim0 trim1 trim2 arm_bias

* arm loads
Cbypass cathode 0 2p
Ccoupling anode port 1p
Rport port 0 50

* on through two thick-oxide inverters: OFF from the operating point for 1 us, ON for 1 us, then OFF
Vsource source 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
XNa inverted source 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XPa inverted source vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5
XNb on inverted 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XPb on inverted vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5

* force timepoints over the first 25 ns after each edge, on nodes of the bench alone
* Corners 0.05 ns apart hold the step under 0.05 ns across the ON edge, whose overshoot peaks within 1% of the band's
* edge at some points. The OFF edge has no such peak and takes corners 0.2 ns apart, which makes steps of a few ps rarer
* there. On such a step an impulse of the kit diodes' charge at 125 C shows as a spike that can leave the band.
Vgrid_on grid_on 0 pulse(0 1 1u 0.05n 0.05n 0.05n 0.2n 125)
Vgrid_off grid_off grid_on pulse(0 1 2u 0.2n 0.2n 0.2n 0.8n 32)
Rgrid grid_off 0 1k

.control
* step up to 2 ns between the grids
save $array_saves v(on)
tran 0.05n 2.2u 0 2n
let iarray = $array_current
wrdata switch.data iarray v(on)
.endc
.end
