* TOPAL start-up from a slow supply ramp, enabled throughout
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

Vdd vdd 0 pwl(0 0 1m {vdd})
Xdut vdd 0 pd_n vref topal
Cload vref 0 10p

* pd_n tied high through a kit inverter on the ramping supply
Vpd pd_in 0 0
Xdrv pd_in 0 0 vdd vdd pd_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vref) v(vdd)
tran 200n 1.5m
meas tran m_vref avg v(vref) from=1.45m to=1.5m
meas tran m_peak max v(vref)
echo "vref_v = $&m_vref"
echo "vref_peak_v = $&m_peak"
.endc
.end
