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

* supply of the controller side through 1 ohm and 100 nF
vsupl supl 0 {vdd}
rsupl supl vdd 1
csupl vdd 0 100n

* load enable held high from the controller side through 1 kohm and the level shifters
vlogic_on lon 0 {vdd}
rlflip 0 lflip 1k
rlrst 0 lrst 1k
rlvmp 0 lvmp 1k
rlsh 0 lsh 1k
rlpd 0 lpd 1k
rlload lon lload 1k
rltben 0 ltben 1k
rltbsel 0 ltbsel 1k
xls vdd vddh 0 lflip lrst lvmp lsh lpd lload ltben ltbsel gn gp rst_h off_h off_hb
+ sh_h sh_hb pd_en_h pd_en_hb load_en_h load_en_hb tb_en_h tb_en_hb tb_sel_h tb_sel_hb gc gh burin_ls
cgn gn 0 5p
cgp gp 0 5p
crst rst_h 0 1p
coff off_h 0 50f
coffb off_hb 0 50f
csh sh_h 0 50f
cshb sh_hb 0 50f
cpde pd_en_h 0 50f
cpdeb pd_en_hb 0 50f
ctbe tb_en_h 0 50f
ctbeb tb_en_hb 0 50f
ctbs tb_sel_h 0 50f
ctbsb tb_sel_hb 0 50f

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

* count LOAD crossings of H, two without chatter
let above = v(load) gt vh
let n = length(above)
let steps = abs(above[1,n-1] - above[0,n-2])
let load_edges = mean(steps)*(n-1)
echo "load_edges = $&load_edges"
.endc
.end
