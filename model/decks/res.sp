TOPAL split resistors at their branch currents over temperature
.include @HEADER@
.include @NETLIST@

* the resistor ends sit near the emitter voltages of Q2 and Q3, R2 carries twice the R1 current
* R2 at code 0000 keeps its 8-unit segment and shorts the others. The taps are tied here and the bench adds the
* switches from their own run, because with the switches in this sweep ngspice can jump to a false state at ss_cold.
Xres b e2 vref t8 e3 e3 e3 e3 0 topal_res
Icore 0 sense @I_START@
Vsense sense b 0
Fr2 0 vref Vsense 2
Ve2 e2 0 @V_E2@
Ve3 e3 0 @V_E3@

.control
dc Icore @I_START@ @I_STOP@ @I_STEP@ temp @T_START@ @T_STOP@ @T_STEP@
set wr_singlescale
set wr_vecnames
wrdata res.txt v(b) v(vref)
.endc
.end
