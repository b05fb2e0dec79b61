* burin peak-detector latches of the controller, for block benches

* The controller latches ready as arm falls, armed on arm once ready, and hit (vpd) on the next fire, all
* cleared while pd_en is low. Block benches without the controller take vpd from this copy.
.subckt pd_latch VDD pd_en arm fire vpd
.model pl_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
.model pl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n)
.model pl_inv d_inverter(rise_delay=50p fall_delay=50p)
.model pl_high d_pullup(load=1f)
.model pl_dff d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=50p fall_delay=50p)

ain [pd_en arm fire] [d_en d_arm d_fire] pl_in
aclr d_en d_clr pl_inv
aarmn d_arm d_armn pl_inv
ahigh d_high pl_high

* latch ready, armed and hit
aready d_high d_armn NULL d_clr d_ready NULL pl_dff
aarmed d_ready d_arm NULL d_clr d_armed NULL pl_dff
ahit d_armed d_fire NULL d_clr d_hit NULL pl_dff

aout [d_hit] [vpd] pl_out

* input wires, as at the controller
cw_pd_en pd_en 0 20f
cw_arm arm 0 20f
cw_fire fire 0 20f
.ends pd_latch
