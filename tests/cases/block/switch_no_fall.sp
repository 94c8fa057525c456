* switching case: the control never falls
Iarray 0 array pwl(0 0 10n 0 29.8n 1.6m 30n 2m 80n 2m)
Varray array load 0
Rload load 0 1
Von on 0 pwl(0 0 9.9n 0 10.1n 3.3 80n 3.3)
Ron on 0 1k
.tran 0.1n 80n

.control
run
wrdata switch.data i(varray) v(on)
quit
.endc
.end
