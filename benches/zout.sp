* TOPAL output impedance, the resistance that a load on vref works against
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 pd_n 0 0 0 0 vref topal
Cload vref 0 1p

* 1 A of AC into the output reads its impedance in ohms
Iz 0 vref dc 0 ac 1

Vdrv vdrv 0 {vdd}
Vpd pd_in 0 0
Xdrv pd_in 0 0 vdrv vdrv pd_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
optran 1 1 1 100n 100u 0
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"
* an operating point off the started state (core off, or amplifier railed) gives no figures
set started = 0
if vref_op > 1.1 & vref_op < 1.3
  set started = 1
end
ac dec 10 1 1meg
let z = mag(v(vref))
let zout_dc = z[0] / 1e3
meas ac z100k find z at=1e5
let zout_100k = z100k / 1e3
if $started = 1
  echo "zout_dc_kohm = $&zout_dc"
  echo "zout_100k_kohm = $&zout_100k"
else
  echo "zout: the operating point is not the started state, so no figures are printed"
end
.endc
.end
