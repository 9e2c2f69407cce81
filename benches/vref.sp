* TOPAL output voltage, enabled and settled
.include $ROOT/circuits/topal_pnp.spice
.include $ROOT/circuits/topal_res.spice
.include $ROOT/circuits/topal_pair.spice
.include $ROOT/circuits/topal_amp.spice
.include $ROOT/circuits/topal_branch.spice
.include $ROOT/circuits/topal_startup.spice
.include $ROOT/circuits/topal_pd.spice
.include $ROOT/circuits/topal_trim.spice
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 pd_n 0 0 0 0 vref topal
Cload vref 0 10p

* enable through a kit inverter on its own supply
Vdrv vdrv 0 {vdd}
Vpd pd_in 0 pwl(0 {vdd} 2u {vdd} 2.1u 0)
Xdrv pd_in 0 0 vdrv vdrv pd_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vref) v(pd_n)
* Start from zero with pd_n low, as a wake-up does: with the drain resistor chains the DC operating point at ff_hot
* landed on a false solution (vref at -2.36 and 3.19 V with one drawn cell extracted). Gear integrates the
* start, where the trapezoidal rule stalled on the drain nodes at ss_cold.
option method=gear
tran 500n 150u uic
meas tran m_vref avg v(vref) from=140u to=150u
meas tran m_ripple pp v(vref) from=140u to=150u
echo "vref_v = $&m_vref"
echo "vref_ripple_v = $&m_ripple"
.endc
.end
