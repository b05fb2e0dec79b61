* burin active diode thresholds

.param voc=1.2

* supplies through 1 ohm and 100 nF
vsuph suph 0 {vddh}
rsuph suph vddh 1
csuph vddh 0 100n
vsup sup 0 {vdd}
rsup sup vdd 1
csup vdd 0 100n

* bias, the unused outputs into receiver diodes
xbias vddh 0 ib_cpad ib_hyst ib_sh ib_pd ib_tb burin_bias
xdhyst ib_hyst ib_hyst 0 0 sg13_hv_nmos w=1u l=4u
xdsh ib_sh ib_sh 0 0 sg13_hv_nmos w=1u l=4u
xdpd ib_pd ib_pd 0 0 sg13_hv_nmos w=4u l=2u
xdtb ib_tb ib_tb 0 0 sg13_hv_nmos w=4u l=2u

* VREC held at VT, VNVC stepped across it
vrec vrec 0 {2*voc}
vdiff vnvc vrec 0

xcpad vnvc vrec vddh vdd 0 ib_cpad zc burin_cpad

* KLU: with ngspice's default sparse solver the first point of one fixed-seed run at tt (seed 15) failed gmin
* and source stepping and fell back to a transient operating point.
.option klu

* zc into an lv inverter, as at the flip timer
xzp zcl zc vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xzn zcl zc 0 0 sg13_lv_nmos w=0.15u l=0.13u
czcl zcl 0 2f

.control
save v(xcpad.gp) v(zc) v(vrec) v(vdd) i(vrec) i(vsup)

* Sweep VNVC downwards, in the order of a falling PEH current, so that the flag sets with the
* hysteresis sink still off. If the flag comes first, it turns the pass device off and the gap reads 0.
dc vdiff 0.03 -0.03 -0.05m

* find the gate at half VREC and zc at half VDD
let vhalf = v(vrec)[0]/2
let zhalf = v(vdd)[0]/2
meas dc vreg when v(xcpad.gp)=$&vhalf rise=1
meas dc vflag when v(zc)=$&zhalf rise=1
let vreg_mv = vreg*1000
let vflag_mv = vflag*1000
let gap_mv = vreg_mv - vflag_mv

* take the supply current while conducting, at the start of the sweep, and idle, at its end
* vdiff floats on VREC, so vrec carries all that VNVC and VREC draw to ground, and none of the
* pass device current.
let n = length(v(zc)) - 1
let ion_na = -(i(vrec)[0] + i(vsup)[0])*1e9
let iq_na = -(i(vrec)[n] + i(vsup)[n])*1e9

echo "vreg_mv = $&vreg_mv"
echo "vflag_mv = $&vflag_mv"
echo "gap_mv = $&gap_mv"
echo "ion_na = $&ion_na"
echo "iq_na = $&iq_na"
.endc
.end
