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
<< locali >>
rect -364 330 364 364
rect -364 -330 -330 330
rect -296 262 296 296
rect -296 -262 -262 262
rect -200 176 200 200
rect -200 -176 -176 176
rect -142 118 142 142
rect -142 -118 -118 118
rect -67 53 67 64
rect -67 19 -53 53
rect -19 51 19 53
rect 53 19 67 53
rect -67 -19 -51 19
rect 51 -19 67 19
rect -67 -53 -53 -19
rect -19 -53 19 -51
rect 53 -53 67 -19
rect -67 -64 67 -53
rect 118 -118 142 118
rect -142 -142 142 -118
rect 176 -176 200 176
rect -200 -200 200 -176
rect 262 -262 296 262
rect -296 -296 296 -262
rect 330 -330 364 330
rect -364 -364 364 -330
<< viali >>
rect -330 296 330 330
rect -330 -296 -296 296
rect -176 142 -40 176
rect 40 142 176 176
rect -176 -142 -142 142
rect -53 51 -19 53
rect 19 51 53 53
rect -53 19 -51 51
rect -51 19 -19 51
rect 19 19 51 51
rect 51 19 53 51
rect -53 -51 -51 -19
rect -51 -51 -19 -19
rect 19 -51 51 -19
rect 51 -51 53 -19
rect -53 -53 -19 -51
rect 19 -53 53 -51
rect 142 -142 176 142
rect -176 -176 176 -142
rect 296 -296 330 296
rect -330 -330 330 -296
<< metal1 >>
rect -364 330 364 364
rect -364 -330 -330 330
rect -296 262 296 296
rect -296 -262 -262 262
rect -200 176 200 200
rect -200 -176 -176 176
rect -40 142 40 176
rect -142 118 142 142
rect -142 -118 -118 118
rect -65 53 65 65
rect -65 19 -53 53
rect -19 19 19 53
rect 53 19 65 53
rect -65 -19 65 19
rect -65 -53 -53 -19
rect -19 -53 19 -19
rect 53 -53 65 -19
rect -65 -65 65 -53
rect 118 -118 142 118
rect -142 -142 142 -118
rect 176 -176 200 176
rect -200 -200 200 -176
rect 262 -262 296 262
rect -296 -296 296 -262
rect 330 -330 364 330
rect -364 -364 364 -330
<< labels >>
flabel metal1 -15 -15 15 15 0 FreeSans 160 0 0 0 anode
port 1 nsew
flabel metal1 -15 145 15 173 0 FreeSans 160 0 0 0 cathode
port 2 nsew
flabel metal1 -15 -288 15 -268 0 FreeSans 160 0 0 0 vss
port 3 nsew
<< end >>
