* driver_mc: ON current of the first-pass driver under mismatch
Vdd vdd 0 {vdd}
Iref vdd nbias 10u
Xinput1 nbias nbias 0 mirror_unit
Xinput2 nbias nbias 0 mirror_unit
Von on 0 {vdd}
Xdriver vdd 0 on nbias anode cathode driver

* Array of kit units with the arm's loads; the kit's 6e-10 ohm series resistance is zeroed as in the switching benches
Vsense anode array 0
Xunit0 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit1 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit2 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit3 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit4 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit5 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit6 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit7 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit8 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit9 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit10 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit11 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit12 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit13 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit14 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit15 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit16 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit17 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit18 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit19 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit20 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit21 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit22 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit23 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit24 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit25 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit26 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit27 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit28 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit29 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit30 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit31 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit32 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit33 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit34 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit35 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit36 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Xunit37 array cathode sky130_fd_pr__diode_pd2nw_05v5 area=0.4096 perim=2.56 rs_int=0
Cbypass cathode 0 2p
Ccoupling anode port 1p
Rport port 0 50

.control
op
let ion_ma = i(Vsense) * 1000
print ion_ma
.endc
.end
