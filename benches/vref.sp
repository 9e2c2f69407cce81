* TOPAL output voltage, enabled and settled
.include $ROOT/circuits/topal_pnp.spice
.include $ROOT/circuits/topal_res.spice
.include $ROOT/circuits/topal_pair.spice
.include $ROOT/circuits/topal_amp.spice
.include $ROOT/circuits/topal_branch.spice
.include $ROOT/circuits/topal_startup.spice
.include $ROOT/circuits/topal_pd.spice
.include $ROOT/circuits/topal_trim.spice
.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 pd_n 0 0 0 0 vref topal
Cload vref 0 10p

* enabled through a kit inverter on its own supply
Vdrv vdrv 0 {vdd}
Vpd pd_in 0 0
Xdrv pd_in 0 0 vdrv vdrv pd_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* The operating point comes from a transient from zero over 200 us, a start-up, as in the tc bench. A DC operating
* point at ff_hot landed on a false solution of the drain chains (vref at -2.36 and 3.19 V with one drawn cell
* extracted), and a Gear transient from zero with pd_n released at 2 us ran the drain chain of M1 away at ss_cold
* with the pnp array extracted (a8 at 292 V, vref at 1.537 V) at every largest step from 500 down to 100 ns.
* A start-up can still end in such a state (the drain chain of M2 at 16 V and vref at -1.23 V in one mismatch
* sample at ff, 1.62 V, -40 C), so a result outside 1.1 to 1.3 V is woken again with 200 ns and then 1 us steps.
* A circuit that really settles outside the window reads the same at every step, and its last value is printed.
save v(vref) v(pd_n)
let rewakes = 0
foreach wake_step 500n 200n 1u
  optran 0 0 0 $wake_step 200u 0
  tran 500n 20u 10u
  meas tran m_vref avg v(vref) from=10u to=20u
  meas tran m_ripple pp v(vref) from=10u to=20u
  if m_vref > 1.1 & m_vref < 1.3
    break
  end
  if $wake_step ne 1u
    let rewakes = rewakes + 1
    echo "vref: the wake with $wake_step steps ended at $&m_vref V, so it is woken again"
  end
end
echo "vref_v = $&m_vref"
echo "vref_ripple_v = $&m_ripple"
echo "rewakes = $&rewakes"
.endc
.end
