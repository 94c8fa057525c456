* switching case: the ON current enters its band at 29.9 ns, leaves it at 32.5 ns and is back at 37.5 ns
Iarray 0 array pwl(0 0 10n 0 29.8n 1.6m 30n 2m 35n 2.4m 40n 2m 60n 2m 64n 0.4m 64.4n 0 80n 0)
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
