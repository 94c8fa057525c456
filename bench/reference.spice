* reference bench
.option method=gear

* supply, ramped for the start-up run
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd} 13u {vdd})

* trim code, each bit a copy of the supply or held low
Et0 trim0 0 vdd 0 0
Et1 trim1 0 vdd 0 0
Et2 trim2 0 vdd 0 0

Xref vdd 0 nbias trim0 trim1 trim2 gp gc reference

* one-to-one copy of the output into a node 0.75 V below the supply, never below ground
Bcopy copy 0 v = max(v(vdd) - 0.75, 0)
Vcopy copy drain 0
Xcopy0 drain nbias 0 mirror_unit
Xcopy1 drain nbias 0 mirror_unit

* die temperature, and one resistor segment to show the corner
Btemp tsense 0 v=temper
Vseg seg 0 1
XRseg seg 0 0 sky130_fd_pr__res_high_po w=1.41 l=120

.control
* note the run's own supply and temperature
op
let value = v(vdd)
set vrun = $&value
let value = v(tsense)
set trun = $&value
let value = 1e-3 / -i(vseg)
set rseg = $&value

* search the code at 27 C and 3.3 V
option temp=27
alter vdd dc=3.3
set error = 1
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alter et0 gain = $b0
      alter et1 gain = $b1
      alter et2 gain = $b2
      op
      let miss = abs(i(vcopy) / 10u - 1)
      if miss < $error
        set error = $&miss
        set best0 = $b0
        set best1 = $b1
        set best2 = $b2
      end
    end
  end
end
alter et0 gain = $best0
alter et1 gain = $best1
alter et2 gain = $best2

* measure at the run's own supply and temperature
option temp=$trun
alter vdd dc=$vrun
op
let iref = i(vcopy)
set final = $&iref
let iref_ua = iref * 1e6
let isupply_ua = -i(vdd) * 1e6
let trim_code = 4 * $best2 + 2 * $best1 + $best0
echo iref_ua = $&iref_ua
echo isupply_ua = $&isupply_ua
echo rseg_kohm = $rseg
echo trim_code = $&trim_code

* start up from a 10 us ramp
tran 10n 13u
wrdata startup.data i(vcopy)
echo "final_a = $final" > startup.txt
echo "ramp_end_s = 1e-05" >> startup.txt
.endc
.end
