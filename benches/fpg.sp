* burin flip-pulse generator, codes 0, 8 and 15, decode, window end
xfpg vdd 0 vbf skip vmp trim0 trim1 trim2 trim3 flip rst tdone wend por_n burin_fpg

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 1
csup vdd 0 100n

* controller stand-in: busy set by a start edge and cleared by tdone, skip taken on the same edge
* skip comes 0.2 ns after busy, more skew than two kit buffers on one event give
.model ctl_in adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=0.5n fall_delay=0.5n)
.model ctl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n)
.model ctl_ff d_dff(clk_delay=0.5n set_delay=0.5n reset_delay=0.5n ic=0)
.model ctl_late d_dff(clk_delay=0.7n set_delay=0.7n reset_delay=0.7n ic=0)
.model ctl_high d_pullup(load=0)
aone d_one ctl_high
ain [start skipreq tdone] [d_start d_skipreq d_tdone] ctl_in
abusy d_one d_start NULL d_tdone d_busy d_busyn ctl_ff
askip d_skipreq d_start NULL NULL d_skip d_skipn ctl_late
aout [d_busy d_skip] [a_vbf a_skip] ctl_out
xbvbf vbf a_vbf vctl 0 sg13g2_buf_1
xbskip skip a_skip vctl 0 sg13g2_buf_1
vctl vctl 0 {vdd}

* one-shots at 10, 18 and 28 us with codes 0, 8 and 15, the second one skipped
vstart start 0 pwl(0 0 10u 0 10.005u {vdd} 11u {vdd} 11.005u 0 18u 0 18.005u {vdd} 19u {vdd} 19.005u 0
+ 28u 0 28.005u {vdd} 29u {vdd} 29.005u 0)
vskipreq skipreq 0 pwl(0 0 17u 0 17.005u {vdd} 27u {vdd} 27.005u 0)
vt0 t0s 0 pwl(0 0 27u 0 27.005u {vdd})
rt0 t0s trim0 1k
vt1 t1s 0 pwl(0 0 27u 0 27.005u {vdd})
rt1 t1s trim1 1k
vt2 t2s 0 pwl(0 0 27u 0 27.005u {vdd})
rt2 t2s trim2 1k
vt3 t3s 0 pwl(0 0 17u 0 17.005u {vdd})
rt3 t3s trim3 1k

* a short window: vmp falls at 1 us, rises at 5 us and stays low from 6 us
vvmp vmps 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 5u 0 5.005u {vdd} 6u {vdd} 6.005u 0)
rvmp vmps vmp 1k

* loads: the level shifter inputs and the controller inputs
cflip flip 0 20f
crst rst 0 20f
ctdone tdone 0 5f
cwend wend 0 5f
cpor por_n 0 5f

.save v(vbf) v(flip) v(rst) v(tdone) v(vmp) v(wend) v(skip) i(vsup)
.tran 10n 45u

* pulse widths
.meas tran pw0 trig v(vbf) val='vdd/2' rise=1 targ v(vbf) val='vdd/2' fall=1
.meas tran pw8 trig v(vbf) val='vdd/2' rise=2 targ v(vbf) val='vdd/2' fall=2
.meas tran pw15 trig v(vbf) val='vdd/2' rise=3 targ v(vbf) val='vdd/2' fall=3
.meas tran pw0_us param='pw0*1e6'
.meas tran pw8_us param='pw8*1e6'
.meas tran pw15_us param='pw15*1e6'

* timer done after vbf rises, and cleared after vbf falls
.meas tran tdone_rise trig v(vbf) val='vdd/2' rise=2 targ v(tdone) val='vdd/2' rise=2
.meas tran tdone_us param='tdone_rise*1e6'
.meas tran tdone_fall trig v(vbf) val='vdd/2' fall=2 targ v(tdone) val='vdd/2' fall=2
.meas tran tdone_fall_ns param='tdone_fall*1e9'

* decode: rst alone in the skipped one-shot, flip alone in the others
.meas tran rst_width trig v(rst) val='vdd/2' rise=1 targ v(rst) val='vdd/2' fall=1
.meas tran rst_width_us param='rst_width*1e6'
.meas tran flip_width trig v(flip) val='vdd/2' rise=2 targ v(flip) val='vdd/2' fall=2
.meas tran flip_width_us param='flip_width*1e6'
.meas tran flip_in_rst max v(flip) from=17.5u to=27u
.meas tran rst_in_flip1 max v(rst) from=9.5u to=17u
.meas tran rst_in_flip2 max v(rst) from=27.5u to=40u
.meas tran rst_in_flip param='max(rst_in_flip1, rst_in_flip2)'

* window end after vmp falls, and its clear after vmp rises
.meas tran wend_delay trig v(vmp) val='vdd/2' fall=1 targ v(wend) val='vdd/2' rise=1
.meas tran wend_us param='wend_delay*1e6'
.meas tran wend_clear trig v(vmp) val='vdd/2' rise=1 targ v(wend) val='vdd/2' fall=1
.meas tran wend_clear_ns param='wend_clear*1e9'

* supply current while a pulse runs, and idle between pulses
.meas tran i_run avg i(vsup) from=29u to=35u
.meas tran i_run_ua param='-i_run*1e6'
.meas tran i_idle avg i(vsup) from=41u to=45u
.meas tran i_idle_na param='-i_idle*1e9'
.end
