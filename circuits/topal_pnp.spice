* topal_pnp: bipolar array of the bandgap core

.subckt topal_pnp e1 e2 e3 vss

* Q1, centre of the 3x3 array, 0.5 uA
Xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68

* Q2, eight units around Q1 for the 1:8 ratio
Xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
Xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
Xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
Xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
Xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
Xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
Xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
Xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68

* Q3, two units at 1 uA so each runs at the current density of Q1
Xq3a vss vss e3 sky130_fd_pr__pnp_05v5_W0p68L0p68
Xq3b vss vss e3 sky130_fd_pr__pnp_05v5_W0p68L0p68

* dummies with the emitter tied to base, which with Q3 fill the ring of 16 around the 3x3 centre
Xd01 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
Xd02 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
Xd03 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
Xd04 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
Xd05 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
Xd06 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
Xd07 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
Xd08 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
Xd09 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
Xd10 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
Xd11 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
Xd12 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
Xd13 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
Xd14 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68

.ends topal_pnp
