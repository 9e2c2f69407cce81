* topal_startup: start-up of the reference loop and the amplifier bias

.subckt topal_startup vdd vss on vref g pbias

* sense node x, high while vref is low
* pulled up hard from vref when it is low, then by a 26 nA replica of the branch current
Xpv x vref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpr1 x g pr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpr2 pr g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trips near 0.8 V against the replica
Xns1 x vref ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xns2 ns vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate line pull-down, 0.7 uA at tt, under the second-stage load
Xkg1 g x kg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkg2 kg1 x kg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkg3 kg2 x kg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkg4 kg3 x kg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkg5 kg4 on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias kick
Xkb1 pbias x kb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkb2 kb1 x kb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkb3 kb2 x kb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkb4 kb3 x kb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkb5 kb4 on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load
Cw_x x vss 4f
Cw_g g vss 6f
Cw_pbias pbias vss 6f
Cw_vref vref vss 4f

.ends topal_startup
