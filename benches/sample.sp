burin half-cycle VOC sampling in test mode

.param voc=1.2 code=8 test=1 ttest=1 test_after=1 trst=2u
.include ctrl_cosim.spice
.include ../ip/burin_top.spice
.include peh_env.spice

* The first sample comes at the third zc. The hold ends when the next sample's Cp reset starts, at the second
* one-shot after the window, since the first is the flip at the peak.
.tran 0.2u 17.2m 0 1u uic
.save v(vbf) v(vmp) v(xtop.H) v(ref_voc) v(ref_half)

.control
run
let half = v(ref_half)[0]
let voc = v(ref_voc)[0]
meas tran t_vmp_rise when v(vmp)=$&half rise=1
meas tran t_vmp_fall when v(vmp)=$&half fall=1
let t_from = t_vmp_rise - 20e-6
meas tran t_start when v(vbf)=$&half rise=1 td=$&t_from
meas tran h_end find v(xtop.H) when v(vbf)=$&half rise=2 td=$&t_vmp_fall
let t_end_cycles = (t_vmp_fall - t_start) * 150
let vt_err_pct = (h_end / voc - 1) * 100
echo "t_end_cycles = $&t_end_cycles"
echo "vt_err_pct = $&vt_err_pct"
.endc
.end
