* TOPAL wake-up by pd_n alone, load {cload}
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

* defaults for the rows that set no load; signoff's own values follow the deck and win
.param cload=1p

Vdd vdd 0 {vdd}
Xdut vdd 0 pd_n 0 0 0 0 vref topal
Cload vref 0 {cload}

* pd_n rises at 5 us through two kit inverters, as from the sequencer
Vpd pd_b 0 pwl(0 0 5u 0 5.001u {vdd})
Xpd1 pd_b 0 0 vdd vdd pd_n_b sky130_fd_sc_hd__inv_1
Xpd2 pd_n_b 0 0 vdd vdd pd_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vref) v(pd_n) v(vdd)
* 100 ns moved the wake time at ss_cold with 10 pF by 0.5 us against 20 ns, and 50 ns by 0.13 us
tran 50n 160u
set wr_singlescale
set wr_vecnames
wrdata wake_pd.txt v(vref) v(pd_n) v(vdd)
.endc
.end
