magic
tech sky130A
<< metal1 >>
rect 0 0 100 50
<< labels >>
flabel metal1 80 10 90 20 0 FreeSans 16 0 0 0 high
port 2 nsew
flabel metal1 10 10 20 20 0 FreeSans 16 0 0 0 low
port 1 nsew
<< end >>
