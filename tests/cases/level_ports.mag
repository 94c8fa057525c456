magic
tech sky130A
magscale 1 2
<< nwell >>
rect 0 -100 300 160
<< metal1 >>
rect 0 0 100 60
rect 200 0 300 60
<< labels >>
flabel metal1 40 20 60 40 0 FreeSans 16 0 0 0 left
port 1 nsew
flabel metal1 240 20 260 40 0 FreeSans 16 0 0 0 right
port 2 nsew
<< end >>
