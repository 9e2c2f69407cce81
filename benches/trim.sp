* TOPAL output at each trim code, 27 C and 1.8 V, load 1 pF
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

* the rows run it at 27 C and 1.8 V, the production test's conditions, at each corner's process
Vdd vdd 0 {vdd}
Xdut vdd 0 pd_n trim3 trim2 trim1 trim0 vref topal
Cload vref 0 1p

* enabled at 2 us through a kit inverter
Vpd pd_in 0 pwl(0 {vdd} 2u {vdd} 2.1u 0)
Xdrv pd_in 0 0 vdd vdd pd_n sky130_fd_sc_hd__inv_1

* code 0000 for the wake, then -8 to +7 every 40 us from 120 us; the sources drive the kit inverters' inputs,
* so each is the complement of its bit: a binary count with the sign bit inverted
Vb0 trim0_b 0 pulse({vdd} 0 160u 10n 10n 39.99u 80u)
Vb1 trim1_b 0 pulse({vdd} 0 200u 10n 10n 79.99u 160u)
Vb2 trim2_b 0 pulse({vdd} 0 280u 10n 10n 159.99u 320u)
Vb3 trim3_b 0 pulse({vdd} 0 120u 10n 10n 319.99u 1)
Xb0 trim0_b 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
Xb1 trim1_b 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
Xb2 trim2_b 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
Xb3 trim3_b 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vref) v(trim3) v(trim2) v(trim1) v(trim0)
tran 100n 760u
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(vref) v(trim3) v(trim2) v(trim1) v(trim0)

* each code's output over the last 5 us of its 40 us, and how far it moved over the 5 us before
let level = vector(16)
let moved = vector(16)
let k = 0
foreach name m8 m7 m6 m5 m4 m3 m2 m1 0 p1 p2 p3 p4 p5 p6 p7
  let t_end = 160u + k * 40u
  let t_mid = t_end - 5u
  let t_start = t_mid - 5u
  meas tran late avg v(vref) from=$&t_mid to=$&t_end
  meas tran early avg v(vref) from=$&t_start to=$&t_mid
  let level[k] = late
  let moved[k] = abs(late - early)
  let code_v = level[k]
  echo "vref_code_{$name}_v = $&code_v"
  let k = k + 1
end

let steps = vector(15)
let k = 0
while k < 15
  let steps[k] = level[k + 1] - level[k]
  let k = k + 1
end
let step_min_mv = vecmin(steps) * 1e3
let step_max_mv = vecmax(steps) * 1e3
let range_low_mv = (level[0] - level[8]) * 1e3
let range_high_mv = (level[15] - level[8]) * 1e3
let moved_mv = vecmax(moved) * 1e3
echo "moved_mv = $&moved_mv"
* an unsettled code gives no figures
if moved_mv > 0.05
  echo "trim: a code moved more than 0.05 mV over its last 10 us, so no figures are printed"
else
  echo "step_min_mv = $&step_min_mv"
  echo "step_max_mv = $&step_max_mv"
  echo "range_low_mv = $&range_low_mv"
  echo "range_high_mv = $&range_high_mv"
end
.endc
.end
