* reference supply sweep from both ends
.option method=gear

* supply and a held trim code
Vdd vdd 0 {vdd}
Vt0 trim0 0 0
Vt1 trim1 0 0
Et2 trim2 0 vdd 0 1

Xref vdd 0 nbias trim0 trim1 trim2 gp gc reference

* one-to-one copy of the output into a node 0.75 V below the supply
Vcopy vdd drain 0.75
Xcopy0 drain nbias 0 mirror_unit
Xcopy1 drain nbias 0 mirror_unit

.control
* sweep up from zero
dc vdd 0 3.6 0.02
meas dc up30 find i(vcopy) at=3.0
meas dc up33 find i(vcopy) at=3.3
meas dc up36 find i(vcopy) at=3.6
set up30 = $&up30
set up33 = $&up33
set up36 = $&up36

* sweep down from the top
dc vdd 3.6 0 -0.02
meas dc down30 find i(vcopy) at=3.0
meas dc down33 find i(vcopy) at=3.3
meas dc down36 find i(vcopy) at=3.6

* compare the two states at each supply
let gap30 = abs(down30 / $up30 - 1)
let gap33 = abs(down33 / $up33 - 1)
let gap36 = abs(down36 / $up36 - 1)
let gap_pct = 100 * max(max(gap30, gap33), gap36)
let low_ua = 1e6 * min(min(min($up30, $up33), $up36), min(min(down30, down33), down36))
echo gap_pct = $&gap_pct
echo low_ua = $&low_ua
.endc
.end
