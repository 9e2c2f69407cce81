TOPAL trim switches of R2 at code 1000, where all four are on
.include @HEADER@
.include @NETLIST@

* R2's current through the four switches in series, e3 where the loop puts it; the drain-chain side idles
Vdd vdd 0 {vdd}
Xtrim vdd 0 vdd 0 0 0 t8 t4 t2 t1 e3 0 0 0 0 0 0 0 0 0 0 topal_trim
Iswitch 0 t8 @I_R2@
Be3 e3 0 V = pwl(temper, @E3_PWL@)

.control
dc temp @T_START@ @T_STOP@ @T_STEP@
* the drops are tens of microvolts, so they are taken here and not from printed node voltages
let s8_ohm = (v(t8) - v(t4)) / @I_R2@
let s4_ohm = (v(t4) - v(t2)) / @I_R2@
let s2_ohm = (v(t2) - v(t1)) / @I_R2@
let s1_ohm = (v(t1) - v(e3)) / @I_R2@
set wr_singlescale
set wr_vecnames
wrdata switches.txt s8_ohm s4_ohm s2_ohm s1_ohm
.endc
.end
