* topal_amp: bias, tail, mirror load and second stage of the error amplifier

.subckt topal_amp vdd vss tail da db amp_out pbias nbias on off x

* beta-multiplier bias, 0.1 uA a branch
* 4:1 in weak inversion across 520 kOhm; the current follows T/R, so every gm it sets holds over temperature
Xbp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbn2 pbias nbias bias_src vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xbr bias_src vss vss sky130_fd_pr__res_xhigh_po_0p69 l=166

* first-stage tail, 0.8 uA
* units of the bias diode's own width: a wider pfet here sits 25 mV higher in Vth and copied only 0.14 uA
* The tail, the mirror area and Cc scale together, so db slews and the loop crosses over as with 0.2 uA.
Xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail5 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail6 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail7 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail8 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load, two 12.5/14 in series a side (350 um2) for flicker noise and matching
* W/L of 0.45 at 0.4 uA keeps the gate about 35 mV above the 0.2 uA design's, so the pair keeps its drain
* headroom at ff_hot; its 3.4 pF of gate on da puts the mirror pole near 340 kHz at tt, above the crossover
Xmda1 da da da_low vss sky130_fd_pr__nfet_01v8 w=12.5 l=14 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xmda2 da_low da vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=14 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xmdb1 db da db_low vss sky130_fd_pr__nfet_01v8 w=12.5 l=14 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xmdb2 db_low da vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=14 ad=3.625 as=3.625 pd=25.58 ps=25.58

* second stage: NMOS transconductor into a PMOS diode that sets the gate line
* The diode is one unit of the branch sources, so g sits one source-gate voltage below vdd at every
* frequency and a supply step reaches the sources' gates and sources alike.
* 3/4 at 0.5 uA puts its gate voltage within 10 mV of the mirror diode's, so db rests on da
Xcs amp_out db vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdiode amp_out amp_out vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* compensation: dominant pole on the first-stage output, referred to vss so no supply step reaches db
* about 12.8 pF puts the crossover near 90 kHz, below the gate-line pole at the diode (about 0.4 MHz)
* A smaller Cc lets db outrun da at start-up, before the larger mirror conducts, and the output overshoots.
Xcc db vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* wire load
Cw_pbias pbias vss 6f
Cw_nbias nbias vss 2f
Cw_bias_src bias_src vss 2f
Cw_tail tail vss 4f
Cw_da da vss 4f
Cw_db db vss 6f
Cw_da_low da_low vss 2f
Cw_db_low db_low vss 2f
Cw_amp_out amp_out vss 2f

* drive limit on the second stage
* A replica of the transconductor is compared with a copy of the bias current, and its excess is mirrored into da.
* Settled, the replica carries less than the copy and the limit is idle. When the supply can't carry the drive that
* db asks for (a ramp below about 1.4 V), Xcs falls into triode and the limit holds db near its settled level, so db
* can't wind up before the loop takes over. A copy of the diode current let db wind up to 1.5 times that current,
* which in a slow ramp is twice its settled value, and the 1 ms ramp at ss, 1.98 V, 85 C overshot by 25 mV.
* about 1/4 of Xcs against a copy of the bias: the limit acts once Xcs would carry about 1.3 times its settled current
* at ff, 1.62 V (the least bias against the core current) and more elsewhere; a tighter ratio is left to mismatch,
* which would let it inject into da when settled
Xsense limit db vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=4 ad=0.238 as=0.238 pd=2.22 ps=2.22
* 1.4/4 keeps the gate on pbias small: 5.6/8 set the same ratio, but slowed pbias in a wake enough to deepen the
* dip at ff, 1.98 V, 85 C from 11 to 19 mV
Xlimit limit pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
* excess mirrored four times into da
Xexcess limit limit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinject da limit inject vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* off while x is high, when da is joined to db and an injection would raise both
Xgate inject x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cw_inject inject vss 2f
Cw_limit limit vss 3f

* power-down clamps on the mirror's stack nodes and the limit
* When da is clamped, the channel charge of the mirror's lower devices drives da_low and db_low to -0.33 V, and
* they leak back over milliseconds; a wake 300 ns later then took 1.5 us longer and overshot 1.5 mV less than
* one after a long power-down (ss, 1.62 V, 85 C). limit is coupled above vdd by pbias and held only by its diode.
* minimum width, l=1: each carries only the leakage of the off devices beside it
Xcal da_low off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcbl db_low off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcli limit on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* inject sits between two off pfets in power-down, since x is high there
Xcin inject on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends topal_amp
