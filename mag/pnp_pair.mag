magic
tech sky130A
<< psubdiff >>
rect 0 1964 1976 1976
rect 0 12 12 1964
rect 29 1935 657 1947
rect 29 1331 41 1935
rect 645 1331 657 1935
rect 29 1319 657 1331
rect 674 1935 1302 1947
rect 674 1331 686 1935
rect 1290 1331 1302 1935
rect 674 1319 1302 1331
rect 1319 1935 1947 1947
rect 1319 1331 1331 1935
rect 1935 1331 1947 1935
rect 1319 1319 1947 1331
rect 29 1290 657 1302
rect 29 686 41 1290
rect 645 686 657 1290
rect 29 674 657 686
rect 674 1290 1302 1302
rect 674 686 686 1290
rect 1290 686 1302 1290
rect 674 674 1302 686
rect 1319 1290 1947 1302
rect 1319 686 1331 1290
rect 1935 686 1947 1290
rect 1319 674 1947 686
rect 29 645 657 657
rect 29 41 41 645
rect 645 41 657 645
rect 29 29 657 41
rect 674 645 1302 657
rect 674 41 686 645
rect 1290 41 1302 645
rect 674 29 1302 41
rect 1319 645 1947 657
rect 1319 41 1331 645
rect 1935 41 1947 645
rect 1319 29 1947 41
rect 1964 12 1976 1964
rect 0 0 1976 12
<< psubdiffcont >>
rect 12 1947 1964 1964
rect 12 1319 29 1947
rect 657 1319 674 1947
rect 1302 1319 1319 1947
rect 1947 1319 1964 1947
rect 12 1302 1964 1319
rect 12 674 29 1302
rect 657 674 674 1302
rect 1302 674 1319 1302
rect 1947 674 1964 1302
rect 12 657 1964 674
rect 12 29 29 657
rect 657 29 674 657
rect 1302 29 1319 657
rect 1947 29 1964 657
rect 12 12 1964 29
<< locali >>
rect 0 1964 1976 1976
rect 0 12 12 1964
rect 29 1935 657 1947
rect 29 1658 41 1935
rect 318 1833 368 1935
rect 645 1658 657 1935
rect 29 1608 143 1658
rect 543 1608 657 1658
rect 29 1331 41 1608
rect 318 1331 368 1433
rect 645 1331 657 1608
rect 29 1319 657 1331
rect 674 1935 1302 1947
rect 674 1658 686 1935
rect 963 1833 1013 1935
rect 1290 1658 1302 1935
rect 674 1608 788 1658
rect 1188 1608 1302 1658
rect 674 1331 686 1608
rect 963 1331 1013 1433
rect 1290 1331 1302 1608
rect 674 1319 1302 1331
rect 1319 1935 1947 1947
rect 1319 1658 1331 1935
rect 1608 1833 1658 1935
rect 1935 1658 1947 1935
rect 1319 1608 1433 1658
rect 1833 1608 1947 1658
rect 1319 1331 1331 1608
rect 1608 1331 1658 1433
rect 1935 1331 1947 1608
rect 1319 1319 1947 1331
rect 29 1290 657 1302
rect 29 1013 41 1290
rect 318 1188 368 1290
rect 645 1013 657 1290
rect 29 963 143 1013
rect 543 963 657 1013
rect 29 686 41 963
rect 318 686 368 788
rect 645 686 657 963
rect 29 674 657 686
rect 674 1290 1302 1302
rect 674 1013 686 1290
rect 963 1188 1013 1290
rect 1290 1013 1302 1290
rect 674 963 788 1013
rect 1188 963 1302 1013
rect 674 686 686 963
rect 963 686 1013 788
rect 1290 686 1302 963
rect 674 674 1302 686
rect 1319 1290 1947 1302
rect 1319 1013 1331 1290
rect 1608 1188 1658 1290
rect 1935 1013 1947 1290
rect 1319 963 1433 1013
rect 1833 963 1947 1013
rect 1319 686 1331 963
rect 1608 686 1658 788
rect 1935 686 1947 963
rect 1319 674 1947 686
rect 29 645 657 657
rect 29 368 41 645
rect 318 543 368 645
rect 645 368 657 645
rect 29 318 143 368
rect 543 318 657 368
rect 29 41 41 318
rect 318 41 368 143
rect 645 41 657 318
rect 29 29 657 41
rect 674 645 1302 657
rect 674 368 686 645
rect 963 543 1013 645
rect 1290 368 1302 645
rect 674 318 788 368
rect 1188 318 1302 368
rect 674 41 686 318
rect 963 41 1013 143
rect 1290 41 1302 318
rect 674 29 1302 41
rect 1319 645 1947 657
rect 1319 368 1331 645
rect 1608 543 1658 645
rect 1935 368 1947 645
rect 1319 318 1433 368
rect 1833 318 1947 368
rect 1319 41 1331 318
rect 1608 41 1658 143
rect 1935 41 1947 318
rect 1319 29 1947 41
rect 1964 12 1976 1964
rect 0 0 1976 12
<< viali >>
rect 12 1947 1964 1964
rect 12 29 29 1947
rect 1947 29 1964 1947
rect 12 12 1964 29
<< metal1 >>
rect 0 1964 1976 1976
rect 0 12 12 1964
rect 29 1935 1947 1947
rect 29 41 41 1935
rect 505 1593 826 1673
rect 1150 1593 1471 1673
rect 303 1150 383 1471
rect 1593 1150 1673 1471
rect 303 505 383 826
rect 1593 505 1673 826
rect 505 303 826 383
rect 1150 303 1471 383
rect 1935 41 1947 1935
rect 29 29 1947 41
rect 1964 12 1976 1964
rect 0 0 1976 12
<< via1 >>
rect 958 958 1018 1018
rect 958 313 1018 373
<< metal2 >>
rect 958 1024 1018 1976
rect 952 1018 1024 1024
rect 952 958 958 1018
rect 1018 958 1024 1018
rect 952 952 1024 958
rect 952 373 1024 379
rect 952 313 958 373
rect 1018 313 1024 373
rect 952 307 1024 313
rect 958 0 1018 307
use pnp_unit  Q1
transform 1 0 988 0 1 988
box -259 -259 259 259
use pnp_unit  Q8a
transform 1 0 343 0 1 1633
box -259 -259 259 259
use pnp_unit  Q8b
transform 1 0 988 0 1 1633
box -259 -259 259 259
use pnp_unit  Q8c
transform 1 0 1633 0 1 1633
box -259 -259 259 259
use pnp_unit  Q8d
transform 1 0 343 0 1 988
box -259 -259 259 259
use pnp_unit  Q8e
transform 1 0 1633 0 1 988
box -259 -259 259 259
use pnp_unit  Q8f
transform 1 0 343 0 1 343
box -259 -259 259 259
use pnp_unit  Q8g
transform 1 0 988 0 1 343
box -259 -259 259 259
use pnp_unit  Q8h
transform 1 0 1633 0 1 343
box -259 -259 259 259
<< labels >>
flabel metal2 968 1936 1008 1976 0 FreeSans 80 0 0 0 e1
port 1 nsew
flabel metal2 968 0 1008 40 0 FreeSans 80 0 0 0 e8
port 2 nsew
flabel metal1 0 968 41 1008 0 FreeSans 80 0 0 0 vss
port 3 nsew
<< properties >>
string generator mag/pnp_pair.tcl
<< end >>
