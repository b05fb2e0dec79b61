* burin bias start-up on a VDDH ramp

.param ramp_us=10
.csparam ramp_us={ramp_us}
.csparam tstop={ramp_us*1u + 1.5m}

* supply ramp through 1 ohm and 100 nF
vsup sup 0 pwl(0 0 {ramp_us*1u} {vddh})
rsup sup vddh 1
csup vddh 0 100n

xbias vddh 0 ib_cpad ib_hyst ib_sh ib_pd ib_tb burin_bias

* the active diode as the receiver of ib_cpad, idle with VNVC below VREC
vsupl supl 0 {vdd}
rsupl supl vdd 1
csupl vdd 0 100n
vvrec vrec 0 2.4
vvnvc vnvcsrc 0 2.0
rvnvc vnvcsrc vnvc 1k
czc zc 0 5f

* receiver diodes, each through a sense source
vcpad ib_cpad dcpad 0
xcpad vnvc vrec vddh vdd 0 dcpad zc burin_cpad
vhyst ib_hyst dhyst 0
xdhyst dhyst dhyst 0 0 sg13_hv_nmos w=1u l=4u
vsh ib_sh dsh 0
xdsh dsh dsh 0 0 sg13_hv_nmos w=1u l=4u
vpd ib_pd dpd 0
xdpd dpd dpd 0 0 sg13_hv_nmos w=4u l=2u
vtb ib_tb dtb 0
xdtb dtb dtb 0 0 sg13_hv_nmos w=4u l=2u

.control
save v(vddh) i(vcpad) i(vhyst) i(vsh) i(vpd) i(vtb)
tran 0.5u $&tstop
let vfinal = v(vddh)[length(v(vddh))-1]
meas tran t90 when v(vddh)=$&vfinal*0.9 rise=1
let tlate = 0
let icpad = i(vcpad)[length(time)-1]
let icpad_na = icpad*1e9
foreach out vcpad vhyst vsh vpd vtb
  let iout = i($out)
  let ifinal = iout[length(iout)-1]
  let away = abs(iout - ifinal) gt 0.1*abs(ifinal)
  let tlast = vecmax(away*time)
  if tlast gt tlate
    let tlate = tlast
  end
end
let t_start = (tlate - t90)*1e6
if t_start lt 0
  let t_start = 0
end
* Report a core stuck off as never started, because its zero current settles at once.
if icpad lt 5n
  let t_start = 1e6
end
echo "t_start_us = $&t_start"
echo "i_cpad_na = $&icpad_na"
.endc
.end
