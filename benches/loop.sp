* TOPAL reference loop gain by Tian's method
* the loop is broken between the amplifier output amp_out (driver) and the gate line g (load)
* by a 0 V probe Vi and a 0 A injector Ii, so the operating point is that of the closed loop
.include $ROOT/circuits/topal_open.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 pd_n trim3 trim2 trim1 trim0 vref amp_out g topal_open
Cload vref 0 {cload}

* trim code, 0000 unless a row sets trim_code (two's complement, -8 to +7), at logic levels of the supply
.param trim_code=0
.param trim_word={trim_code < 0 ? trim_code + 16 : trim_code}
Etrim3 trim3 0 vdd 0 {floor(trim_word / 8)}
Etrim2 trim2 0 vdd 0 {floor(trim_word / 4) - 2 * floor(trim_word / 8)}
Etrim1 trim1 0 vdd 0 {floor(trim_word / 2) - 2 * floor(trim_word / 4)}
Etrim0 trim0 0 vdd 0 {trim_word - 2 * floor(trim_word / 2)}

* probe: v(g) - v(amp_out) = Vi; Ii pushes current into amp_out
Vi g amp_out dc 0 ac 1
Ii 0 amp_out dc 0 ac 0

* enabled through a kit inverter on its own supply
Vdrv vdrv 0 {vdd}
Vpd pd_in 0 0
Xdrv pd_in 0 0 vdrv vdrv pd_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* Newton, then gmin and source stepping, and a transient only if all three fail
optran 1 1 1 100n 100u 0
save vref amp_out g vi#branch
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"
* an operating point off the started state (core off, or amplifier railed) gives no figures
set started = 0
if vref_op > 1.1 & vref_op < 1.3
  set started = 1
end
* run 1: voltage injection
ac dec 20 10m 1g
* run 2: current injection
alter Ii acmag=1
alter Vi acmag=0
ac dec 20 10m 1g
* Tv = -v(driver)/v(load); Ti = i(into driver)/i(into load); T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -ac1.v(amp_out)/ac1.v(g)
let iload = -ac2.i(vi)
let idrv = 1 - iload
let ti = idrv/iload
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tdb = db(t)
let tdeg = cph(t)*180/pi
let gain_db = tdb[0]
* T is real and positive at DC, so the margin is 180 deg plus the phase at crossover.
* The sweep starts at 10 mHz, well below the dominant pole near 1 kHz.
let dc_deg = tdeg[0]
meas ac m_ugf when tmag=1 fall=1
meas ac m_ph find tdeg when tmag=1 fall=1
let pm_deg = 180 + m_ph
if $started = 0
  echo "loop: the operating point is not the started state, so no figures are printed"
else
  set wr_singlescale
  set wr_vecnames
  wrdata loop.txt tdb tdeg
  echo "gain_db = $&gain_db"
  echo "ugf_hz = $&m_ugf"
  echo "dc_deg = $&dc_deg"
  if abs(dc_deg) < 10
    echo "pm_deg = $&pm_deg"
  else
    echo "loop: T is not positive at DC, so no margin is printed"
  end
end
.endc
.end
