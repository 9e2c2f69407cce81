* TOPAL output over temperature, box method from -40 to 85 C
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 pd_n 0 0 0 0 vref topal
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
save v(vref)
* results stay in a plot of their own, since a value passed through a variable keeps only six digits
set curplot = new
set results = $curplot
let settled = vector(26)
let moved = vector(26)
let rewakes = 0
let k = 0
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  option temp=$celsius

  * A wake can end in a false state of the resistor chains (vref at 3.23 V, above the supply, at ff_hot and
  * -30 C with 500 ns steps), so a point off the started state is woken again at other steps and counted.
  foreach wake_step 500n 200n 1u
    optran 0 0 0 $wake_step 200u 0
    tran 500n 20u 10u
    set point = $curplot
    let last = v(vref)[length(v(vref)) - 1]
    let move = vecmax(v(vref)) - vecmin(v(vref))
    setplot $results
    let reading = {$point}.last
    let point_move = {$point}.move
    destroy $point
    if reading > 1.1 & reading < 1.3
      break
    end
    let rewakes = rewakes + 1
    echo "tc point at $celsius C: the wake with $wake_step steps ended at vref $&reading V, so it is woken again"
  end

  let settled[k] = reading
  let moved[k] = point_move
  let move_mv = point_move * 1e3
  echo "tc point at $celsius C: vref $&reading V, moved $&move_mv mV over the last 10 us"
  let k = k + 1
end
echo "rewakes = $&rewakes"

let vmax = vecmax(settled)
let vmin = vecmin(settled)
let vmean = mean(settled)
let tc_ppm = (vmax - vmin) / (vmean * 125) * 1e6
let vcold = settled[0]
let vhot = settled[25]
let moved_mv = vecmax(moved) * 1e3
echo "moved_mv = $&moved_mv"
* an unsettled point, or one off the started state (core off, or amplifier railed), gives no figures
if moved_mv > 0.05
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
