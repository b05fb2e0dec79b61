burin whole circuit regulating VREC at VT in test mode

.param voc=1.2 code=8 test=1 ttest=1 test_after=1 trst=2u
.include ctrl_cosim.spice
.include ../ip/burin_top.spice
.include peh_env.spice

* eight cycles; VREC is averaged over the last four, after the first sample has enabled the load
.tran 0.2u 53.333m 0 5u uic
.save v(VREC) v(vpd) v(sh) v(load_en) v(xtop.H)
.meas tran vrec_mean avg v(VREC) from=26.667m to=53.333m
.meas tran h_end find v(xtop.H) at=53.333m
.meas tran vrec_err_pct param='(vrec_mean/(2*voc)-1)*100'
.end
