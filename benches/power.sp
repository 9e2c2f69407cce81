* TOPAL supply current, enabled and in power-down
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 pd_n trim3 trim2 trim1 trim0 vref topal
Cload vref 0 10p

* trim code, 0000 unless a row sets trim_code (two's complement, -8 to +7), at logic levels of the supply
.param trim_code=0
.param trim_word={trim_code < 0 ? trim_code + 16 : trim_code}
Etrim3 trim3 0 vdd 0 {floor(trim_word / 8)}
Etrim2 trim2 0 vdd 0 {floor(trim_word / 4) - 2 * floor(trim_word / 8)}
Etrim1 trim1 0 vdd 0 {floor(trim_word / 2) - 2 * floor(trim_word / 4)}
Etrim0 trim0 0 vdd 0 {trim_word - 2 * floor(trim_word / 2)}

* pd_n through a kit inverter on its own supply, so the driver stays out of the figure
Vdrv vdrv 0 {vdd}
Vpd pd_in 0 pwl(0 {vdd} 2u {vdd} 2.1u 0 200u 0 200.1u {vdd})
Xdrv pd_in 0 0 vdrv vdrv pd_n sky130_fd_sc_hd__inv_1

* Gear integration: with the default trapezoidal rule the power-down current rang by +-6 nA from step
* to step around its 0.22 nA mean at ff_hot.
.option method=gear

.control
set num_threads=1
save v(vref) i(Vdd)
tran 500n 300u
let idd = -i(Vdd)
meas tran idd_on avg idd from=180u to=200u
meas tran idd_pd avg idd from=280u to=300u
meas tran vref_on avg v(vref) from=180u to=200u
meas tran vref_pd avg v(vref) from=280u to=300u
let idd_on_ua = idd_on * 1e6
let idd_pd_na = idd_pd * 1e9
echo "idd_on_ua = $&idd_on_ua"
echo "idd_pd_na = $&idd_pd_na"
echo "vref_on_v = $&vref_on"
echo "vref_pd_v = $&vref_pd"
.endc
.end
