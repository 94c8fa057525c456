magic
tech sky130A
magscale 1 2
<< nwell >>
rect -236 -236 236 236
<< psubdiff >>
rect -364 330 364 364
rect -364 -330 -330 330
rect -296 262 296 296
rect -296 -262 -262 262
rect 262 -262 296 262
rect -296 -296 296 -262
rect 330 -330 364 330
rect -364 -364 364 -330
<< nsubdiff >>
rect -200 176 200 200
rect -200 -176 -176 176
rect -142 118 142 142
rect -142 -118 -118 118
rect 118 -118 142 118
rect -142 -142 142 -118
rect 176 -176 200 176
rect -200 -200 200 -176
<< psubdiffcont >>
rect -330 296 330 330
rect -330 -296 -296 296
rect 296 -296 330 296
rect -330 -330 330 -296
<< nsubdiffcont >>
rect -176 142 176 176
rect -176 -142 -142 142
rect 142 -142 176 142
rect -176 -176 176 -142
<< pdiode >>
rect -64 51 64 64
rect -64 -51 -51 51
rect 51 -51 64 51
rect -64 -64 64 -51
<< pdiodec >>
rect -51 -51 51 51
