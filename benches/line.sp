* TOPAL supply steps with the macro enabled, load {cload}
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

* supply: 1.62 to 1.98 V and back with 10 us edges, then with 1 us edges, then 100 mV in 1 us at the low end
* The output is within 10 uV of its settled value 36 us after an edge at every corner (99 us after the wake),
* so each edge is followed by 60 us, which leave the script's 20 us flat window and 10 us average clear of it.
Vdd vdd 0 pwl(0 1.62 120u 1.62 130u 1.98 190u 1.98 200u 1.62 260u 1.62 261u 1.98 321u 1.98 322u 1.62
+ 382u 1.62 383u 1.72 443u 1.72 444u 1.62 504u 1.62)
Xdut vdd 0 pd_n trim3 trim2 trim1 trim0 vref topal
Cload vref 0 {cload}

* trim code, 0000 unless a row sets trim_code (two's complement, -8 to +7), at logic levels of the supply
.param trim_code=0
.param trim_word={trim_code < 0 ? trim_code + 16 : trim_code}
Etrim3 trim3 0 vdd 0 {floor(trim_word / 8)}
Etrim2 trim2 0 vdd 0 {floor(trim_word / 4) - 2 * floor(trim_word / 8)}
Etrim1 trim1 0 vdd 0 {floor(trim_word / 2) - 2 * floor(trim_word / 4)}
Etrim0 trim0 0 vdd 0 {trim_word - 2 * floor(trim_word / 2)}

* enabled at 2 us through a kit inverter on the same supply
Vpd pd_in 0 pwl(0 1.62 2u 1.62 2.1u 0)
Xdrv pd_in 0 0 vdd vdd pd_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vref) v(vdd)
* 100 ns steps move the deviations by less than 0.1 mV and the settled shift not at all against 20 ns
* Start from zero with pd_n low, as a wake-up does: at ss, 85 C and code 1000 the DC operating point in power-down
* landed on a false solution of the drain chain (node b at -0.86 V, e2 at 1.12 V) and the macro never started.
tran 100n 504u uic
set wr_singlescale
set wr_vecnames
wrdata line.txt v(vref) v(vdd)
.endc
.end
