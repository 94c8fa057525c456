* startup case: the ON current settles 0.5 us and the reference 1 us after the ramp
Icurrent 0 current pwl(0 0 10u 1.8m 11u 2m 13u 2m)
Vcurrent current current_load 0
Rcurrent current_load 0 1
Ireference 0 reference pwl(0 0 10u 9u 12u 10u 13u 10u)
Vreference reference reference_load 0
Rreference reference_load 0 1
.tran 10n 13u

.control
run
wrdata startup.data i(vcurrent) i(vreference)
quit
.endc
.end
