* Test case: diode cards of the tiny library
.subckt test_diode a c mult=1
+ area=1 perim=1
.param rs_int = {100*1e-12}
Dtest_diode a c tdiode area = {area} pj = {perim}
.model tdiode d
+ level = 3
+ tlevc = 1
+ cj = {test_cj*1e-12}
+ mj = 0.5
+ pb = 0.7
+ js = 1e-15
+ n = 1.2
+ rs = {rs_int}
+ tref = 30
.ends test_diode

.subckt test_diode_tlevc0 a c mult=1
+ area=1 perim=1
Dtest_diode_tlevc0 a c tdiode0 area = {area} pj = {perim}
.model tdiode0 d level = 3 cj = 5e-16 mj = 0.5 pb = 0.7 js = 1e-15 n = 1.2 tref = 30
.ends test_diode_tlevc0

.subckt test_diode_garbled a c mult=1
+ area=1 perim=1
Dtest_diode_garbled a c tdiode area = {area} pj = {perim}
.model tdiode d
+ level = 3
+ cj = {0.5e-15
+ mj = 0.5
+ js = 1e-15
.ends test_diode_garbled

.subckt test_diode_undefined a c mult=1
+ area=1 perim=1
Dtest_diode_undefined a c tdiode area = {area} pj = {perim}
.model tdiode d
+ level = 3
+ cj = {nothere*1e-12}
+ js = 1e-15
.ends test_diode_undefined

.subckt test_stack a c mult=1
+ area=1 perim=1
xd1 a m test_diode area = {area} perim = {perim}
xd2 m c test_diode area = {area} perim = {perim}
.ends test_stack
