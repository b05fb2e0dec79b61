* burin flip-pulse generator, codes 0, 8 and 15, skip latch
xfpg vdd 0 zc sh skip trim0 trim1 trim2 trim3 vbf flip rst burin_fpg

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 1
csup vdd 0 100n

* logic inputs through 1 kohm, 5 ns edges
vzc zcs 0 pwl(0 0 1u 0 1.005u {vdd} 3u {vdd} 3.005u 0 8.5u 0 8.505u {vdd} 10.5u {vdd} 10.505u 0
+ 18u 0 18.005u {vdd} 18.5u {vdd} 18.505u 0 23u 0 23.005u {vdd} 24u {vdd} 24.005u 0)
rzc zcs zc 1k
vsh shs 0 pwl(0 0 17u 0 17.005u {vdd} 19u {vdd} 19.005u 0)
rsh shs sh 1k
vskip skips 0 pwl(0 0 8u 0 8.005u {vdd} 10.5u {vdd} 10.505u 0)
rskip skips skip 1k
vt0 t0s 0 pwl(0 0 17u 0 17.005u {vdd})
rt0 t0s trim0 1k
vt1 t1s 0 pwl(0 0 17u 0 17.005u {vdd})
rt1 t1s trim1 1k
vt2 t2s 0 pwl(0 0 17u 0 17.005u {vdd})
rt2 t2s trim2 1k
vt3 t3s 0 pwl(0 0 7.5u 0 7.505u {vdd})
rt3 t3s trim3 1k

* loads: the level shifter inputs and a controller input
cflip flip 0 20f
crst rst 0 20f
cvbf vbf 0 5f

.save v(vbf) v(flip) v(rst) v(sh) i(vsup)
.tran 5n 40u 0 10n

* pulse widths
.meas tran pw0 trig v(vbf) val='vdd/2' rise=1 targ v(vbf) val='vdd/2' fall=1
.meas tran pw8 trig v(vbf) val='vdd/2' rise=2 targ v(vbf) val='vdd/2' fall=2
.meas tran pw15 trig v(vbf) val='vdd/2' rise=3 targ v(vbf) val='vdd/2' fall=3
.meas tran pw0_us param='pw0*1e6'
.meas tran pw8_us param='pw8*1e6'
.meas tran pw15_us param='pw15*1e6'

* skip latched at the second start, flip held low
.meas tran rst_width trig v(rst) val='vdd/2' rise=1 targ v(rst) val='vdd/2' fall=1
.meas tran flip_in_reset max v(flip) from=8.5u to=15u
.meas tran skip_latched param='(rst_width > 0.9*pw8) * (flip_in_reset < 0.1*vdd)'

* start after sh falls
.meas tran sh_delay trig v(sh) val='vdd/2' fall=1 targ v(vbf) val='vdd/2' rise=3
.meas tran sh_delay_us param='sh_delay*1e6'

* supply current while a pulse runs, and idle once every latch has been clocked
.meas tran i_run avg i(vsup) from=21u to=26u
.meas tran i_run_ua param='-i_run*1e6'
.meas tran i_idle avg i(vsup) from=38u to=40u
.meas tran i_idle_na param='-i_idle*1e9'
.end
