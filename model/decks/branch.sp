TOPAL branch sources against the gate line over temperature
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Xbranch vdd 0 g a b vref a8 a a a b8 b b b topal_branch
* The drain chains' segments are tied as code 0000 shorts them, and their switches are left out: with the switches
* in, a plain Newton start put the trim segments at tens of volts a unit, where the kit's res_xhigh_po turns
* negative, and the sweep held that false state from 25 to 45 C at ss_cold. Gmin stepping at every point avoided
* it but doubled the model bench's time. The three switches that are on add about 0.3 kOhm to 972 kOhm.
Vg g 0 0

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
