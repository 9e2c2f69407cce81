* topal_branch: PMOS current sources on the gate line

.subckt topal_branch vdd vss g a b vref a8 a4 a2 a1 b8 b4 b2 b1

* 0.5 uA each; 45 um2 keeps current mismatch near 0.6 %, long L keeps output resistance and off leakage low
Xm1 m1_drain g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xm2 m2_drain g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* drain level shift, 972 kOhm each at code 0000, 1.4 % under 2 R2
* Half the core current across 2 R2 would drop exactly vref - a, so M1 and M2 keep the source-drain voltage of M3 and
* their output conductance cancels that of M3 over supply and temperature. We leave them about 7 mV more, so in a
* supply ramp they reach headroom just before M3 and the loop has taken over when the output can rise; that costs
* about 0.3 mV of the settled shift from 1.62 to 1.98 V at ff, 85 C.
* The chains end in trim segments of R2's unit, two for each unit of R2 since a chain carries half the current.
* topal_trim shorts them with the same code bits as R2's segments, so the drains follow vref at every code.
* eight stripes of 110 kOhm
Xra1 m1_drain ra_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
Xra2 ra_1 ra_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
Xra3 ra_2 ra_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
Xra4 ra_3 ra_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
Xra5 ra_4 ra_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
Xra6 ra_5 ra_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
Xra7 ra_6 ra_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
Xra8 ra_7 a8 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
Xrb1 m2_drain rb_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
Xrb2 rb_1 rb_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
Xrb3 rb_2 rb_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
Xrb4 rb_3 rb_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
Xrb5 rb_4 rb_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
Xrb6 rb_5 rb_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
Xrb7 rb_6 rb_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
Xrb8 rb_7 b8 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.96
* trim segments of chain a: 16, 8, 4 and 2 units
Xua01 a8 ua_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua02 ua_1 ua_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua03 ua_2 ua_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua04 ua_3 ua_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua05 ua_4 ua_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua06 ua_5 ua_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua07 ua_6 ua_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua08 ua_7 ua_8 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua09 ua_8 ua_9 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua10 ua_9 ua_10 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua11 ua_10 ua_11 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua12 ua_11 ua_12 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua13 ua_12 ua_13 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua14 ua_13 ua_14 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua15 ua_14 ua_15 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua16 ua_15 a4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua17 a4 ua_17 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua18 ua_17 ua_18 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua19 ua_18 ua_19 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua20 ua_19 ua_20 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua21 ua_20 ua_21 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua22 ua_21 ua_22 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua23 ua_22 ua_23 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua24 ua_23 a2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua25 a2 ua_25 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua26 ua_25 ua_26 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua27 ua_26 ua_27 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua28 ua_27 a1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua29 a1 ua_29 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xua30 ua_29 a vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
* trim segments of chain b
Xub01 b8 ub_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub02 ub_1 ub_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub03 ub_2 ub_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub04 ub_3 ub_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub05 ub_4 ub_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub06 ub_5 ub_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub07 ub_6 ub_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub08 ub_7 ub_8 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub09 ub_8 ub_9 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub10 ub_9 ub_10 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub11 ub_10 ub_11 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub12 ub_11 ub_12 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub13 ub_12 ub_13 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub14 ub_13 ub_14 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub15 ub_14 ub_15 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub16 ub_15 b4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub17 b4 ub_17 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub18 ub_17 ub_18 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub19 ub_18 ub_19 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub20 ub_19 ub_20 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub21 ub_20 ub_21 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub22 ub_21 ub_22 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub23 ub_22 ub_23 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub24 ub_23 b2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub25 b2 ub_25 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub26 ub_25 ub_26 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub27 ub_26 ub_27 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub28 ub_27 b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub29 b1 ub_29 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xub30 ub_29 b vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
* n-diffusion junctions to vss on the drains, minimum size
* Without them ngspice can solve a chain at tens of kV, where the kit's res_xhigh_po turns negative, and the bench
* starts from that false state (tt, -40 C, 1 ms ramp); in silicon they only add a junction.
Xjm1 vss m1_drain sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
Xjm2 vss m2_drain sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8

