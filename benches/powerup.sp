burin logic supply cycled as the PEH current turns, with Cp and the reservoir charged

.param voc=1.2 code=8 test=1 ttest=1 test_after=1 trst=20u tzc=0.3m
.param vrec0={0.97*2*voc} h0={voc}
.include ctrl_logic.spice
.include ../ip/burin_top.spice
.include peh_env.spice
.include start_states.spice

* VDD falls 2 us after the PEH current turns at tzc, stays off for 20 us and ramps back in 20 us, while VDDH, Cp
* and the reservoir stay charged; no flip, Cp reset or sample may come without its cause. The zc comes 116 to
* 126 us after tzc (CI run of ac8d096), so the cut ends before the first flip; a cut inside a flip is open in
* signoff/pending (powerup_cut_in_flip).
.param vdd_off={tzc+2u} vdd_on={tzc+24u} vdd_ramp=20u
.tran 5u {tzc+3.7m} 0 {tmax}
.save v(vbf) v(skip) v(vmp) v(vpd) v(zc) v(wend) v(xtop.gn) v(xtop.rst_h) v(por_n) v(VP) v(VN) v(LA) v(LB)
+ v(VDD) v(VDDH)
.meas tran v_min min v(VP)
.meas tran vn_min min v(VN)
.meas tran la_min min v(LA)
.meas tran lb_min min v(LB)

.control
run
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(vbf) v(skip) v(vmp) v(vpd) v(zc) v(wend) v(xtop.gn) v(xtop.rst_h) v(VDD) v(VDDH)
* quit, or ngspice in batch mode runs the transient a second time for the .meas lines
quit
.endc
.end
