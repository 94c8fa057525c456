* pnp_pair schematic
.subckt pnp_pair e1 e8 vss
XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8a vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8b vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8c vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8d vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8e vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8f vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8g vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8h vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
