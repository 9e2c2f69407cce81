TOPAL output noise and the transfer from the resistor bodies
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/topal_open.spice
.include @ROOT@/circuits/topal.spice

Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 pd_n 0 0 0 0 vref topal
Cload vref 0 10p

Vdrv vdrv 0 {vdd}
Vpd pd_in 0 0
Xdrv pd_in 0 0 vdrv vdrv pd_n sky130_fd_sc_hd__inv_1

* The bodies of res_xhigh_po are noiseless in ngspice, so their thermal noise is added from
* the transfer of a current across R1 and across R2 to the output.
Ir1 xdut.xcore.b xdut.xcore.e2 dc 0 ac 0
Ir2 vref xdut.xcore.e3 dc 0 ac 0

.control
optran 1 1 1 100n 100u 0
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"
noise v(vref) Vdd dec 10 @F_START@ @F_STOP@
set wr_singlescale
set wr_vecnames
setplot previous
wrdata noise.txt onoise_spectrum
alter Ir1 acmag=1
ac dec 10 @F_START@ @F_STOP@
wrdata transfer_r1.txt mag(v(vref))
alter Ir1 acmag=0
alter Ir2 acmag=1
ac dec 10 @F_START@ @F_STOP@
wrdata transfer_r2.txt mag(v(vref))
.endc
.end
