burin sampling chain from the conduction before the sampling zc to the hold

.param voc=1.2 code=8 trst=20u tzc=0.1m
.param vrec0={0.97*2*voc} h0={voc}
.param ip={2*3.14159265*150*60n*voc}
.param peh_phase={-360*150*tzc}
.param trim3={floor(code/8)} trim2={floor(code/4)-2*floor(code/8)}
.param trim1={floor(code/2)-2*floor(code/4)} trim0={code-2*floor(code/2)}
.include ctrl_logic.spice

* supplies through 1 ohm and 100 nF
vvddh vddh_src 0 {vddh}
rvddh vddh_src VDDH 1
cvddh VDDH 0 100n
vvdd vdd_src 0 {vdd}
rvdd vdd_src VDD 1
cvdd VDD 0 100n

* PEH, a 150 Hz current that turns from VP to VN at tzc
ipeh VP VN sin(0 {ip} 150 0 0 {peh_phase})
cpeh VP VN 60n
rpeh VP VN 5meg

* coil, 56 uH with Q 10 at 87 kHz: winding 2.12 ohm, core loss 1 kohm, self-capacitance 3 pF
lcoil LA lcoil_mid 56u
rcore LA lcoil_mid 1k
rcoil lcoil_mid LB 2.12
ccoil LA LB 3p

* reservoir with the load gated off
crec crec_top 0 1u
rcrec VREC crec_top 0.1

* Every block whose mismatch moves the held value: the bias, the rectifier and its zc path, the one-shot's
* timer and the Cp reset switches, the divider, hold and PD, with the flip path that opens the sample.
* burin_hyst and burin_testbuf are left out, their bias outputs into receiver diodes.
xbias VDDH 0 ib_cpad ib_hyst ib_sh ib_pd ib_tb burin_bias
xdhyst ib_hyst ib_hyst 0 0 sg13_hv_nmos w=1u l=4u
xdtb ib_tb ib_tb 0 0 sg13_hv_nmos w=4u l=2u
xnvc VP VN VNVC off_h off_hb rst_h VDDH VDD 0 vp_hi vn_hi burin_nvc
xcpad VNVC VREC VDDH VDD 0 ib_cpad zc burin_cpad
xfpg VDD 0 vbf skip vmp TRIM0 TRIM1 TRIM2 TRIM3 flip rst tdone wend por_n burin_fpg
xls VDD VDDH 0 flip rst vmp sh pd_en load_en tb_en tb_sel
+ gn gp rst_h off_h off_hb sh_h sh_hb pd_en_h pd_en_hb load_en_h load_en_hb
+ tb_en_h tb_en_hb tb_sel_h tb_sel_hb gc gh burin_ls
xflip VP VN LA LB gn gp VDDH 0 gc gh burin_flipsw
xsh VP tap H VDDH 0 sh_h sh_hb ib_sh burin_sh
xpd tap VDDH VDD 0 pd_en_h pd_en_hb sh_hb ib_pd arm fire burin_pd

* next-stage loads: the hysteresis comparator and the test buffer on H, their enables
cload_h H 0 20f
cload_en load_en_h 0 50f
cload_enb load_en_hb 0 50f
cload_tb tb_en_h 0 50f
cload_tbb tb_en_hb 0 50f
cload_ts tb_sel_h 0 50f
cload_tsb tb_sel_hb 0 50f

* logic pins through 1 kohm with 5 ns edges, test mode
vrst_n rst_src 0 pwl(0 0 {trst} 0 {trst+5n} {vdd})
rrst_n rst_src RST_N 1k
vtest test_src 0 pwl(0 0 {trst} 0 {trst+5n} {vdd})
rtest test_src TEST 1k
rtsel TSEL 0 1k
vfs1 fs1_src 0 {vdd}
rfs1 fs1_src FS1 1k
rfs0 FS0 0 1k
vtrim3 trim3_src 0 {trim3*vdd}
rtrim3 trim3_src TRIM3 1k
vtrim2 trim2_src 0 {trim2*vdd}
rtrim2 trim2_src TRIM2 1k
vtrim1 trim1_src 0 {trim1*vdd}
rtrim1 trim1_src TRIM1 1k
vtrim0 trim0_src 0 {trim0*vdd}
rtrim0 trim0_src TRIM0 1k
xctrl VDD 0 por_n RST_N TEST TSEL FS1 FS0 zc vp_hi vn_hi tdone wend arm fire
+ vbf skip vmp sh pd_en load_en tb_en tb_sel vpd burin_ctrl_logic

* state at time zero: the reservoir and the held sample
* VP and VN are left to the operating point, where the PEH current flows through the active diode. Forcing
* VP to VREC as well pinned both ends of the pass device at the CPAD's threshold, and at ss_cold the operating
* point then failed and fell back to a transient one.
.ic v(crec_top)={vrec0} v(H)={h0}
vref_voc ref_voc 0 {voc}

* The zc at tzc raises the request, the next one resets Cp, and the run ends 0.2 ms after the flip at the
* peak, with the hold begun.
.tran 20u {tzc+1/150+0.25m}
.save v(VP) v(tap) v(H) v(vbf) v(skip) v(vmp) v(vpd) v(zc) v(wend) v(gn) v(rst_h) v(xsh.xcore.gr) v(ref_voc)
+ v(VDD) v(VDDH)

.control
run
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(VP) v(tap) v(H) v(vbf) v(skip) v(vmp) v(vpd) v(zc) v(wend) v(gn) v(rst_h) v(xsh.xcore.gr)
+ v(ref_voc) v(VDD) v(VDDH)
.endc
.end
