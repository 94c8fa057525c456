* startup case: peaks at 2.5 times the final value during the ramp
Icopy 0 copy pwl(0 0 5u 25u 10u 10u 13u 10u)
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
