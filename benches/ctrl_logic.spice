* burin controller as synthesised gates, with kit output buffers

* The gates are the controller RTL mapped by Yosys onto XSPICE's own digital models (make rtl). XSPICE rolls
* its event queue back when ngspice rejects a time step, which a co-simulated Icarus cannot do.
.include ../build/rtl/burin_ctrl_gates.spice

.subckt burin_ctrl_logic VDD VSS por_n rst_n test tsel fs1 fs0 zc vp_hi vn_hi tdone wend arm fire
+ vbf skip vmp sh pd_en load_en tb_en tb_sel vpd

* Inputs switch at VDD/2. The threshold is a single level, because a band between in_low and in_high passes an
* unknown value, and a slow rising edge then clocks a flip-flop twice (0 to x, x to 1).
.model ctrl_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n)

ain [por_n rst_n test tsel fs1 fs0 zc vp_hi vn_hi tdone wend arm fire]
+ [d_por_n d_rst_n d_test d_tsel d_fs1 d_fs0 d_zc d_vp_hi d_vn_hi d_tdone d_wend d_arm d_fire] ctrl_in
xgates d_por_n d_rst_n d_test d_tsel d_fs1 d_fs0 d_zc d_vp_hi d_vn_hi d_tdone d_wend d_arm d_fire
+ d_vbf d_skip d_vmp d_sh d_pd_en d_load_en d_tb_en d_tb_sel d_vpd burin_ctrl_gates
aout [d_vbf d_skip d_vmp d_sh d_pd_en d_load_en d_tb_en d_tb_sel d_vpd]
+ [a_vbf a_skip a_vmp a_sh a_pd_en a_load_en a_tb_en a_tb_sel a_vpd] ctrl_out

* input wires, the route from each block and a kit cell's input
* A bare input let a Schmitt trigger's output edge take a few picoseconds, and when a comparator switched inside
* a 20 us step, the bridge cut the step until ngspice stopped (timestep too small, cause unrecorded).
cw_por_n por_n VSS 20f
cw_rst_n rst_n VSS 20f
cw_test test VSS 20f
cw_tsel tsel VSS 20f
cw_fs1 fs1 VSS 20f
cw_fs0 fs0 VSS 20f
cw_zc zc VSS 20f
cw_vp_hi vp_hi VSS 20f
cw_vn_hi vn_hi VSS 20f
cw_tdone tdone VSS 20f
cw_wend wend VSS 20f
cw_arm arm VSS 20f
cw_fire fire VSS 20f

* output buffers
xb_vbf vbf a_vbf VDD VSS sg13g2_buf_1
xb_skip skip a_skip VDD VSS sg13g2_buf_1
xb_vmp vmp a_vmp VDD VSS sg13g2_buf_1
xb_sh sh a_sh VDD VSS sg13g2_buf_1
xb_pd_en pd_en a_pd_en VDD VSS sg13g2_buf_1
xb_load_en load_en a_load_en VDD VSS sg13g2_buf_1
xb_tb_en tb_en a_tb_en VDD VSS sg13g2_buf_1
xb_tb_sel tb_sel a_tb_sel VDD VSS sg13g2_buf_1
xb_vpd vpd a_vpd VDD VSS sg13g2_buf_1
.ends burin_ctrl_logic
