magic
tech sky130A
magscale 1 2
<< mvnmos >>
rect 209 156 1809 956
rect 1869 156 2269 956
<< mvndiff >>
rect 156 944 209 956
rect 156 168 164 944
rect 198 168 209 944
rect 156 156 209 168
rect 1809 156 1869 956
rect 2269 944 2322 956
rect 2269 168 2280 944
rect 2314 168 2322 944
rect 2269 156 2322 168
<< mvndiffc >>
rect 164 168 198 944
rect 2280 168 2314 944
<< mvpsubdiff >>
rect 0 1133 2478 1157
rect 0 24 24 1133
rect 58 1075 2420 1099
rect 58 82 82 1075
rect 2396 82 2420 1075
rect 58 58 2420 82
rect 2454 24 2478 1133
rect 0 0 2478 24
<< mvpsubdiffcont >>
rect 24 1099 2454 1133
rect 24 58 58 1099
rect 2420 58 2454 1099
rect 24 24 2454 58
<< poly >>
rect 209 1028 2269 1038
rect 209 994 269 1028
rect 2209 994 2269 1028
rect 209 982 2269 994
rect 209 956 1809 982
rect 1869 956 2269 982
rect 209 130 1809 156
rect 1869 130 2269 156
<< polycont >>
rect 269 994 2209 1028
<< locali >>
rect 0 1133 2478 1157
rect 0 24 24 1133
rect 58 1075 2420 1099
rect 58 960 82 1075
rect 253 994 269 1028
rect 2209 994 2225 1028
rect 58 944 198 960
rect 58 168 164 944
rect 58 152 198 168
rect 2280 944 2314 960
rect 2280 152 2314 168
rect 58 82 82 152
rect 2396 82 2420 1075
rect 58 58 2420 82
rect 2454 24 2478 1133
rect 0 0 2478 24
<< viali >>
rect 24 1099 2454 1133
rect 24 58 58 1099
rect 289 994 2189 1028
rect 2280 168 2314 944
rect 2420 58 2454 1099
rect 24 24 2454 58
<< metal1 >>
rect 0 1133 2478 1157
rect 0 24 24 1133
rect 58 1075 2420 1099
rect 58 82 82 1075
rect 277 1028 2201 1034
rect 277 994 289 1028
rect 2189 994 2201 1028
rect 277 988 2201 994
rect 1207 970 1271 988
rect 2274 944 2320 956
rect 2274 588 2280 944
rect 2265 524 2280 588
rect 2274 168 2280 524
rect 2314 588 2320 944
rect 2314 524 2329 588
rect 2314 168 2320 524
rect 2274 156 2320 168
rect 2396 82 2420 1075
rect 58 58 2420 82
rect 2454 24 2478 1133
rect 0 0 2478 24
<< labels >>
flabel metal1 2277 536 2317 576 0 FreeSans 160 0 0 0 d
port 1 nsew
flabel metal1 1219 982 1259 1022 0 FreeSans 160 0 0 0 g
port 2 nsew
flabel metal1 1219 20 1259 60 0 FreeSans 160 0 0 0 vss
port 3 nsew
<< end >>
