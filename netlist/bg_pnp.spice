* PNP pair and dummy ring

.subckt bg_pnp E1 E2 VSS

* BT1, centre column of the inner 2 x 3 block
xbt1a VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xbt1b VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* BT2, outer columns of the inner block
xbt2a VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xbt2b VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xbt2c VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xbt2d VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy ring of the 4 x 5 array
xdummy01 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdummy02 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdummy03 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdummy04 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdummy05 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdummy06 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdummy07 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdummy08 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdummy09 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdummy10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdummy11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdummy12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdummy13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdummy14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends bg_pnp
