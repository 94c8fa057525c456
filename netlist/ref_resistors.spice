* ref_resistors schematic
.subckt ref_resistors b e8 c vss
XR1_0 b r1_1 vss sky130_fd_pr__res_high_po w=1.41 l=120
XR1_1 r1_1 e8 vss sky130_fd_pr__res_high_po w=1.41 l=120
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
XD1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=120
XD29 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=120
.ends
