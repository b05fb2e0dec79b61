* burin test buffer loop gain with its pad load

* The buffer closes its loop inside the block, so its loop gain is taken from the
* closed-loop response of the unity follower: T = Acl / (1 - Acl), exact for a
* feedback wire onto a gate.
.param voc=0.75

* supply through 1 ohm and 100 nF
vsup sup 0 {vddh}
rsup sup vddh 1
csup vddh 0 100n

* bias, the other outputs into receiver diodes
xbias vddh 0 ib_cpad ib_hyst ib_sh ib_pd ib_tb burin_bias
xdcpad ib_cpad ib_cpad 0 0 sg13_hv_nmos w=1u l=4u
xdhyst ib_hyst ib_hyst 0 0 sg13_hv_nmos w=1u l=4u
xdsh ib_sh ib_sh 0 0 sg13_hv_nmos w=1u l=4u
xdpd ib_pd ib_pd 0 0 sg13_hv_nmos w=4u l=2u

* H at its lowest level, where the output stage runs at its least current
vh h 0 dc {voc} ac 1

* VP held low
vvp vpsrc 0 0
rvp vpsrc vp 1k

* supply of the controller side through 1 ohm and 100 nF
vsupl supl 0 {vdd}
rsupl supl vdd 1
csupl vdd 0 100n

* buffer enabled with H selected from the controller side through 1 kohm and the level shifters
vlogic_on lon 0 {vdd}
rlflip 0 lflip 1k
rlrst 0 lrst 1k
rlvmp 0 lvmp 1k
rlsh 0 lsh 1k
rlpd 0 lpd 1k
rlload 0 lload 1k
rltben lon ltben 1k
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
cle load_en_h 0 50f
cleb load_en_hb 0 50f

xtb h vp atest vddh 0 tb_en_h tb_en_hb tb_sel_h tb_sel_hb ib_tb burin_testbuf

* pad load
cpad atest 0 10p
rpad atest 0 1meg

.control
save v(atest) v(h)
op
let offset_mv = (v(atest) - v(h))*1000
echo "offset_mv = $&offset_mv"
ac dec 50 1 100meg
let acl = v(atest)/v(h)
let loop = acl/(1 - acl)
let loop_mag = mag(loop)
let loop_ph = 180/pi*cph(loop)
let dc_gain_db = db(loop_mag[0])
meas ac f_unity when loop_mag=1 fall=1
meas ac ph_unity find loop_ph at=f_unity
let pm_deg = 180 + ph_unity
let f_unity_khz = f_unity/1000
echo "pm_deg = $&pm_deg"
echo "f_unity_khz = $&f_unity_khz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
