* TOPAL wake-up by pd_n alone, load {cload}
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

* defaults for the rows that set no load; signoff's own values follow the deck and win
.param cload=1p

Vdd vdd 0 {vdd}
Xdut vdd 0 pd_n trim3 trim2 trim1 trim0 vref topal
Cload vref 0 {cload}

* trim code, 0000 unless a row sets trim_code (two's complement, -8 to +7), at logic levels of the supply
.param trim_code=0
.param trim_word={trim_code < 0 ? trim_code + 16 : trim_code}
Etrim3 trim3 0 vdd 0 {floor(trim_word / 8)}
Etrim2 trim2 0 vdd 0 {floor(trim_word / 4) - 2 * floor(trim_word / 8)}
Etrim1 trim1 0 vdd 0 {floor(trim_word / 2) - 2 * floor(trim_word / 4)}
Etrim0 trim0 0 vdd 0 {trim_word - 2 * floor(trim_word / 2)}

* pd_n rises at 5 us through two kit inverters, as from the sequencer
Vpd pd_b 0 pwl(0 0 5u 0 5.001u {vdd})
Xpd1 pd_b 0 0 vdd vdd pd_n_b sky130_fd_sc_hd__inv_1
Xpd2 pd_n_b 0 0 vdd vdd pd_n sky130_fd_sc_hd__inv_1

* 100 ns moved the wake time at ss_cold with 10 pF by 0.5 us against 20 ns, and 50 ns by 0.13 us. With 1 pF every
* corner is within 1 % 25 us after pd_n, so those runs end at 100 us, which moved no figure by 0.005 mV.
.tran 50n {cload > 5p ? 160u : 100u}

.control
set num_threads=1
save v(vref) v(pd_n) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata wake_pd.txt v(vref) v(pd_n) v(vdd)
.endc
.end
