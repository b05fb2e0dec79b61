burin control power by state, weighted for fMP 1/64

.param voc=1.2 code=8 test=1 ttest=15m test_after=0 trst=2u
.param vrec0={2*voc} vn0={1.3*voc}
.include ctrl_cosim.spice
.include ../ip/burin_top.spice
.include peh_env.spice

* TEST falls at 15 ms, after the skip of the second sample, so one-shots 4 to 6 hold one whole sampling cycle
* (PD on, S/H tracking) and one-shots 7 to 9 a plain harvesting cycle with two flips.

.tran 0.2u 37m 0 5u
.save v(vbf) i(vvddh) i(vvdd)
.meas tran t4 when v(vbf)={0.5*vdd} rise=4
.meas tran t6 when v(vbf)={0.5*vdd} rise=6
.meas tran t7 when v(vbf)={0.5*vdd} rise=7
.meas tran t9 when v(vbf)={0.5*vdd} rise=9
.meas tran q_hv_sample integ i(vvddh) from='t4-10u' to='t6-10u'
.meas tran q_lv_sample integ i(vvdd) from='t4-10u' to='t6-10u'
.meas tran q_hv_base integ i(vvddh) from='t7-10u' to='t9-10u'
.meas tran q_lv_base integ i(vvdd) from='t7-10u' to='t9-10u'
.meas tran e_sample_uj param='-(vddh*q_hv_sample+vdd*q_lv_sample)*1e6'
.meas tran e_base_uj param='-(vddh*q_hv_base+vdd*q_lv_base)*1e6'
.meas tran p_base_uw param='e_base_uj/(t9-t7)'
.meas tran p_ctrl_uw param='p_base_uw+(e_sample_uj-e_base_uj)*150/64'
.end
