TOPAL output over temperature, the whole macro
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/topal_open.spice
.include @ROOT@/circuits/topal.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 pd_n vref topal
Cload vref 0 10p

Vdrv vdrv 0 {vdd}
Vpd pd_in 0 0
Xdrv pd_in 0 0 vdrv vdrv pd_n sky130_fd_sc_hd__inv_1

.control
* each point from its own transient operating point, as in the tc bench
optran 0 0 0 100n 100u 0
save v(vref) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.g)
dc temp @T_START@ @T_STOP@ @T_STEP@
set wr_singlescale
set wr_vecnames
wrdata macro_tc.txt v(vref) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.g)
.endc
.end
