* startup case: ends 4.99% above the final value
Icopy 0 copy pwl(0 0 10u 9u 11u 10.499u 13u 10.499u)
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
