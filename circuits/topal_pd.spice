* topal_pd: pd_n buffer and power-down clamps

.subckt topal_pd vdd vss pd_n on off g pbias nbias db vref bz a b tail da e2 e3

* buffer: l=0.5, about three times minimum, to keep leakage low; pfet twice the nfet width for a trip near mid-supply
Xi1p off pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xi1n off pd_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xi2p on off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xi2n on off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS gate lines to vdd
* 0.84/1 lifts the gate line to within 0.12 V of vdd about 100 ns after pd_n falls (power bench, tt)
Xcg g on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xcp pbias on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NMOS gate lines, first-stage outputs, the bias sense node, vref and the core branch nodes to vss
* minimum width, l=1: each holds a node against pA of leakage, and its own off leakage and junction stay small
Xcn nbias off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcz bz off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The pnp emitters hold a and b only from above. Unclamped, the pair's gates drag them to -0.3 V with the
* discharging tail, and a wake-up would then start from a state set by the length of the sleep.
* 0.84/1: as the tail, da and db fall in the first 30 ns of power-down, the pair's gates pull a and b below vss
* against their clamps, to -77 mV with 0.42/1 and the tail clamp at l=1, to -31 mV with this pair and l=2 there
Xca a off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xcb b off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* The emitters of Q2 and Q3 discharge only through R1, R2 and their pnp. Unclamped, e3 still sat at 0.27 V
* 300 ns after pd_n fell, and its fall after a wake coupled through the resistor row into R1, which held
* b and e2 6 mV below vss for 3 us; e2, between R1 and Q2 only, took a 24 mV dip at each power-down.
* l=1 as the clamps above, each leaking pA against the branches' 0.5 and 1 uA; minimum width on e2, 0.84 on e3
* as on a and b, since e3 also carries the trim switches' wide junctions and R2's taps
Xce2 e2 off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xce3 e3 off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Cc (12.8 pF) on db, the mirror gates (3.4 pF) on da and up to 10 pF of load on vref must reach vss within
* 300 ns at ss, 85 C: 1.5/0.5 gives a time constant near 40 ns on db and vref, 0.42/0.5 on da
Xcd db off vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcv vref off vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcda da off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* charge dummies on the resistor nodes
* A clamp's channel charge lands on its node as pd_n rises, and a, b and vref then sat 4 to 9 mV below vss
* until the core current started, about 3 us later. Each dummy has drain and source on the node and its gate
* on on, so it takes up the charge as the clamp lets it go. Half the clamp's W times L, as it takes the whole
* channel where the clamp gives half.
Xda a on a vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdb b on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xde2 e2 on e2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xde3 e3 on e3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdv vref on vref vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* hold, high until the bias runs: an inverter on bz
* minimum width, l=1; bz is clamped low in power-down, so hold sits at vdd there and draws only leakage
Xh1p hold bz vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xh1n hold bz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail to vss until the bias runs
* While the bias starts, pbias falls by about 1 V and pulls the tail down through the sources' gate-drain
* capacitance, and the pair's gates pass that on to a and b; unclamped, the tail took them to -0.05 V
* after a long power-down and to -0.12 V after 300 ns, where the drain chains stalled ngspice.
* The tail sources are off in power-down, so the clamp carries their leakage only.
* minimum width, l=2: slow enough that the tail's fall drags a and b less, and at vss within 300 ns
Xct tail hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load
Cw_pd_n pd_n vss 4f
* on and off also run to the clamps in topal_amp and topal_startup
Cw_off off vss 10f
Cw_on on vss 14f
Cw_g g vss 4f
Cw_pbias pbias vss 4f
Cw_nbias nbias vss 4f
Cw_db db vss 4f
Cw_vref vref vss 4f
Cw_bz bz vss 2f
Cw_a a vss 4f
Cw_b b vss 4f
Cw_tail tail vss 4f
Cw_da da vss 4f
Cw_e2 e2 vss 2f
Cw_e3 e3 vss 2f
Cw_hold hold vss 2f

.ends topal_pd
