* topal_open: TOPAL with the amplifier output and the gate line on separate ports

.subckt topal_open vdd vss pd_n vref amp_out g

* core
Xbranch vdd vss g a b vref topal_branch
Xpnp a e2 e3 vss topal_pnp
Xres b e2 vref e3 vss topal_res

* amplifier
Xpair tail a b da db topal_pair
Xamp vdd vss tail da db amp_out pbias nbias on off x topal_amp

* start-up and power-down
Xstartup vdd vss on off vref g pbias nbias bz da db x topal_startup
Xpd vdd vss pd_n on off g pbias nbias db vref bz a b tail da topal_pd

.ends topal_open
