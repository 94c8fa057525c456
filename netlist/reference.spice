* reference schematic
* Self-biased PTAT plus CTAT current reference with a 3-bit trim of its output legs
.subckt reference vdd vss nbias trim0 trim1 trim2 gp gc
* ptat core
XMa0 gn gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XMa1 gn gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XMb0 gp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XMb1 gp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XM1 gn gn a vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10
XM2 gp gn b vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10
XR1_0 b r1_1 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR1_1 r1_1 e8 vss sky130_fd_pr__res_high_po w=1.41 l=120
XQ a e8 vss pnp_pair
* ctat branch
XMc0 gc gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XMc1 gc gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XM3 gc gn c vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XR2_0 c r2_1 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_1 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_2 r2_2 r2_3 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_3 r2_3 r2_4 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_4 r2_4 r2_5 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_5 r2_5 r2_6 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_6 r2_6 r2_7 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_7 r2_7 r2_8 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_8 r2_8 r2_9 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_9 r2_9 r2_10 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_10 r2_10 r2_11 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_11 r2_11 r2_12 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_12 r2_12 r2_13 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_13 r2_13 r2_14 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_14 r2_14 r2_15 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_15 r2_15 r2_16 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_16 r2_16 r2_17 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_17 r2_17 r2_18 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_18 r2_18 r2_19 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_19 r2_19 r2_20 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_20 r2_20 r2_21 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_21 r2_21 r2_22 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_22 r2_22 r2_23 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_23 r2_23 r2_24 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR2_24 r2_24 vss vss sky130_fd_pr__res_high_po w=1.41 l=120
* output legs
XOp0 nbias gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XOp1 nbias gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XOp2 nbias gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XOp3 nbias gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XOp4 nbias gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XOp5 nbias gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XOp6 nbias gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XOp7 nbias gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XTp0a s0p gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XTp0b t0 gp s0p vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XTp1 t1 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XTp2a t2 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XTp2b t2 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XOc0 nbias gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XOc1 nbias gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XOc2 nbias gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XOc3 nbias gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XOc4 nbias gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XOc5 nbias gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XOc6 nbias gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XOc7 nbias gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XTc0a s0c gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XTc0b t0 gc s0c vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XTc1 t1 gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XTc2a t2 gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XTc2b t2 gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XS0 nbias trim0 t0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1 nbias trim1 t1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2 nbias trim2 t2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
* antenna diodes of the trim gates
XDt0 vss trim0 sky130_fd_pr__diode_pw2nd_05v5 area=0.1764 perim=1.68
XDt1 vss trim1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1764 perim=1.68
XDt2 vss trim2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1764 perim=1.68
Xn0 nbias nbias vss mirror_unit
Xn1 nbias nbias vss mirror_unit
* start-up
XK1 vss gn gp vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XCk k vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XK2 gp k vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XK3 k nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8
.ends
