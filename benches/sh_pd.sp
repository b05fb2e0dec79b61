* burin sampling chain, divider, hold and peak detector

* The controller's PD latches, in place of the controller
.include pd_latch.spice

.param voc = 1.1
.param fvib = 150
.param t_en = 10u
.param t_sh = 3.31m
.param t_rise = '3.31m + 2u'
.param t_peak = 't_rise + 0.5/fvib'

* supplies
vh vh_src 0 'vddh'
rh vh_src VDDH 1
ch VDDH 0 100n
vl vl_src 0 'vdd'
rl vl_src VDD 1
cl VDD 0 100n

* bias outputs of burin_bias, 10 nA and 100 nA from PMOS mirrors
ish bsh 0 10n
xbsh1 bsh bsh VDDH VDDH sg13_hv_pmos w=2u l=8u
xbsh2 ibsh bsh VDDH VDDH sg13_hv_pmos w=2u l=8u
ipd bpd 0 100n
xbpd1 bpd bpd VDDH VDDH sg13_hv_pmos w=2u l=4u
xbpd2 ibpd bpd VDDH VDDH sg13_hv_pmos w=2u l=4u

* open-circuit rise of VP after the reset, through a few ohms
vp vp_src 0 sin({voc} {voc} {fvib} {t_rise} 0 -90)
rp vp_src VP 5

* sequence: pd_en, then sh, both dropped about 5 ns after vpd by a bench-side latch
bdone 0 done i = '40u * (v(vpd) > 0.5 * vdd ? 1 : 0) * (v(done) < 1 ? 1 : 0)'
cdone done 0 1p
vsht sht 0 pwl(0 0 {t_sh} 0 {t_sh + 5n} {vddh})
vent ent 0 pwl(0 0 {t_en} 0 {t_en + 5n} {vddh})
bsh shs 0 v = 'v(sht) * min(max((0.6 - v(done)) / 0.2, 0), 1)'
bshb shbs 0 v = 'vddh - v(shs)'
ben ens 0 v = 'v(ent) * min(max((0.6 - v(done)) / 0.2, 0), 1)'
benb enbs 0 v = 'vddh - v(ens)'
rsh shs sh_h 1k
rshb shbs sh_hb 1k
ren ens pd_en_h 1k
renb enbs pd_en_hb 1k

xsh VP tap H VDDH 0 sh_h sh_hb ibsh burin_sh
xpd tap VDDH VDD 0 pd_en_h pd_en_hb sh_hb ibpd arm fire burin_pd
bpden pd_en 0 v = 'v(pd_en_h) * vdd / vddh'
xlatch VDD pd_en arm fire vpd pd_latch

* the bench latch and H start empty
* Neither has a DC path at time zero, and without this the operating point failed and ngspice fell back to a
* transient one.
.ic v(done)=0 v(H)=0

* constants for the measures
vtpk tpk 0 {t_peak}
vvoc vocref 0 {voc}
vhalfh halfh 0 {vddh / 2}
vhalfl halfl 0 {vdd / 2}

* next-stage loads: hysteresis comparator and test buffer gates on H, controller inputs on arm and fire
cload_h H 0 20f
cload_arm arm 0 5f
cload_fire fire 0 5f

.tran 1u '(t_peak + 0.4m)' 0 1u
.save v(tpk) v(vocref) v(halfh) v(halfl) v(H) v(tap) v(vpd) v(sh_h) v(xsh.xcore.gr) v(xsh.xcore.g1)
+ v(xsh.xcore.g2)

.control
run
meas tran peak_time find v(tpk) at = 1u
meas tran voc_value find v(vocref) at = 1u
meas tran t_sh_rise when v(sh_h) = v(halfh) rise = 1
meas tran t_rel when v(xsh.xcore.gr) = v(halfh) fall = 1
meas tran tap_release find v(tap) when v(xsh.xcore.gr) = v(halfh) fall = 1
meas tran t_vpd when v(vpd) = v(halfl) rise = 1
meas tran t_sh_fall when v(sh_h) = v(halfh) fall = 1
meas tran t_sh2_open when v(xsh.xcore.g2) = v(halfh) fall = 1
meas tran t_sh1_open when v(xsh.xcore.g1) = v(halfh) fall = 1
meas tran t_rst_close when v(xsh.xcore.gr) = v(halfh) rise = 1
let t_held = peak_time + 0.35e-3
meas tran h_held find v(H) at = $&t_held
let vt_err_pct = (h_held / voc_value - 1) * 100
let t_vpd_us = (t_vpd - peak_time) * 1e6
let tap_release_mv = tap_release * 1000
let t_release_us = (t_rel - t_sh_rise) * 1e6
let t_sh1_ns = (t_sh1_open - t_sh2_open) * 1e9
let t_rst_ns = (t_rst_close - t_sh_fall) * 1e9
echo "vt_err_pct = $&vt_err_pct"
echo "t_vpd_us = $&t_vpd_us"
echo "tap_release_mv = $&tap_release_mv"
echo "t_release_us = $&t_release_us"
echo "t_sh1_ns = $&t_sh1_ns"
echo "t_rst_ns = $&t_rst_ns"
.endc
.end
