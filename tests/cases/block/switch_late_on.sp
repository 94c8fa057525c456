* switching case: the ON current is still rising when the control falls
Iarray 0 array pwl(0 0 10n 0 60n 1.5m 62n 0 80n 0)
Varray array load 0
Rload load 0 1
Von on 0 pwl(0 0 9.9n 0 10.1n 3.3 59.9n 3.3 60.1n 0 80n 0)
Ron on 0 1k
.tran 0.1n 80n

.control
run
wrdata switch.data i(varray) v(on)
quit
.endc
.end
