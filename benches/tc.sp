* TOPAL output over temperature, box method from -40 to 85 C
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 pd_n vref topal
Cload vref 0 10p

Vdrv vdrv 0 {vdd}
Vpd pd_in 0 0
Xdrv pd_in 0 0 vdrv vdrv pd_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* Each point takes its own 100 us transient operating point. From the neighbouring point Newton fails on the
* res_xhigh_po chains, and gmin stepping can land on a false solution (node b at 3.6 V at ff_hot and -10 C).
optran 0 0 0 100n 100u 0
save v(vref)
dc temp -40 85 5
let vmax = vecmax(v(vref))
let vmin = vecmin(v(vref))
let vmean = mean(v(vref))
let tc_ppm = (vmax - vmin) / (vmean * 125) * 1e6
let vcold = v(vref)[0]
let vhot = v(vref)[25]
* a point off the started state (core off, or amplifier railed) anywhere in the sweep gives no figures
if vmin > 1.1 & vmax < 1.3
  echo "tc_ppm = $&tc_ppm"
  echo "vref_mean_v = $&vmean"
  echo "vref_cold_v = $&vcold"
  echo "vref_hot_v = $&vhot"
else
  echo "tc: the sweep left the started state, so no figures are printed"
end
.endc
.end
