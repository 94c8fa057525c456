* startup case: enters the band, rises to +8% at 11.5 us and comes back at 11.8 us
Icopy 0 copy pwl(0 0 10u 9u 10.5u 10u 11.5u 10.8u 12.1u 10.2u 12.5u 10u 13u 10u)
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
