* TOPAL re-enable after 300 ns and after 5 us of power-down, load {cload}
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

* defaults for the rows that set no load; signoff's own values follow the deck and win
.param cload=1p

Vdd vdd 0 {vdd}
Xdut vdd 0 pd_n 0 0 0 0 vref topal
Cload vref 0 {cload}

* pd_n through two kit inverters, as from the sequencer
* The first wake at 5 us starts from the operating point in power-down, as after a long sleep. Power-downs of
* 300 ns at 105 us and of 5 us at 205.3 us follow. Each wake has 100 us, for 1 % in 43 us at ss, 1.62 V, -40 C
* and the script's 50 us flat window (every corner is within 10 uV 45 us after pd_n).
* 5 ns edges into the inverters: with 1 ns, ngspice stalled on the first falling edge at tt, 1.98 V, 85 C
* (timestep too small in R2) under the tight reltol below.
Vpd pd_b 0 pwl(0 0 5u 0 5.005u {vdd} 105u {vdd} 105.005u 0 105.3u 0 105.305u {vdd}
+ 205.3u {vdd} 205.305u 0 210.3u 0 210.305u {vdd})
Xpd1 pd_b 0 0 vdd vdd pd_n_b sky130_fd_sc_hd__inv_1
Xpd2 pd_n_b 0 0 vdd vdd pd_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* A tight reltol holds the overshoot at ff, 1.62 V, 85 C within 0.05 mV of a 5 ns step while the step stays
* at 100 ns; with the default reltol a 20 ns step read 0.3 mV low there.
option reltol=1e-5
save v(vref) v(pd_n) v(vdd)
tran 100n 310.3u
set wr_singlescale
set wr_vecnames
wrdata reenable.txt v(vref) v(pd_n) v(vdd)
.endc
.end
