* topal_startup: start-up of the reference loop and the amplifier bias

.subckt topal_startup vdd vss on off vref g pbias nbias bz da db x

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

* preset of the first-stage output while x is high
* db, da and a replica diode of the transconductor are joined, and ten units of the bias (1 uA at tt) charge
* them on top of the tail. The joined node settles where the mirror and the replica share that current, which
* puts the transconductor near its operating current whatever the pair sees, so the core comes up on the
* loop's own drive and the loop takes over from its operating point when x falls.
* ten separate units of the bias pfet, since a wider device sits higher in Vth
Xpu1 ps pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpu2 ps pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpu3 ps pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpu4 ps pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpu5 ps pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpu6 ps pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpu7 ps pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpu8 ps pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpu9 ps pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpu10 ps pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* With x low ps rises to vdd and the units carry nothing.
Xps ps x dr vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* twice the transconductor's width at its length; at ff, 1.62 V, 85 C the wake overshoot moves by about 1 mV from
* 5.5 to 6.5 um, and 9 um leaves db 14 mV low at the hand-over
Xdr dr dr vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* minimum switches; settled, da and db differ by 3 mV at most and dr falls near vss, so each leaks a few pA
Xpre db x dr vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xjoin db x da vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
* Between off devices these nodes keep whatever the last edges coupled into them (ns at -0.39 V, pr1 and pr2 at
* 2.0 V 300 ns after pd_n falls at ss, 1.62 V, 85 C), so each is clamped to the level that a long power-down leaves.
* The preset's ps and dr need none: x is high in power-down, so they are joined to db and da, which topal_pd clamps.
* minimum width, l=1, as the power-down block's clamps: each carries only the leakage of the off devices beside it
Xcns ns off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcks ks off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcp1 pr1 on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcp2 pr2 on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load
* x runs on to the switches here and to the drive limit in topal_amp
Cw_x x vss 8f
Cw_bz bz vss 2f
Cw_ks ks vss 2f
Cw_nbias nbias vss 2f
Cw_g g vss 6f
Cw_pbias pbias vss 10f
Cw_vref vref vss 4f
Cw_da da vss 4f
Cw_db db vss 4f
* stack nets, a short strap each
Cw_pr1 pr1 vss 2f
Cw_pr2 pr2 vss 2f
Cw_ns ns vss 2f
* across the ten units
Cw_ps ps vss 6f
Cw_dr dr vss 2f
* on and off are loaded in topal_pd

.ends topal_startup
