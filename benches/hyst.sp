* burin load gating hysteresis on a slow VREC ramp

.param voc=1.2

* supply through 1 ohm and 100 nF
vsup sup 0 {vddh}
rsup sup vddh 1
csup vddh 0 100n

* bias, the unused outputs into receiver diodes
xbias vddh 0 ib_cpad ib_hyst ib_sh ib_pd ib_tb burin_bias
xdcpad ib_cpad ib_cpad 0 0 sg13_hv_nmos w=1u l=4u
xdsh ib_sh ib_sh 0 0 sg13_hv_nmos w=1u l=4u
xdpd ib_pd ib_pd 0 0 sg13_hv_nmos w=4u l=2u
xdtb ib_tb ib_tb 0 0 sg13_hv_nmos w=4u l=2u

* held H: a source through 100 Mohm onto 20 pF
vh hsrc 0 {voc}
rh hsrc h 100meg
ch h 0 20p

* VREC ramp up then down around 2 H, 18 mV/ms, into CREC
vrec rsrc 0 pwl(0 {2*voc-0.08} 10m {2*voc+0.1} 20m {2*voc-0.08})
rrec rsrc vrec 1
crec vrec crecx 1u
rcrec crecx 0 0.1

* load enable held high, levels at VDDH through 1 kohm
ven en 0 {vddh}
ren en load_en_h 1k
venb enb 0 0
renb enb load_en_hb 1k

xhyst vrec h load vddh 0 load_en_h load_en_hb ib_hyst burin_hyst
rl load 0 10k

.control
save v(vrec) v(load) v(h)
tran 5u 20m
let vh = v(h)[length(v(h))-1]
meas tran t_on when v(load)=$&vh rise=1
meas tran t_off when v(load)=$&vh fall=1
meas tran v_on find v(vrec) at=t_on
meas tran v_off find v(vrec) at=t_off
let window_mv = (v_on - v_off)*1000
let upper_mv = (v_on - 2*vh)*1000
let lower_mv = (v_off - 2*vh)*1000
echo "window_mv = $&window_mv"
echo "upper_mv = $&upper_mv"
echo "lower_mv = $&lower_mv"
.endc
.end
