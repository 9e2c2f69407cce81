* topal_branch: PMOS current sources on the gate line

.subckt topal_branch vdd vss g a b vref

* 0.5 uA each; 45 um2 keeps current mismatch near 0.6 %, long L keeps output resistance and off leakage low
Xm1 m1_drain g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xm2 m2_drain g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* drain level shift, 972 kOhm each, 1.4 % under 2 R2
* Half the core current across 2 R2 would drop exactly vref - a, so M1 and M2 keep the source-drain voltage of M3 and
* their output conductance cancels that of M3 over supply and temperature. We leave them about 7 mV more, so in a
* supply ramp they reach headroom just before M3 and the loop has taken over when the output can rise; that costs
* about 0.3 mV of the settled shift from 1.62 to 1.98 V at ff, 85 C.
* eight stripes of 121 kOhm
Xra1 m1_drain ra_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
Xra2 ra_1 ra_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
Xra3 ra_2 ra_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
Xra4 ra_3 ra_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
Xra5 ra_4 ra_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
Xra6 ra_5 ra_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
Xra7 ra_6 ra_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
Xra8 ra_7 a vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
Xrb1 m2_drain rb_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
Xrb2 rb_1 rb_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
Xrb3 rb_2 rb_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
Xrb4 rb_3 rb_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
Xrb5 rb_4 rb_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
Xrb6 rb_5 rb_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
Xrb7 rb_6 rb_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
Xrb8 rb_7 b vss sky130_fd_pr__res_xhigh_po_0p35 l=16.5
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

.ends topal_branch
