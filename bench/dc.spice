* dc bench
.option klu

* supply, mode and trim code, each trim bit a copy of the supply or held low
Vdd vdd 0 dc {vdd}
Von on 0 dc {vdd}
Et0 trim0 0 vdd 0 0
Et1 trim1 0 vdd 0 0
Et2 trim2 0 vdd 0 0

* The kit's MOS, poly resistor and pnp cards carry mismatch terms, and its diode cards carry none.
* The loop forces the array's current, so the Monte Carlo samples miss nothing that moves it.
Xdut vdd 0 on anode cathode trim0 trim1 trim2 arm_bias

* arm loads, with a current step into the cathode for the ground path
Cbypass cathode 0 2p
Ccoupling anode port 1p
Rport port 0 50
Istep 0 cathode dc 0

* one-to-one copy of the reference's output into a node 0.75 V below the supply, never below ground
Bcopy copy 0 v = max(v(vdd) - 0.75, 0)
Vcopy copy drain 0
Xcopy0 drain xdut.nbias 0 mirror_unit
Xcopy1 drain xdut.nbias 0 mirror_unit

* die temperature
Btemp tsense 0 v=temper

.control
* note the run's own supply and temperature
op
let value = v(vdd)
set vrun = $&value
let value = v(tsense)
set trun = $&value

* search the trim code at 27 C and 3.3 V for the ON current nearest 2 mA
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
      let iarray = $array_current
      let miss = abs(iarray / 2m - 1)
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

* ON operating point at the run's own supply and temperature
option temp=$trun
alter vdd dc=$vrun
op
let iarray = $array_current
set ion = $&iarray
let value = i(vcopy)
set iref = $&value
let value = -i(vdd)
set supply = $&value

* ground path from 50 uA into and out of the cathode
alter istep dc=50u
op
let value = v(cathode)
set up = $&value
alter istep dc=-50u
op
let value = ($up - v(cathode)) / 100u
set ground = $&value
alter istep dc=0

* OFF operating point
alter von dc=0
op
let iarray = $array_current
let iarray_off_ua = iarray * 1e6
let ioff_ua = -i(vdd) * 1e6
let vrev_v = v(cathode) - v(anode)
let ion_ma = $ion * 1e3
let rgnd_ohm = $ground
let iref_ua = $iref * 1e6
let ion_supply_ma = $supply * 1e3
let trim_code = 4 * $best2 + 2 * $best1 + $best0
print ion_ma ioff_ua vrev_v rgnd_ohm iref_ua ion_supply_ma iarray_off_ua trim_code
.endc
.end