* output branch, two units for twice the core current
Xm3a vref g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xm3b vref g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire load
Cw_g g vss 12f
Cw_a a vss 4f
Cw_m1_drain m1_drain vss 2f
Cw_m2_drain m2_drain vss 2f
Cw_b b vss 4f
Cw_vref vref vss 4f
* stripe joints, a short strap each
Cw_ra_1 ra_1 vss 2f
Cw_ra_2 ra_2 vss 2f
Cw_ra_3 ra_3 vss 2f
Cw_ra_4 ra_4 vss 2f
Cw_ra_5 ra_5 vss 2f
Cw_ra_6 ra_6 vss 2f
Cw_ra_7 ra_7 vss 2f
Cw_rb_1 rb_1 vss 2f
Cw_rb_2 rb_2 vss 2f
Cw_rb_3 rb_3 vss 2f
Cw_rb_4 rb_4 vss 2f
Cw_rb_5 rb_5 vss 2f
Cw_rb_6 rb_6 vss 2f
Cw_rb_7 rb_7 vss 2f
* segment taps, a strap to topal_trim each
Cw_a8 a8 vss 4f
Cw_a4 a4 vss 4f
Cw_a2 a2 vss 4f
Cw_a1 a1 vss 4f
Cw_b8 b8 vss 4f
Cw_b4 b4 vss 4f
Cw_b2 b2 vss 4f
Cw_b1 b1 vss 4f
* unit joints of the trim segments, a short strap each
Cw_ua_1 ua_1 vss 2f
Cw_ua_2 ua_2 vss 2f
Cw_ua_3 ua_3 vss 2f
Cw_ua_4 ua_4 vss 2f
Cw_ua_5 ua_5 vss 2f
Cw_ua_6 ua_6 vss 2f
Cw_ua_7 ua_7 vss 2f
Cw_ua_8 ua_8 vss 2f
Cw_ua_9 ua_9 vss 2f
Cw_ua_10 ua_10 vss 2f
Cw_ua_11 ua_11 vss 2f
Cw_ua_12 ua_12 vss 2f
Cw_ua_13 ua_13 vss 2f
Cw_ua_14 ua_14 vss 2f
Cw_ua_15 ua_15 vss 2f
Cw_ua_17 ua_17 vss 2f
Cw_ua_18 ua_18 vss 2f
Cw_ua_19 ua_19 vss 2f
Cw_ua_20 ua_20 vss 2f
Cw_ua_21 ua_21 vss 2f
Cw_ua_22 ua_22 vss 2f
Cw_ua_23 ua_23 vss 2f
Cw_ua_25 ua_25 vss 2f
Cw_ua_26 ua_26 vss 2f
Cw_ua_27 ua_27 vss 2f
Cw_ua_29 ua_29 vss 2f
Cw_ub_1 ub_1 vss 2f
Cw_ub_2 ub_2 vss 2f
Cw_ub_3 ub_3 vss 2f
Cw_ub_4 ub_4 vss 2f
Cw_ub_5 ub_5 vss 2f
Cw_ub_6 ub_6 vss 2f
Cw_ub_7 ub_7 vss 2f
Cw_ub_8 ub_8 vss 2f
Cw_ub_9 ub_9 vss 2f
Cw_ub_10 ub_10 vss 2f
Cw_ub_11 ub_11 vss 2f
Cw_ub_12 ub_12 vss 2f
Cw_ub_13 ub_13 vss 2f
Cw_ub_14 ub_14 vss 2f
Cw_ub_15 ub_15 vss 2f
Cw_ub_17 ub_17 vss 2f
Cw_ub_18 ub_18 vss 2f
Cw_ub_19 ub_19 vss 2f
Cw_ub_20 ub_20 vss 2f
Cw_ub_21 ub_21 vss 2f
Cw_ub_22 ub_22 vss 2f
Cw_ub_23 ub_23 vss 2f
Cw_ub_25 ub_25 vss 2f
Cw_ub_26 ub_26 vss 2f
Cw_ub_27 ub_27 vss 2f
Cw_ub_29 ub_29 vss 2f

.ends topal_branch
