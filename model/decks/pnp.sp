TOPAL pnp array at its branch currents over temperature
.include @HEADER@
.include @NETLIST@

* Q2 carries the core current, Q3 twice it
Xpnp e1 e2 e3 0 topal_pnp
Icore 0 sense @I_START@
Vsense sense e1 0
Fq2 0 e2 Vsense 1
Fq3 0 e3 Vsense 2

.control
dc Icore @I_START@ @I_STOP@ @I_STEP@ temp @T_START@ @T_STOP@ @T_STEP@
set wr_singlescale
set wr_vecnames
wrdata pnp.txt v(e1) v(e2) v(e3)
.endc
.end
