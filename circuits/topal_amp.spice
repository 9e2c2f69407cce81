* topal_amp: bias, tail, mirror load and second stage of the error amplifier

.subckt topal_amp vdd vss tail da db amp_out pbias nbias

* beta-multiplier bias, 0.1 uA a branch
* 4:1 in weak inversion across 520 kOhm; the current follows T/R, so every gm it sets holds over temperature
Xbp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbn2 pbias nbias bias_src vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xbr bias_src vss vss sky130_fd_pr__res_xhigh_po_0p69 l=166

* first-stage tail, 0.2 uA
* two units of the bias diode's own width: a wider pfet here sits 25 mV higher in Vth and copied only 0.14 uA
Xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load, 90 um2 a side for matching
* long L puts its gm/I below the pair's, so its offset adds little at the input
Xmda da da vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xmdb db da vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58

* second stage, 1 uA
* sized for the mirror's gate voltage at ten times its current, so db rests at da and the mirror copies without systematic offset
Xcs amp_out db vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* load: ten units of the bias diode, 1 uA (one 20 um device copied only 0.55 uA, its Vth 43 mV above the diode's)
Xload1 amp_out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload2 amp_out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload3 amp_out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload4 amp_out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload5 amp_out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload6 amp_out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload7 amp_out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload8 amp_out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload9 amp_out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload10 amp_out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation, 1 pF with a nulling resistor above 1/gm of the second stage
* Rz is the bias resistor's type, so Rz*gm2 holds over process and temperature
Xrz db comp vss sky130_fd_pr__res_xhigh_po_0p69 l=48
Xcc amp_out comp sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire load
Cw_pbias pbias vss 6f
Cw_nbias nbias vss 2f
Cw_bias_src bias_src vss 2f
Cw_tail tail vss 4f
Cw_da da vss 4f
Cw_db db vss 6f
Cw_comp comp vss 3f
Cw_amp_out amp_out vss 2f

.ends topal_amp
