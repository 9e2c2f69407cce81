* TOPAL start-up from a supply ramp, enabled throughout, load {cload}
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

* defaults for the rows that set neither; signoff's own values follow the deck and win
.param cload=10p
.param ramp=1m

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Xdut vdd 0 pd_n trim3 trim2 trim1 trim0 vref topal
Cload vref 0 {cload}

* trim code, 0000 unless a row sets trim_code (two's complement, -8 to +7), at logic levels of the supply
.param trim_code=0
.param trim_word={trim_code < 0 ? trim_code + 16 : trim_code}
Etrim3 trim3 0 vdd 0 {floor(trim_word / 8)}
Etrim2 trim2 0 vdd 0 {floor(trim_word / 4) - 2 * floor(trim_word / 8)}
Etrim1 trim1 0 vdd 0 {floor(trim_word / 2) - 2 * floor(trim_word / 4)}
Etrim0 trim0 0 vdd 0 {trim_word - 2 * floor(trim_word / 2)}

* pd_n tied high through a kit inverter on the ramping supply
Vpd pd_in 0 0
Xdrv pd_in 0 0 vdd vdd pd_n sky130_fd_sc_hd__inv_1

* The hand-over needs 100 ns steps in a 10 or 100 us ramp (with the earlier gate-line kick, 200 ns moved the
* overshoot by 2 mV at ff, 85 C) and 200 ns in a 1 ms ramp with 1 pF (500 ns moved it by 0.23 mV at ss_cold).
* With 10 pF the 1 ms ramp takes 500 ns, which moved the overshoot by 0.1 mV at most and the output not at all.
* The run ends 200 us after a fast ramp and 100 us after a 1 ms ramp, where the 50 us average is within 0.01 mV
* of its value 250 us after the ramp at every corner and mismatch sample.
.param tran_step={ramp > 500u && cload > 5p ? 500n : max(100n, ramp/5000)}
.param tran_tail={ramp > 500u ? 100u : 200u}
.tran {tran_step} {ramp + tran_tail}

.control
set num_threads=1
save v(vref) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vref) v(vdd)
* the last 50 us set the final value, which the peak is measured against
let end = time[length(time) - 1]
let tail = end - 50u
meas tran m_vref avg v(vref) from=$&tail to=$&end
meas tran m_ripple pp v(vref) from=$&tail to=$&end
meas tran m_peak max v(vref)
let overshoot = (m_peak - m_vref) * 1e3
echo "vref_v = $&m_vref"
echo "vref_ripple_v = $&m_ripple"
echo "vref_peak_v = $&m_peak"
echo "overshoot_mv = $&overshoot"
.endc
.end
