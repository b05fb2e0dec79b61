* burin controller in Icarus with kit output buffers

.subckt burin_ctrl_cosim VDD VSS rst_n test tsel fs1 fs0 zc vp_hi vn_hi vbf vpd
+ skip vmp sh pd_en load_en tb_en tb_sel

* Bridges switch at VDD/2. Their delays stand for the gates of the synthesised controller (about 0.5 ns in
* and out), and the kit buffers on the outputs give the real edges and loads.
.model ctrl_in adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=0.5n fall_delay=0.5n)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n)
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/burin_ctrl.vvp"]

ain [rst_n test tsel fs1 fs0 zc vp_hi vn_hi vbf vpd]
+ [d_rst_n d_test d_tsel d_fs1 d_fs0 d_zc d_vp_hi d_vn_hi d_vbf d_vpd] ctrl_in
actrl [d_rst_n d_test d_tsel d_fs1 d_fs0 d_zc d_vp_hi d_vn_hi d_vbf d_vpd]
+ [d_skip d_vmp d_sh d_pd_en d_load_en d_tb_en d_tb_sel] ctrl_rtl
aout [d_skip d_vmp d_sh d_pd_en d_load_en d_tb_en d_tb_sel]
+ [a_skip a_vmp a_sh a_pd_en a_load_en a_tb_en a_tb_sel] ctrl_out

* output buffers
xb_skip skip a_skip VDD VSS sg13g2_buf_1
xb_vmp vmp a_vmp VDD VSS sg13g2_buf_1
xb_sh sh a_sh VDD VSS sg13g2_buf_1
xb_pd_en pd_en a_pd_en VDD VSS sg13g2_buf_1
xb_load_en load_en a_load_en VDD VSS sg13g2_buf_1
xb_tb_en tb_en a_tb_en VDD VSS sg13g2_buf_1
xb_tb_sel tb_sel a_tb_sel VDD VSS sg13g2_buf_1
.ends burin_ctrl_cosim
