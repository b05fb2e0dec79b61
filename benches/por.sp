* burin power-on reset on VDD ramps
xfpg vdd 0 vbf skip vmp trim0 trim1 trim2 trim3 flip rst tdone wend por_n burin_fpg

.param ramp_us=10
.param hold_us=300
.param off_us=1000
.csparam ramp_us={ramp_us}
.csparam hold_us={hold_us}
.csparam off_us={off_us}
.csparam tstep={min(ramp_us*20n, 20u)}
.csparam tstop={3*ramp_us*1u + 2*hold_us*1u + off_us*1u}

* VDD up, down for off_us, and up again, through 1 ohm and 100 nF
vsup sup 0 pwl(0 0 {ramp_us*1u} {vdd} {(ramp_us+hold_us)*1u} {vdd} {(2*ramp_us+hold_us)*1u} 0
+ {(2*ramp_us+hold_us+off_us)*1u} 0 {(3*ramp_us+hold_us+off_us)*1u} {vdd})
rsup sup vdd 1
csup vdd 0 100n

* controller outputs low through 1 kohm
rvbf vbf 0 1k
rskip skip 0 1k
rvmp vmp 0 1k
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 0 1k

* loads: the level shifter inputs and the controller inputs
cflip flip 0 20f
crst rst 0 20f
ctdone tdone 0 5f
cwend wend 0 5f
cpor por_n 0 5f

.control
save v(vdd) v(por_n) i(vsup)
tran $&tstep $&tstop
let vfinal = v(vdd)[length(v(vdd))-1]
let t_up2 = (2*ramp_us + hold_us + off_us)*1e-6
let t_off = (ramp_us + hold_us)*1e-6

* first rise: the last time por_n passes half of VDD is the release, timed from VDD at 90 %
let vdd_half = 0.5*v(vdd)
meas tran t90 when v(vdd)=$&vfinal*0.9 rise=1
meas tran t_rel when v(por_n)=vdd_half rise=last from=0 to=$&t_off
meas tran vdd_rel find v(vdd) at=$&t_rel
let por_delay_us = (t_rel - t90)*1e6

* second rise after off_us at 0 V
meas tran t90b when v(vdd)=$&vfinal*0.9 rise=2
meas tran t_relb when v(por_n)=vdd_half rise=last from=$&t_up2
meas tran vdd_rel2 find v(vdd) at=$&t_relb
let rearm_delay_us = (t_relb - t90b)*1e6

* settled supply current, the whole FPG idle
let t_from = t_off - 0.2*hold_us*1e-6
meas tran i_settled avg i(vsup) from=$&t_from to=$&t_off
let i_settled_na = -i_settled*1e9

echo "por_delay_us = $&por_delay_us"
echo "rearm_delay_us = $&rearm_delay_us"
echo "i_settled_na = $&i_settled_na"
.endc
.end
