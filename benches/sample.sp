burin half-cycle VOC sampling in test mode

.param voc=1.2 code=8 test=1 ttest=1 test_after=1 trst=2u
.param vrec0={2*voc} vn0={1.3*voc}
.include ctrl_cosim.spice
.include ../ip/burin_top.spice
.include peh_env.spice

* From reset the one-shots are: flip 1 (VN high), flip 2 (VP high, skip raised), one-shot 3 (Cp reset, the
* sample starts), the flip at the peak, and one-shot 5 (the next sample's reset, which ends this hold).
.tran 0.2u 24m 0 5u uic
.save v(vbf) v(vmp) v(vpd) v(sh) v(xtop.H) v(VP) v(VN)
.meas tran t_start when v(vbf)={0.5*vdd} rise=3
.meas tran t_vmp_rise when v(vmp)={0.5*vdd} rise=1
.meas tran t_vmp_fall when v(vmp)={0.5*vdd} fall=1
.meas tran h_end find v(xtop.H) when v(vbf)={0.5*vdd} rise=5
.meas tran t_end_cycles param='(t_vmp_fall-t_start)*150'
.meas tran vt_err_pct param='(h_end/voc-1)*100'
.end
