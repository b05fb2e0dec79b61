burin whole circuit tracking a step of VOC,FBR from 0.75 to 1.4 V

.param voc=0.75 voc_new=1.4 code=8 test=1 ttest=1 test_after=1 trst=2u
.include ctrl_cosim.spice
.include ../ip/burin_top.spice
.include peh_env.spice

* The step comes at 26.67 ms, in phase with the PEH source, after two samples at the old amplitude.
ipeh_step VP VN sin(0 {2*3.14159265*150*60n*(voc_new-voc)} 150 26.6667m 0 0)
vref_new ref_new 0 {voc_new}

.tran 0.2u 146.667m 0 5u uic
.save v(VREC) v(xtop.H) v(ref_new)

.control
run
wrdata track.txt v(VREC) v(xtop.H)
let vt_new = 2 * v(ref_new)[0]
meas tran vrec_mean avg v(VREC) from=120m to=146.667m
let vrec_err_pct = (vrec_mean / vt_new - 1) * 100
echo "vrec_err_pct = $&vrec_err_pct"
.endc
.end
