* startup case: enters the 5% band 1.01 us after the ramp
Icopy 0 copy pwl(0 0 10u 9u 11u 9.4u 11.02u 9.6u 11.5u 10u 13u 10u)
Vcopy copy load 0
Rload load 0 1
.tran 10n 13u

.control
run
wrdata startup.data i(vcopy)
echo "final_a = 1e-05" > startup.txt
echo "ramp_end_s = 1e-05" >> startup.txt
quit
.endc
.end
