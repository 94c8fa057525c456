magic
tech sky130A
magscale 1 2
<< xpolycontact >>
rect -141 11984 141 12416
rect -141 -12416 141 -11984
<< ppolyres >>
rect -141 -11984 141 11984
<< viali >>
rect -125 12001 125 12398
rect -125 -12398 125 -12001
<< metal1 >>
rect -131 12398 131 12410
rect -131 12001 -125 12398
rect 125 12001 131 12398
rect -131 11989 131 12001
rect -131 -12001 131 -11989
rect -131 -12398 -125 -12001
rect 125 -12398 131 -12001
rect -131 -12410 131 -12398
<< properties >>
string generator mag/ref_resistors.tcl
<< end >>
