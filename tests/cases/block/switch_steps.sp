* switching case: ramps of 10 ns and 5 ns between 10 uA OFF and 2 mA ON
Iarray 0 array pwl(0 10u 20n 10u 30n 2m 100n 2m 105n 10u 150n 10u)
Varray array load 0
Rload load 0 1
Von on 0 pwl(0 0 19n 0 21n 3.3 99n 3.3 101n 0 150n 0)
Ron on 0 1k
.tran 0.1n 150n

.control
run
wrdata switch.data i(varray) v(on)
quit
.endc
.end
