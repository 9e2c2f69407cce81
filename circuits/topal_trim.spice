* topal_trim: output trim switches and their drivers

.subckt topal_trim vdd vss trim3 trim2 trim1 trim0 t8 t4 t2 t1 e3 a8 a4 a2 a1 a b8 b4 b2 b1 b

* drivers
* Code 0000 must give the untrimmed output, so bits 0 to 2 short their segment when low and the sign bit
* shorts the 8-unit segment when high (offset binary in the string).
* One inverter a bit, with the other gate of each pair straight from the input. A second inverter's output
* rises with the supply and then falls, and at a supply step from zero that fall pulled the drain-chain taps
* below vss through the pfets' gates, where the chains settled in a false solution (ss, -40 C).
* l=0.5, about three times minimum, to keep leakage low; pfet twice the nfet width for a trip near mid-supply
Xd0p short0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xd0n short0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd1p short1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xd1n short1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd2p short2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xd2n short2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd3p short3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xd3n short3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* R2 segment switches, transmission gates
* The segments sit 0.5 to 0.85 V above vss at the e3 end, where a standard nfet is near threshold cold and a
* standard pfet never turns on, so both halves are lvt: the nfet carries the hot end, the pfet the cold end.
* Each pfet's well sits on its upper terminal, never below either end of its segment.
* The on-state nfet's gate is at vdd, and at ss, -40 C, 1.62 V it is near threshold, so its resistance falls steeply
* with the supply. The pfet's gate is at vss, so it is made three times as wide and carries most of the current there.
* nfet 30 um, pfet 90 um: 170 Ohm (0.026 of a unit) at ss, -40 C, 1.62 V, 40 Ohm at tt
Xs8n t8 trim3 t4 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xs8p t8 short3_n t4 t8 sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 ad=26.1 as=26.1 pd=180.58 ps=180.58
Xs4n t4 short2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xs4p t4 trim2 t2 t4 sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 ad=26.1 as=26.1 pd=180.58 ps=180.58
Xs2n t2 short1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xs2p t2 trim1 t1 t2 sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 ad=26.1 as=26.1 pd=180.58 ps=180.58
Xs1n t1 short0 e3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xs1p t1 trim0 e3 t1 sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 ad=26.1 as=26.1 pd=180.58 ps=180.58

* drain-chain segment switches, at the a and b end
* half the width of R2's: twice the on-resistance across twice the segment keeps the chains' steps at twice R2's
Xa8n a8 trim3 a4 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xa8p a8 short3_n a4 a8 sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58
Xa4n a4 short2 a2 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xa4p a4 trim2 a2 a4 sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58
Xa2n a2 short1 a1 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xa2p a2 trim1 a1 a2 sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58
Xa1n a1 short0 a vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xa1p a1 trim0 a a1 sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58
Xb8n b8 trim3 b4 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xb8p b8 short3_n b4 b8 sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58
Xb4n b4 short2 b2 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xb4p b4 trim2 b2 b4 sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58
Xb2n b2 short1 b1 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xb2p b2 trim1 b1 b2 sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58
Xb1n b1 short0 b vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xb1p b1 trim0 b b1 sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58

* wire load
* each input and each driver output runs to three switches, at R2 and at both drain chains
Cw_trim3 trim3 vss 10f
Cw_trim2 trim2 vss 10f
Cw_trim1 trim1 vss 10f
Cw_trim0 trim0 vss 10f
Cw_short3_n short3_n vss 10f
Cw_short2 short2 vss 10f
Cw_short1 short1 vss 10f
Cw_short0 short0 vss 10f
* straps to R2's taps
Cw_t8 t8 vss 4f
Cw_t4 t4 vss 4f
Cw_t2 t2 vss 4f
Cw_t1 t1 vss 4f
Cw_e3 e3 vss 4f

.ends topal_trim
