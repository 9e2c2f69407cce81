* topal_startup: start-up of the reference loop and the amplifier bias

.subckt topal_startup vdd vss on off vref g pbias nbias bz tail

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

* gate line kick, two copies of the bias diode while x is high, 0.2 uA
* The bias and the core both follow T/R of the same resistor, so the kick stays at 40 to 50 % of the diode's current
* at every corner (0.14 of 0.34 uA at ss_cold, 0.23 of 0.45 at ff cold, 0.28 of 0.70 at ff hot) and the amplifier
* keeps driving db up while it runs. bz holds it off while the bz kick below overdrives nbias.
Xkm1 km nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xkm2 km nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xkx kx x km vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkr g bz kx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail boost while x is high, one more unit of the bias into the tail (0.1 uA on top of the tail's 0.8)
* It lifts db towards its operating point while the kick carries the core, for the wake-up at ss_cold with 10 pF.
* Two units on the 0.2 uA tail of the earlier amplifier drove db in so fast that the output overshot by 26 mV at
* ff, 1.62 V, 85 C.
* It is taken from a copy of its own, so neither bias line moves while it runs.
Xtm tm nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtx tx x tm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtr td bz tx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtd td td vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtb tail td vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds td at vdd in power-down, where no current defines it
Xtp td on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias sense: bz is held low in power-down and rises once the beta multiplier runs
* a copy of the bias diode (0.1 uA) pulls bz up against a 1/10 copy of the nbias diode,
* so bz sits near vdd while the bias runs and draws about 5 nA
Xzp bz pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xzn bz nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* kick: while bz is low after power-down, push current into nbias until the bias has started
* Xks opens the path in power-down, where nbias is clamped to vss
Xks ks off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkz nbias bz ks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps on the stack nodes
* Between off devices these nodes keep whatever the last edges coupled into them (km at -0.26 V, ns at -0.39 V,
* pr1 and pr2 at 2.0 V 300 ns after pd_n falls at ss, 1.62 V, 85 C), so each is clamped to the level that a long
* power-down leaves. km and tm also hold kx and tx through Xkx and Xtx, which x keeps on in power-down.
* minimum width, l=1, as the power-down block's clamps: each carries only the leakage of the off devices beside it
Xckm km off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xctm tm off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcns ns off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcks ks off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcp1 pr1 on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcp2 pr2 on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
Cw_km km vss 2f
Cw_kx kx vss 2f
Cw_tm tm vss 2f
Cw_tx tx vss 2f
Cw_td td vss 4f
* on and off are loaded in topal_pd

.ends topal_startup
