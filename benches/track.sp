burin whole circuit tracking a step of VOC,FBR from 0.75 to 1.4 V

.param voc=0.75 voc_new=1.4 code=8 test=1 ttest=1 test_after=1 trst=20u tzc=0.3m
.param vrec0={0.97*2*voc} h0={voc}
.include ctrl_logic.spice
.include ../ip/burin_top.spice
.include peh_env.spice

* The step comes two cycles in, at a current zero and in phase with the PEH source, after the first sample
* at the old amplitude. VREC is averaged over the last two of 20 cycles.
.param t_step={tzc+2/150} t_from={tzc+18/150} t_to={tzc+20/150}
ipeh_step VP VN sin(0 {2*3.14159265*150*60n*(voc_new-voc)} 150 {t_step} 0 0)
vref_new ref_new 0 {voc_new}

.tran 20u {t_to} 0 {tmax}
.save v(VREC) v(xtop.H) v(ref_new) v(vbf) v(skip) v(vmp) v(vpd) v(zc) v(wend) v(xtop.gn) v(xtop.rst_h)
+ v(VDD) v(VDDH)
.meas tran vrec_mean avg v(VREC) from={t_from} to={t_to}
.meas tran vrec_err_pct param='(vrec_mean/(2*voc_new)-1)*100'

.control
run
set wr_singlescale
set wr_vecnames
wrdata track.txt v(VREC) v(xtop.H) v(vbf) v(skip) v(vmp) v(vpd) v(zc) v(wend) v(xtop.gn) v(xtop.rst_h)
+ v(VDD) v(VDDH)
* quit, or ngspice in batch mode runs the transient a second time for the .meas lines
quit
.endc
.end
