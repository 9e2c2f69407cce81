* TOPAL trimmed at 27 C, then its output over temperature from -40 to 85 C, box method
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

* every point starts from zero, with the supply up in 1 us
Vdd vdd 0 pwl(0 0 1u {vdd})
Xdut vdd 0 pd_n trim3 trim2 trim1 trim0 vref topal
Cload vref 0 10p

* trim code at logic levels of the supply, 0000 until the control block sets the gains
Etrim3 trim3 0 vdd 0 0
Etrim2 trim2 0 vdd 0 0
Etrim1 trim1 0 vdd 0 0
Etrim0 trim0 0 vdd 0 0

* enabled at 2 us through a kit inverter on its own supply, which holds pd_n low through the ramp
Vdrv vdrv 0 {vdd}
Vpd pd_in 0 pwl(0 {vdd} 2u {vdd} 2.1u 0)
Xdrv pd_in 0 0 vdrv vdrv pd_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* Each point is its own uic transient of 220 us, whose last 10 us show how far the output still moves, as tc.sp's
* 200 us wake and 20 us run do. tc.sp's optran is not used: under mismatch it gave a failed or false point (vref
* from -1.37 to 2.82 V) in 8 of the first 41 tt samples. The supply ramps because with it switched on at once 9
* of 186 runs failed: 6 in their first nanoseconds (timestep too small in the trim switches), 2 stalled at -40 C
* for over 30 minutes, and one woke to a steady 1.68 V at 72.5 C. With the ramp all nine ran. Gear integrates
* the start, as in vref.sp.
option method=gear
save v(vref)
set curplot = new
set results = $curplot

* The code follows model/trim.py (halves rounded away from zero, clamp to -8..+7) from vref itself. No meter is modelled here,
* so the transistor output is read directly and the target is the output, not a meter reading.
let target = 1.2125
let step = 5.6e-3
let limit = 6e-3
let move_limit = 0.05e-3
let moved = 0
let lowest = 10
let highest = 0
let rewakes = 0
let failed = 0

* k = -1 at 27 C while trimming (code 0000, the code from it, at most one correction step), then eleven points
* every 12.5 C at the trimmed code. On tt samples 9 and 14 (codes 1101 and 1011) the eleven points give the box
* TC of tc.sp's 26 to within 0.05 ppm/C.
let settled = vector(11)
let code = 0
let code_first = 0
let stage = 0
let k = -1
while k < 11
  let celsius = 27
  if k >= 0
    let celsius = -40 + 12.5 * k
  end
  option temp=$&celsius

  let word = code
  if word < 0
    let word = code + 16
  end
  let bit3 = floor(word / 8)
  let bit2 = floor(word / 4) - 2 * floor(word / 8)
  let bit1 = floor(word / 2) - 2 * floor(word / 4)
  let bit0 = word - 2 * floor(word / 2)
  alter etrim3 gain = $&bit3
  alter etrim2 gain = $&bit2
  alter etrim1 gain = $&bit1
  alter etrim0 gain = $&bit0

  * A wake that ends off the started state is run again at other steps, and counted in rewakes. With the supply
  * on at once, one tt sample sat at 0.70 V for over 1 ms at -40 C with 500 ns steps and started with 1 us.
  let good = 0
  foreach wake_step 1u 500n 2u
    tran $wake_step 220u uic
    set point = $curplot
    let last = v(vref)[length(v(vref)) - 1]
    * spread over the last 10 us, with the earlier points shifted 10 V out of the way
    let late = time ge 210u
    let move = vecmax(v(vref) - (1 - late) * 10) - vecmin(v(vref) + (1 - late) * 10)
    setplot $results
    let reading = {$point}.last
    let point_move = {$point}.move
    destroy $point
    let move_mv = point_move * 1e3
    if point_move <= move_limit & reading > 1.1 & reading < 1.3
      let good = 1
      break
    end
    let rewakes = rewakes + 1
    echo "wake at $&celsius C, code $&code, $wake_step steps: vref $&reading V, moved $&move_mv mV, so woken again"
  end
  if good = 0
    let failed = 1
  end
  if point_move > moved
    let moved = point_move
  end
  if reading < lowest
    let lowest = reading
  end
  if reading > highest
    let highest = reading
  end

  if k >= 0
    let settled[k] = reading
    echo "tc point at $&celsius C, code $&code: vref $&reading V, moved $&move_mv mV over the last 10 us"
    let k = k + 1
  else
    echo "trim at 27 C, code $&code: vref $&reading V, moved $&move_mv mV over the last 10 us"
    if stage = 0
      let vref_0000 = reading
      let steps = (target - reading) / step
      let code = floor(abs(steps) + 0.5)
      if steps < 0
        let code = -code
      end
      if code > 7
        let code = 7
      end
      if code < -8
        let code = -8
      end
      let code_first = code
      let stage = 1
    else
      let error = reading - target
      let k = 0
      if stage = 1
        let error_first = error
        let next = code
        if error > limit
          let next = code - 1
        end
        if error < -limit
          let next = code + 1
        end
        if next > 7
          let next = 7
        end
        if next < -8
          let next = -8
        end
        if next <> code
          let code = next
          let stage = 2
          let k = -1
        end
      end
    end
  end
end

let trimmed_error_mv = error * 1e3
let error_first_mv = error_first * 1e3
let tc_trimmed_ppm = (vecmax(settled) - vecmin(settled)) / (mean(settled) * 125) * 1e6
let moved_mv = moved * 1e3
echo "moved_mv = $&moved_mv"
echo "rewakes = $&rewakes"
* an unsettled point, or one off the started state (core off, or amplifier railed), gives no figures
if failed
  echo "trim_tc: a point stayed off the started state at every wake step, so no figures are printed"
else
  echo "vref_0000_v = $&vref_0000"
  echo "code_first = $&code_first"
  echo "error_first_mv = $&error_first_mv"
  echo "code = $&code"
  echo "trimmed_error_mv = $&trimmed_error_mv"
  echo "tc_trimmed_ppm = $&tc_trimmed_ppm"
end
.endc
.end
