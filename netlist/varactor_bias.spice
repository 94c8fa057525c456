* varactor_bias schematic
* Four varactors on rf, each well biased from its tap of a ladder through a feed and bypassed to vss
.subckt varactor_bias vdd vss rf tap0 tap1 tap2 tap3
Xref vdd vss nbias vss vss vss gp gc reference
Xdist vdd vss gp gc tap0 tap1 tap2 tap3 well0 well1 well2 well3 distributor
* varactors of four cells each, one kit device in an n-well of its own a cell, the wells of a varactor joined
XV0a rf well0 vss varactor_hvt
XV0b rf well0 vss varactor_hvt
XV0c rf well0 vss varactor_hvt
XV0d rf well0 vss varactor_hvt
XV1a rf well1 vss varactor_hvt
XV1b rf well1 vss varactor_hvt
XV1c rf well1 vss varactor_hvt
XV1d rf well1 vss varactor_hvt
XV2a rf well2 vss varactor_hvt
XV2b rf well2 vss varactor_hvt
XV2c rf well2 vss varactor_hvt
XV2d rf well2 vss varactor_hvt
XV3a rf well3 vss varactor_hvt
XV3b rf well3 vss varactor_hvt
XV3c rf well3 vss varactor_hvt
XV3d rf well3 vss varactor_hvt
.ends
