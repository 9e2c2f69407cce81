* TOPAL re-enable after 300 ns and after 5 us of power-down, load {cload}
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

* defaults for the rows that set no load; signoff's own values follow the deck and win
.param cload=1p

Vdd vdd 0 {vdd}
Xdut vdd 0 pd_n vref topal
Cload vref 0 {cload}

* pd_n through two kit inverters, as from the sequencer
* first wake at 5 us from the operating point in power-down, then 300 ns and 5 us of power-down,
* each wake given 150 us to settle
Vpd pd_b 0 pwl(0 0 5u 0 5.001u {vdd} 155u {vdd} 155.001u 0 155.3u 0 155.301u {vdd}
+ 305.3u {vdd} 305.301u 0 310.3u 0 310.301u {vdd})
Xpd1 pd_b 0 0 vdd vdd pd_n_b sky130_fd_sc_hd__inv_1
Xpd2 pd_n_b 0 0 vdd vdd pd_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vref) v(pd_n) v(vdd)
tran 20n 460.3u
set wr_singlescale
set wr_vecnames
wrdata reenable.txt v(vref) v(pd_n) v(vdd)
.endc
.end
