burin control power by state, weighted for fMP 1/64

.param voc=1.2 code=8 test=1 ttest=15m test_after=0 trst=2u
.include ctrl_cosim.spice
.include ../ip/burin_top.spice
.include peh_env.spice

* supply energy, integrated on a 1 F capacitor
bpower 0 energy i=-(v(vddh_src)*i(vvddh)+v(vdd_src)*i(vvdd))
cpower energy 0 1
rpower energy 0 1t

* TEST falls at 15 ms, after the skip of the second sample, so one-shots 4 to 6 span one whole sampling cycle
* (PD on, S/H tracking) and one-shots 7 to 9 a plain harvesting cycle with two flips.
.tran 0.2u 37m 0 5u uic
.save v(vbf) v(energy)
.meas tran t4 when v(vbf)={0.5*vdd} rise=4
.meas tran t6 when v(vbf)={0.5*vdd} rise=6
.meas tran t7 when v(vbf)={0.5*vdd} rise=7
.meas tran t9 when v(vbf)={0.5*vdd} rise=9
.meas tran e4 find v(energy) when v(vbf)={0.5*vdd} rise=4
.meas tran e6 find v(energy) when v(vbf)={0.5*vdd} rise=6
.meas tran e7 find v(energy) when v(vbf)={0.5*vdd} rise=7
.meas tran e9 find v(energy) when v(vbf)={0.5*vdd} rise=9
.meas tran p_base_uw param='(e9-e7)/(t9-t7)*1e6'
.meas tran e_sample_nj param='((e6-e4)-(e9-e7)*(t6-t4)/(t9-t7))*1e9'
.meas tran p_ctrl_uw param='p_base_uw+e_sample_nj*1e-3*150/64'
.end
