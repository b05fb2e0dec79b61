burin half-cycle VOC sampling in test mode

.param voc=1.2 code=8 test=1 ttest=1 test_after=1 trst=20u tzc=0.3m
.param vrec0={0.97*2*voc} h0={voc}
.include ctrl_logic.spice
.include ../ip/burin_top.spice
.include peh_env.spice

* The zc at tzc ends a VP-high half cycle and raises the sample request, the next one resets Cp and opens the
* window, and the hold ends when the next sample's Cp reset starts, a cycle after that.
.tran 20u {tzc+10.3m} 0 {tmax}
.save v(VP) v(xtop.tap) v(xtop.H) v(vbf) v(skip) v(vmp) v(vpd) v(zc) v(wend) v(xtop.gn) v(xtop.rst_h)
+ v(xtop.xsh.xcore.gr) v(ref_voc) v(VDD) v(VDDH)

.control
run
set wr_singlescale
set wr_vecnames
wrdata sample.txt v(VP) v(xtop.tap) v(xtop.H) v(vbf) v(skip) v(vmp) v(vpd) v(zc) v(wend) v(xtop.gn)
+ v(xtop.rst_h) v(xtop.xsh.xcore.gr) v(ref_voc) v(VDD) v(VDDH)
.endc
.end
