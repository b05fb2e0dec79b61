* burin hold droop over 860 ms

.param voc = 0.75
.param fvib = 150
.param t_en = 10u
.param t_sh = 3.31m
.param t_rise = '3.31m + 2u'
.param t_hold = 't_rise + 0.5 / fvib'
.param t_flip = 't_hold + 1u'
.param t_next = 't_rise + 1 / fvib'
.param t_start = 't_hold + 50u'
.param t_end = 't_start + 860m'

* The default gmin of 1e-12 S across every junction on H drains about 1 pA per device, more than the
* devices leak at 85 C, so it is lowered here to let the droop come from the device models. The tighter
* abstol, chgtol and reltol keep the 100 us steps of the hold from stalling.
.option gmin=1e-15 abstol=1e-13 chgtol=1e-16 reltol=1e-5

* supplies
vh vh_src 0 'vddh'
rh vh_src VDDH 1
ch VDDH 0 100n
vl vl_src 0 'vdd'
rl vl_src VDD 1
cl VDD 0 100n

* bias outputs of burin_bias
ish bsh 0 10n
xbsh1 bsh bsh VDDH VDDH sg13_hv_pmos w=2u l=8u
xbsh2 ibsh bsh VDDH VDDH sg13_hv_pmos w=2u l=8u
ipd bpd 0 100n
xbpd1 bpd bpd VDDH VDDH sg13_hv_pmos w=2u l=4u
xbpd2 ibpd bpd VDDH VDDH sg13_hv_pmos w=2u l=4u

* VP: open-circuit rise to 2 VOC, flip to 0 within 6 us at the peak, held at 0 for the rest of that
* half cycle, then the vibration
vsine vsine 0 sin({voc} {voc} {fvib} {t_rise} 0 -90)
vwin win 0 pwl(0 1 {t_flip} 1 {t_flip + 1u} 0.933 {t_flip + 2u} 0.75 {t_flip + 3u} 0.5
+ {t_flip + 4u} 0.25 {t_flip + 5u} 0.067 {t_flip + 6u} 0 {t_next} 0 {t_next + 1u} 1)
bvp vp_src 0 v = 'v(vsine) * v(win)'
rp vp_src VP 5

* sequence: PD and track as in a sample, both dropped at the peak
ven ens 0 pwl(0 0 {t_en} 0 {t_en + 5n} {vddh} {t_hold} {vddh} {t_hold + 5n} 0)
venb enbs 0 pwl(0 {vddh} {t_en} {vddh} {t_en + 5n} 0 {t_hold} 0 {t_hold + 5n} {vddh})
vsh shs 0 pwl(0 0 {t_sh} 0 {t_sh + 5n} {vddh} {t_hold} {vddh} {t_hold + 5n} 0)
vshb shbs 0 pwl(0 {vddh} {t_sh} {vddh} {t_sh + 5n} 0 {t_hold} 0 {t_hold + 5n} {vddh})
ren ens pd_en_h 1k
renb enbs pd_en_hb 1k
rsh shs sh_h 1k
rshb shbs sh_hb 1k

xsh VP tap H VDDH 0 sh_h sh_hb ibsh burin_sh
xpd tap VDDH VDD 0 pd_en_h pd_en_hb sh_hb ibpd arm fire burin_pd

* next-stage loads: hysteresis comparator and test buffer gates on H, controller inputs on arm and fire
cload_h H 0 20f
cload_arm arm 0 5f
cload_fire fire 0 5f

* H starts empty
* With SH open at time zero H has no DC path, and without this the operating point failed and ngspice fell
* back to a transient one. The first sample writes H before the hold is measured.
.ic v(H)=0

* measure times
vtstart tstart 0 {t_start}
vtend tend 0 {t_end}

.tran 10u {t_end + 10u} 0 100u
.save v(H) v(tstart) v(tend)

.control
run
meas tran t_first find v(tstart) at = 1u
meas tran t_last find v(tend) at = 1u
meas tran h_start find v(H) at = $&t_first
meas tran h_end find v(H) at = $&t_last
let change = h_end - h_start
let droop_mv = sqrt(change * change) * 1000
let h_hold_v = h_start
echo "droop_mv = $&droop_mv"
echo "h_hold_v = $&h_hold_v"
.endc
.end
