* TOPAL trimmed at 27 C, then its output over temperature from -40 to 85 C, box method
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 pd_n trim3 trim2 trim1 trim0 vref topal
Cload vref 0 10p

* trim code at logic levels of the supply, 0000 until the control block sets the gains
Etrim3 trim3 0 vdd 0 0
Etrim2 trim2 0 vdd 0 0
Etrim1 trim1 0 vdd 0 0
Etrim0 trim0 0 vdd 0 0

Vdrv vdrv 0 {vdd}
Vpd pd_in 0 0
Xdrv pd_in 0 0 vdrv vdrv pd_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* Each point wakes from zero and then runs 20 us, as in tc.sp, because from a neighbouring point Newton can land
* on a false solution of the resistor chains. The wake steps at 1 us, not 500 ns: at 500 ns one tt sample failed
* the wake's first time point (47.5 C, code 0001), and elsewhere the settled outputs of the two agree within 20 uV.
optran 0 0 0 1u 200u 0
save v(vref)
set curplot = new
set results = $curplot

* The code follows model/trim.py (round half up, clamp to -8..+7) from vref itself. No meter is modelled here,
* so the transistor output is read directly and the target is the output, not a meter reading.
let target = 1.2125
let step = 5.6e-3
let limit = 6e-3
let moved = 0
let lowest = 10
let highest = 0

* 27 C: code 0000, then the code from it, then at most one correction step
option temp=27
let code = 0
let stage = 0
while stage < 3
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

  tran 500n 20u 10u
  set point = $curplot
  let last = v(vref)[length(v(vref)) - 1]
  let move = vecmax(v(vref)) - vecmin(v(vref))
  setplot $results
  let reading = {$point}.last
  let point_move = {$point}.move
  destroy $point
  if point_move > moved
    let moved = point_move
  end
  if reading < lowest
    let lowest = reading
  end
  if reading > highest
    let highest = reading
  end
  echo "trim at 27 C, code $&code: vref $&reading V"

  if stage = 0
    let vref_0000 = reading
    let code = floor((target - reading) / step + 0.5)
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
    let stage = 3
    if code = code_first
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
      end
    end
  end
end
let trimmed_error_mv = error * 1e3
let error_first_mv = error_first * 1e3

* Eleven points every 12.5 C, trimmed and then at code 0000. On tt sample 1 (code 0001) they read 26.26 ppm/C
* against 26.25 ppm/C from tc.sp's 26 points.
let codes = vector(2)
let codes[0] = code
let codes[1] = 0
let curves = vector(22)
let k = 0
let pass = 0
while pass < 2
  let sweep_code = codes[pass]
  let word = sweep_code
  if word < 0
    let word = sweep_code + 16
  end
  let bit3 = floor(word / 8)
  let bit2 = floor(word / 4) - 2 * floor(word / 8)
  let bit1 = floor(word / 2) - 2 * floor(word / 4)
  let bit0 = word - 2 * floor(word / 2)
  alter etrim3 gain = $&bit3
  alter etrim2 gain = $&bit2
  alter etrim1 gain = $&bit1
  alter etrim0 gain = $&bit0

  foreach celsius -40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85
    option temp=$celsius
    tran 500n 20u 10u
    set point = $curplot
    let last = v(vref)[length(v(vref)) - 1]
    let move = vecmax(v(vref)) - vecmin(v(vref))
    setplot $results
    let curves[k] = {$point}.last
    let point_move = {$point}.move
    destroy $point
    if point_move > moved
      let moved = point_move
    end
    let reading = curves[k]
    let move_mv = point_move * 1e3
    echo "tc point at $celsius C, code $&sweep_code: vref $&reading V, moved $&move_mv mV over the last 10 us"
    let k = k + 1
  end
  let pass = pass + 1
end

let trimmed = curves[0,10]
let untrimmed = curves[11,21]
let tc_trimmed_ppm = (vecmax(trimmed) - vecmin(trimmed)) / (mean(trimmed) * 125) * 1e6
let tc_untrimmed_ppm = (vecmax(untrimmed) - vecmin(untrimmed)) / (mean(untrimmed) * 125) * 1e6
if vecmin(curves) < lowest
  let lowest = vecmin(curves)
end
if vecmax(curves) > highest
  let highest = vecmax(curves)
end
let moved_mv = moved * 1e3
echo "moved_mv = $&moved_mv"
* an unsettled point, or one off the started state (core off, or amplifier railed), gives no figures
if moved_mv > 0.05
  echo "trim_tc: a point moved more than 0.05 mV over its last 10 us, so no figures are printed"
else
  if lowest > 1.1 & highest < 1.3
    echo "vref_0000_v = $&vref_0000"
    echo "code_first = $&code_first"
    echo "error_first_mv = $&error_first_mv"
    echo "code = $&code"
    echo "trimmed_error_mv = $&trimmed_error_mv"
    echo "tc_trimmed_ppm = $&tc_trimmed_ppm"
    echo "tc_untrimmed_ppm = $&tc_untrimmed_ppm"
  else
    echo "trim_tc: a point left the started state, so no figures are printed"
  end
end
.endc
.end
