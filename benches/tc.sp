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
* Each point starts from its own transient operating point, a wake from zero. From the neighbouring point Newton
* fails on the res_xhigh_po chains, and gmin stepping can land on a false solution (node b at 3.6 V at ff_hot and
* -10 C). The macro needs about 70 us at ss_cold to come within 1 %, so the wake gets 200 us, and a 20 us run
* from the operating point shows how far the output still moves over its last 10 us.
optran 0 0 0 500n 200u 0
save v(vref)
set values = ( )
set moves = ( )
set unsettled = 0
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  option temp=$celsius
  tran 500n 20u 10u
  let last = v(vref)[length(v(vref)) - 1]
  let move_mv = (vecmax(v(vref)) - vecmin(v(vref))) * 1e3
  echo "tc point at $celsius C: vref $&last V, moved $&move_mv mV over the last 10 us"
  if move_mv > 0.05
    set unsettled = 1
  end
  set values = ( $values $&last )
  set moves = ( $moves $&move_mv )
  destroy all
end

compose vref values $values
compose moved values $moves
let vmax = vecmax(vref)
let vmin = vecmin(vref)
let vmean = mean(vref)
let tc_ppm = (vmax - vmin) / (vmean * 125) * 1e6
let vcold = vref[0]
let vhot = vref[25]
let moved_mv = vecmax(moved)
echo "moved_mv = $&moved_mv"
* an unsettled point, or one off the started state (core off, or amplifier railed), gives no figures
if $unsettled = 1
  echo "tc: a point moved more than 0.05 mV over its last 10 us, so no figures are printed"
else
  if vmin > 1.1 & vmax < 1.3
    echo "tc_ppm = $&tc_ppm"
    echo "vref_mean_v = $&vmean"
    echo "vref_cold_v = $&vcold"
    echo "vref_hot_v = $&vhot"
  else
    echo "tc: the sweep left the started state, so no figures are printed"
  end
end
.endc
.end
