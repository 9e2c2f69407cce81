TOPAL wake-up from power-down under topal_seq

.include $ROOT/circuits/topal_open.spice
.include $ROOT/circuits/topal.spice

* supply and macro
Vdd vdd 0 {vdd}
Xtopal vdd 0 pd_n trim3 trim2 trim1 trim0 vref topal
Cload vref 0 {cload}

* bench drives, inverted by the kit inverters below
* The clock comes from a sine that the kit inverter squares, since a PWL source's corners restart the time step
* four times a period. It holds high for 0.25 us, so clk_b falls through vdd/2 at 0.5 us and rises at 1 us.
Vclk clk_b 0 SIN({vdd/2} {vdd/2} 1meg 0.25u 0 90)
Vrst rst_b 0 PWL(0 {vdd} 2u {vdd} 2.001u 0)
Ven en_b 0 PWL(0 {vdd} 20u {vdd} 20.001u 0)
Xclk clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
Xrst rst_b 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1
Xen en_b 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* trim code 0000, inverted like the drives above
Vtrim3 trim_in3_b 0 {vdd}
Vtrim2 trim_in2_b 0 {vdd}
Vtrim1 trim_in1_b 0 {vdd}
Vtrim0 trim_in0_b 0 {vdd}
Xtrim3 trim_in3_b 0 0 vdd vdd trim_in3 sky130_fd_sc_hd__inv_1
Xtrim2 trim_in2_b 0 0 vdd vdd trim_in2 sky130_fd_sc_hd__inv_1
Xtrim1 trim_in1_b 0 0 vdd vdd trim_in1 sky130_fd_sc_hd__inv_1
Xtrim0 trim_in0_b 0 0 vdd vdd trim_in0 sky130_fd_sc_hd__inv_1

* sequencer in Icarus
* The vectors follow the port order of topal_seq, inputs then outputs, and a bus
* enters most significant bit first. An unknown output reads low, so the operating
* point starts in power-down.
Ain [clk rst_n en trim_in3 trim_in2 trim_in1 trim_in0]
+ [clk_d rst_n_d en_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d] to_logic
Aseq [clk_d rst_n_d en_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d]
+ [pd_n_d ready_d trim3_d trim2_d trim1_d trim0_d] sequencer
Aout [pd_n_d ready_d trim3_d trim2_d trim1_d trim0_d] [pd_n_seq ready trim3 trim2 trim1 trim0] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/topal_seq.vvp"]

* pd_n buffer
Xpd1 pd_n_seq 0 0 vdd vdd pd_n_b sky130_fd_sc_hd__inv_1
Xpd2 pd_n_b 0 0 vdd vdd pd_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vref en ready pd_n vdd
* READY rises about 98 us after en, and the figures of runs cut at 150 us moved by 0.001 (mV, us or %) at most
* against 200 us, with the last 50 us flat
tran 50n 150u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vref) v(en) v(ready) v(pd_n) v(vdd)
.endc

.end
