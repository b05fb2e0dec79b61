* burin analog test buffer

.subckt burin_testbuf H VP ATEST VDDH VSS tb_en_h tb_en_hb tb_sel_h tb_sel_hb ib

* mode decode: the buffer runs with tb_en and not tb_sel, the VP switch with both
xa1p buf_off tb_en_h VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xa2p buf_off tb_sel_hb VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xa1n buf_off tb_en_h na VSS sg13_hv_nmos w=1u l=0.45u ng=1
xa2n na tb_sel_hb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xb1p buf_on buf_off VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xb1n buf_on buf_off VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xc1p tg_p tb_en_h VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xc2p tg_p tb_sel_h VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xc1n tg_p tb_en_h nc VSS sg13_hv_nmos w=1u l=0.45u ng=1
xc2n nc tb_sel_h VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xd1p tg_n tg_p VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xd1n tg_n tg_p VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* bias switch and diode, 100 nA
xbs ib buf_on ibd VSS sg13_hv_nmos w=2u l=0.45u ng=1
xbd ibd ibd VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xbo ibd buf_off VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* nmos input pair on a 100 nA tail, wide for a low vgs at H = 0.75 V
xtl tail ibd VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xin1 d1 ATEST tail VSS sg13_hv_nmos w=10u l=1u ng=1
xin2 d2 H tail VSS sg13_hv_nmos w=10u l=1u ng=1
xld1 d1 d1 VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
xld2 d2 d1 VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1

* output: the pmos sources the 1 Mohm pad load, 100 nA sink
xout ATEST d2 VDDH VDDH sg13_hv_pmos w=20u l=0.5u ng=2
xsnk ATEST ibd VSS VSS sg13_hv_nmos w=4u l=2u ng=1

* off: output gate to VDDH
xoff d2 buf_on VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
* off: tail and mirror diode to VDDH, so that no node of the idle buffer rests on leakage alone
* With the tail free, xin2 held it a threshold under H on the tail's leakage, and the top level's operating
* point at ss_cold with VOC,FBR 1.4 V failed in gmin and source stepping. At VDDH the pair has no drain-source
* voltage and draws nothing. Minimum devices, off while the buffer runs.
xtoff tail buf_on VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
xdoff d1 buf_on VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1

* miller compensation, 2 pF with a 25 kohm zero-nulling resistor
xcc d2 cz cap_cmim w=36.5u l=36.5u
xrz cz ATEST VSS rppd w=0.5u l=48u b=0

* VP switch
xtn ATEST tg_n VP VSS sg13_hv_nmos w=10u l=0.45u ng=1
xtp ATEST tg_p VP VDDH sg13_hv_pmos w=20u l=0.45u ng=2

* wire loads
cw1 d2 VSS 3f
cw2 ATEST VSS 20f
cw3 ibd VSS 3f
.ends burin_testbuf
