* varactor_bias schematic
* Four varactors on rf, each well biased from its tap of a ladder through a feed and bypassed to vss
.subckt varactor_bias vdd vss rf tap0 tap1 tap2 tap3
Xref vdd vss nbias vss vss vss gp gc reference
Xdist vdd vss gp gc tap0 tap1 tap2 tap3 well0 well1 well2 well3 distributor
* varactors, four kit devices in each well
XV0a rf well0 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
XV0b rf well0 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
XV0c rf well0 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
XV0d rf well0 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
XV1a rf well1 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
XV1b rf well1 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
XV1c rf well1 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
XV1d rf well1 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
XV2a rf well2 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
XV2b rf well2 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
XV2c rf well2 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
XV2d rf well2 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
XV3a rf well3 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
XV3b rf well3 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
XV3c rf well3 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
XV3d rf well3 vss sky130_fd_pr__cap_var_hvt w=5 l=0.5
.ends
