magic
tech sky130A
<< nbase >>
rect -259 -259 259 259
<< pdiff >>
rect -170 162 170 170
rect -170 -162 -162 162
rect 162 -162 170 162
rect -170 -170 170 -162
<< pdiffc >>
rect -162 -162 162 162
<< nsubdiff >>
rect -241 229 241 241
rect -241 -229 -229 229
rect -212 200 212 212
rect -212 -200 -200 200
rect 200 -200 212 200
rect -212 -212 212 -200
rect 229 -229 241 229
rect -241 -241 241 -229
<< nsubdiffcont >>
rect -229 212 229 229
rect -229 -212 -212 212
rect 212 -212 229 212
rect -229 -229 229 -212
<< locali >>
rect -241 229 241 241
rect -241 -229 -229 229
rect -212 200 212 212
rect -212 -200 -200 200
rect -170 162 170 170
rect -170 -162 -162 162
rect 162 -162 170 162
rect -170 -170 170 -162
rect 200 -200 212 200
rect -212 -212 212 -200
rect 229 -229 241 229
rect -241 -241 241 -229
<< viali >>
rect -152 -152 152 152
<< metal1 >>
rect -162 152 162 162
rect -162 -152 -152 152
rect 152 -152 162 152
rect -162 -162 162 -152
<< properties >>
string generator mag/pnp_pair.tcl
<< end >>
