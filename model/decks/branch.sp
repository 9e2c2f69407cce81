TOPAL branch sources against the gate line over temperature
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Xbranch vdd 0 g a b vref a8 a4 a2 a1 b8 b4 b2 b1 topal_branch
* drain-chain switches at code 0000; R2's side idles at vss
Xtrim vdd 0 0 0 0 0 0 0 0 0 0 a8 a4 a2 a1 a b8 b4 b2 b1 b topal_trim
Vg g 0 0

* Operating points are found by gmin stepping alone. A plain Newton start puts the drain chains' trim segments at
* tens of volts a unit, where the kit's res_xhigh_po turns negative, and the sweep held that false state from 25
* to 45 C at ss_cold.
.option noopiter

* drains at the core and output voltages that the loop sets at each temperature
Va a a_drive 0
Ba a_drive 0 V = pwl(temper, @CORE_PWL@)
Vb b b_drive 0
Bb b_drive 0 V = pwl(temper, @CORE_PWL@)
Vout vref out_drive 0
Bout out_drive 0 V = @V_OUT@

.control
dc Vg @G_START@ @G_STOP@ @G_STEP@ temp @T_START@ @T_STOP@ @T_STEP@
set wr_singlescale
set wr_vecnames
wrdata branch.txt i(Va) i(Vb) i(Vout) v(xbranch.m1_drain)
.endc
.end
