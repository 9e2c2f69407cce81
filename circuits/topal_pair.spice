* topal_pair: lvt input pair of the error amplifier

.subckt topal_pair tail ina inb da db

* fingers in the order a1 b1 b2 a2, each in the tail's own n-well
* 30/4 keeps 0.2 uA a finger in weak inversion, so the source-gate voltage stays near 0.56 V at ss, 1.62 V, -40 C
Xa1 da ina tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xb1 db inb tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xb2 db inb tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xa2 da ina tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58

* The cell has no vss port, so its wire loads sit in topal_amp (tail, da, db) and in topal_branch and topal_pd
* (8 fF on each of a and b, above the 6 fF of a gate strap across the four fingers).

.ends topal_pair
