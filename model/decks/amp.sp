TOPAL error amplifier, gate line against input difference over temperature
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Xpair tail ina inb da db topal_pair
Xamp vdd 0 tail da db amp_out pbias nbias vdd 0 0 topal_amp

* inputs at the core voltage of each temperature; ina is the Q1 side
Bcm inb 0 V = pwl(temper, @CORE_PWL@)
Vid ina inb 0

.control
dc Vid @D_START@ @D_STOP@ @D_STEP@ temp @T_START@ @T_STOP@ @T_STEP@
set wr_singlescale
set wr_vecnames
wrdata amp.txt v(amp_out) v(tail)
.endc
.end
