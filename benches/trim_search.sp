* TOPAL production trim on one part, 27 C and 1.8 V, through the stated meter
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

Vdd vdd 0 {vdd}
Xtopal vdd 0 pd_n trim3 trim2 trim1 trim0 vref topal
Cload vref 0 1p

* supply level for the control block
.csparam vdd_level = {vdd}

* meter on vref: 1 GOhm, 5 pF and 0.5 nA of leakage out of the pin
Rmeter vref 0 1G
Cmeter vref 0 5p
Imeter vref 0 0.5n

* bench drives, inverted by the kit inverters below
* en: up at 5 us, then low for 1 us at 131 us and at 258 us, so that the sequencer takes the written code
* The clock comes from a sine that the kit inverter squares: a PWL source's corners restart the time step four
* times a period, and the run took twice as long with them.
Vclk clk_b 0 SIN({vdd/2} {vdd/2} 1meg 0 0 90)
Vrst rst_b 0 PWL(0 {vdd} 2u {vdd} 2.001u 0)
Ven en_b 0 PWL(0 {vdd} 5u {vdd} 5.001u 0 131u 0 131.001u {vdd} 132u {vdd} 132.001u 0
+ 258u 0 258.001u {vdd} 259u {vdd} 259.001u 0)
Xclk clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
Xrst rst_b 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1
Xen en_b 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* code register, written by the control block below
Vt3 trim_in3_b 0 {vdd}
Vt2 trim_in2_b 0 {vdd}
Vt1 trim_in1_b 0 {vdd}
Vt0 trim_in0_b 0 {vdd}
Xt3 trim_in3_b 0 0 vdd vdd trim_in3 sky130_fd_sc_hd__inv_1
Xt2 trim_in2_b 0 0 vdd vdd trim_in2 sky130_fd_sc_hd__inv_1
Xt1 trim_in1_b 0 0 vdd vdd trim_in1 sky130_fd_sc_hd__inv_1
Xt0 trim_in0_b 0 0 vdd vdd trim_in0 sky130_fd_sc_hd__inv_1

* sequencer in Icarus
* The vectors follow the port order of topal_seq. An unknown output reads low,
* so the operating point starts in power-down.
Ain [clk rst_n en trim_in3 trim_in2 trim_in1 trim_in0] [clk_d rst_n_d en_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d]
+ to_logic
Aseq [clk_d rst_n_d en_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d]
+ [pd_n_d ready_d trim3_d trim2_d trim1_d trim0_d] sequencer
Aout [pd_n_d ready_d trim3_d trim2_d trim1_d trim0_d] [pd_n_seq ready trim3 trim2 trim1 trim0] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/topal_seq.vvp"]

* pd_n buffer
Xpd1 pd_n_seq 0 0 vdd vdd pd_n_b sky130_fd_sc_hd__inv_1
Xpd2 pd_n_b 0 0 vdd vdd pd_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vref ready trim3 trim2 trim1 trim0

* target and step of the procedure, and the meter's reading of the target through 0.52 MOhm of source resistance
let target = 1.2125
let step = 5.6e-3
let limit = 6e-3
let source = 0.52e6
let target_reading = target * 1e9 / (1e9 + source) - 0.5e-9 * source * 1e9 / (1e9 + source)
* print keeps every digit, where echo of a variable keeps six
let target_v = target
let step_v = step
let target_reading_v = target_reading
print target_v step_v target_reading_v

* READY rises near 103 us; the meter settles with 0.52 MOhm on 6 pF, 3.1 us, and is read eight of those later
stop when time > 130u
tran 100n 384u

* measure at code 0000
meas tran reading avg v(vref) from=128u to=130u
meas tran ready_level find v(ready) at=130u
let reading_0000 = reading
let ready_0000_v = ready_level
let reading_0000_v = reading_0000
print ready_0000_v reading_0000_v

* code from the nominal step, halves rounded away from zero, clamped, written as two's complement
let steps = (target_reading - reading_0000) / step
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
let code_written = code
print code_written
let word = code
if word < 0
  let word = code + 16
end
let bit3 = floor(word / 8)
let bit2 = floor(word / 4) - 2 * floor(word / 8)
let bit1 = floor(word / 2) - 2 * floor(word / 4)
let bit0 = word - 2 * floor(word / 2)
let level3 = vdd_level * (1 - bit3)
let level2 = vdd_level * (1 - bit2)
let level1 = vdd_level * (1 - bit1)
let level0 = vdd_level * (1 - bit0)
alter vt3 dc = $&level3
alter vt2 dc = $&level2
alter vt1 dc = $&level1
alter vt0 dc = $&level0

* en cycles at 131 us; measure again once READY is back and the meter has settled
delete all
stop when time > 257u
resume
meas tran reading avg v(vref) from=255u to=257u
meas tran ready_level find v(ready) at=257u
let reading_trimmed = reading
let ready_trimmed_v = ready_level
let reading_trimmed_v = reading_trimmed
print ready_trimmed_v reading_trimmed_v

* one step more where the part still misses the target by more than the limit
let final_code = code
let miss = reading_trimmed - target_reading
if miss > limit
  let final_code = code - 1
end
if miss < -limit
  let final_code = code + 1
end
if final_code > 7
  let final_code = 7
end
if final_code < -8
  let final_code = -8
end
let code_final = final_code
print code_final
if final_code = code
  let reading_final_v = reading_trimmed
  let ready_final_v = ready_level
  print reading_final_v ready_final_v
else
  let word = final_code
  if word < 0
    let word = final_code + 16
  end
  let bit3 = floor(word / 8)
  let bit2 = floor(word / 4) - 2 * floor(word / 8)
  let bit1 = floor(word / 2) - 2 * floor(word / 4)
  let bit0 = word - 2 * floor(word / 2)
  let level3 = vdd_level * (1 - bit3)
  let level2 = vdd_level * (1 - bit2)
  let level1 = vdd_level * (1 - bit1)
  let level0 = vdd_level * (1 - bit0)
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  delete all
  resume
  meas tran reading avg v(vref) from=382u to=384u
  meas tran ready_level find v(ready) at=384u
  let reading_final_v = reading
  let ready_final_v = ready_level
  print reading_final_v ready_final_v
end
.endc
.end
