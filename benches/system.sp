burin whole circuit regulating VREC at VT in test mode

.param voc=1.2 code=8 test=1 ttest=1 test_after=1 trst=20u tzc=0.3m
.param vrec0={0.97*2*voc} h0={voc}
.include ctrl_logic.spice
.include ../ip/burin_top.spice
.include peh_env.spice

* The first sample ends near tzc + 1 cycle and enables the load. VREC is averaged over the three cycles from
* the second sample's Cp reset on.
.param t_from={tzc+1.5/150} t_to={tzc+4.5/150}
.tran 20u {t_to} 0 {tmax}
.save v(VREC) v(vbf) v(skip) v(vmp) v(vpd) v(zc) v(wend) v(xtop.gn) v(xtop.rst_h) v(load_en) v(xtop.H)
+ v(ref_voc) v(VDD) v(VDDH)
.meas tran vrec_mean avg v(VREC) from={t_from} to={t_to}
.meas tran h_end find v(xtop.H) at={t_to}
.meas tran vrec_err_pct param='(vrec_mean/(2*voc)-1)*100'

.control
run
set wr_singlescale
set wr_vecnames
wrdata system.txt v(VREC) v(vbf) v(skip) v(vmp) v(vpd) v(zc) v(wend) v(xtop.gn) v(xtop.rst_h) v(load_en)
+ v(xtop.H) v(ref_voc) v(VDD) v(VDDH)
* quit, or ngspice in batch mode runs the transient a second time for the .meas lines
quit
.endc
.end
