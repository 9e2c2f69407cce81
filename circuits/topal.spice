* topal: power-gated 1.2 V bandgap reference

.subckt topal vdd vss pd_n vref
Xcore vdd vss pd_n vref g g topal_open
.ends topal
