* topal_open: TOPAL with the amplifier output and the gate line on separate ports

.subckt topal_open vdd vss pd_n trim3 trim2 trim1 trim0 vref amp_out g

* core
Xbranch vdd vss g a b vref a8 a4 a2 a1 b8 b4 b2 b1 topal_branch
Xpnp a e2 e3 vss topal_pnp
Xres b e2 vref t8 t4 t2 t1 e3 vss topal_res

* output trim
Xtrim vdd vss trim3 trim2 trim1 trim0 t8 t4 t2 t1 e3 a8 a4 a2 a1 a b8 b4 b2 b1 b topal_trim

* amplifier
Xpair tail a b da db topal_pair
Xamp vdd vss tail da db amp_out pbias nbias on off x topal_amp

* start-up and power-down
Xstartup vdd vss on off vref g pbias nbias bz da db x topal_startup
Xpd vdd vss pd_n on off g pbias nbias db vref bz a b tail da e2 e3 topal_pd

.ends topal_open
