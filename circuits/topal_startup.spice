* topal_startup: start-up of the reference loop and the amplifier bias

.subckt topal_startup vdd vss on off vref g pbias nbias bz

* sense node x, high while vref is low
* pulled up hard from vref when it is low, then by a replica of the branch current:
* three 0.5/20 pfets in series on g, about 37 nA at tt (two drew 52 nA, over the 50 nA budget)
Xpv x vref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpr1 x g pr1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpr2 pr1 g pr2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpr3 pr2 g vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trips near 0.8 V against the replica
Xns1 x vref ns vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xns2 ns vref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate line kick, ten long nfets in series, about 0.24 uA at tt, ss_cold and ff_hot alike
* It must stay below the diode current of the second stage at every corner (0.34 to 0.71 uA), so the amplifier keeps
* control of g while the kick runs and has little to take over when it ends.
Xkg1 g x kg1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkg2 kg1 x kg2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkg3 kg2 x kg3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkg4 kg3 x kg4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkg5 kg4 x kg5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkg6 kg5 x kg6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkg7 kg6 x kg7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkg8 kg7 x kg8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkg9 kg8 x kg9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkg10 kg9 x kg10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum switch at the foot, opened by on in power-down so the stack can't fight the clamp that holds g at vdd
Xkg11 kg10 on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias kick, twenty long nfets in series on pbias while vref is low
* It starts the beta multiplier and lifts the first-stage tail, so the amplifier follows the kick quickly.
* A stronger kick (four in series) let the tail drive db far past its operating point at ff_hot, and the
* output overshot by 180 mV at 1 pF; none at all left db slewing on 0.2 uA, 70 us to wake at ss_cold.
Xkb1 pbias x kb1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb2 kb1 x kb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb3 kb2 x kb3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb4 kb3 x kb4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb5 kb4 x kb5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb6 kb5 x kb6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb7 kb6 x kb7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb8 kb7 x kb8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb9 kb8 x kb9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb10 kb9 x kb10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb11 kb10 x kb11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb12 kb11 x kb12 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb13 kb12 x kb13 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb14 kb13 x kb14 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb15 kb14 x kb15 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb16 kb15 x kb16 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb17 kb16 x kb17 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb18 kb17 x kb18 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb19 kb18 x kb19 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkb20 kb19 x kb20 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* foot switch as Xkg11
Xkb21 kb20 on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias sense: bz is held low in power-down and rises once the beta multiplier runs
* a copy of the bias diode (0.1 uA) pulls bz up against a 1/10 copy of the nbias diode,
* so bz sits near vdd while the bias runs and draws about 5 nA
Xzp bz pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xzn bz nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* kick: while bz is low after power-down, push current into nbias until the bias has started;
* the vref-sensed kick above can end before the bias runs when vref rises fast into a small load
* Xks opens the path in power-down, where nbias is clamped to vss
Xks ks off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkz nbias bz ks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load
Cw_x x vss 4f
Cw_bz bz vss 2f
Cw_ks ks vss 2f
Cw_nbias nbias vss 2f
Cw_g g vss 6f
Cw_pbias pbias vss 6f
Cw_vref vref vss 4f
* stack nets, a short strap each
Cw_pr1 pr1 vss 2f
Cw_pr2 pr2 vss 2f
Cw_ns ns vss 2f
Cw_kg1 kg1 vss 2f
Cw_kg2 kg2 vss 2f
Cw_kg3 kg3 vss 2f
Cw_kg4 kg4 vss 2f
Cw_kg5 kg5 vss 2f
Cw_kg6 kg6 vss 2f
Cw_kg7 kg7 vss 2f
Cw_kg8 kg8 vss 2f
Cw_kg9 kg9 vss 2f
Cw_kg10 kg10 vss 2f
Cw_kb1 kb1 vss 2f
Cw_kb2 kb2 vss 2f
Cw_kb3 kb3 vss 2f
Cw_kb4 kb4 vss 2f
Cw_kb5 kb5 vss 2f
Cw_kb6 kb6 vss 2f
Cw_kb7 kb7 vss 2f
Cw_kb8 kb8 vss 2f
Cw_kb9 kb9 vss 2f
Cw_kb10 kb10 vss 2f
Cw_kb11 kb11 vss 2f
Cw_kb12 kb12 vss 2f
Cw_kb13 kb13 vss 2f
Cw_kb14 kb14 vss 2f
Cw_kb15 kb15 vss 2f
Cw_kb16 kb16 vss 2f
Cw_kb17 kb17 vss 2f
Cw_kb18 kb18 vss 2f
Cw_kb19 kb19 vss 2f
Cw_kb20 kb20 vss 2f
* on and off are loaded in topal_pd

.ends topal_startup
