* topal_branch: PMOS current sources on the gate line

.subckt topal_branch vdd vss g a b vref

* 0.5 uA each; 45 um2 keeps current mismatch near 0.6 %, long L keeps output resistance and off leakage low
Xm1 a g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xm2 b g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output branch, two units for twice the core current
Xm3a vref g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xm3b vref g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire load
Cw_g g vss 12f
Cw_a a vss 4f
Cw_b b vss 4f
Cw_vref vref vss 4f

.ends topal_branch
