* TOPAL supply rejection
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 pd_n 0 0 0 0 vref topal
Cload vref 0 10p

Vdrv vdrv 0 {vdd}
Vpd pd_in 0 0
Xdrv pd_in 0 0 vdrv vdrv pd_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* Newton, then gmin and source stepping, and a transient only if all three fail
optran 1 1 1 100n 100u 0
save v(vref)
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"
* an operating point off the started state (core off, or amplifier railed) gives no figures
set started = 0
if vref_op > 1.1 & vref_op < 1.3
  set started = 1
end
ac dec 10 1 10meg
let rej = -db(v(vref))
let psrr_dc = rej[0]
meas ac psrr_1k find rej at=1e3
meas ac psrr_100k find rej at=1e5
if $started = 0
  echo "psrr: the operating point is not the started state, so no figures are printed"
else
  set wr_singlescale
  set wr_vecnames
  wrdata psrr.txt rej
  echo "psrr_dc_db = $&psrr_dc"
  echo "psrr_1k_db = $&psrr_1k"
  echo "psrr_100k_db = $&psrr_100k"
end
.endc
.end
