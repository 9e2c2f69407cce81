* topal: power-gated 1.2 V bandgap reference

.subckt topal vdd vss pd_n trim3 trim2 trim1 trim0 vref
Xcore vdd vss pd_n trim3 trim2 trim1 trim0 vref g g topal_open
.ends topal
