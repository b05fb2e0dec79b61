* burin whole-circuit environment

* burin_top with its controller, PEH, coil, reservoir, load, pad and supplies. The including deck sets voc,
* code (trim), test (TEST until ttest, test_after from then on) and trst (reset release).
* The run starts with Cp empty and the reservoir 6 % below VT, so the first half cycle reaches VREC and the
* rectifier runs from the first zc. The one-shot that the FPG fires as it powers up then meets Cp empty and
* flips nothing. A start with Cp charged and VREC at VT leaves the PEH short of VREC after that one-shot,
* which only the restart window would recover.
.param ip={2*3.14159265*150*60n*voc}
.param trim3={floor(code/8)} trim2={floor(code/4)-2*floor(code/8)}
.param trim1={floor(code/2)-2*floor(code/4)} trim0={code-2*floor(code/2)}

* The transient starts from the initial conditions below (uic), as at power-up with a charged reservoir. XSPICE
* would cut trtol from 7 to 1 for the controller's sake, which multiplies the steps through every flip, so
* xtrtol keeps the default.
.option xtrtol=7

* supplies through 1 ohm and 100 nF
vvddh vddh_src 0 {vddh}
rvddh vddh_src VDDH 1
cvddh VDDH 0 100n
vvdd vdd_src 0 {vdd}
rvdd vdd_src VDD 1
cvdd VDD 0 100n

* PEH: 150 Hz source pumping VN up first
ipeh VP VN sin(0 {ip} 150 0 0 0)
cpeh VP VN 60n
rpeh VP VN 5meg

* coil, 56 uH with Q 10 at 87 kHz
lcoil LA lcoil_mid 56u
rcoil lcoil_mid LB 3.06

* reservoir and load
crec crec_top 0 1u
rcrec VREC crec_top 0.1
rload LOAD 0 10k

* test pad
catest ATEST 0 10p
ratest ATEST 0 1meg

* logic pins through 1 kohm with 5 ns edges
vrst_n rst_src 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0 {trst} 0 {trst+5n} {vdd})
rrst_n rst_src RST_N 1k
vtest test_src 0 pwl(0 {test*vdd} {ttest} {test*vdd} {ttest+5n} {test_after*vdd})
rtest test_src TEST 1k
vtsel tsel_src 0 0
rtsel tsel_src TSEL 1k
vfs1 fs1_src 0 {vdd}
rfs1 fs1_src FS1 1k
vfs0 fs0_src 0 0
rfs0 fs0_src FS0 1k
vtrim3 trim3_src 0 {trim3*vdd}
rtrim3 trim3_src TRIM3 1k
vtrim2 trim2_src 0 {trim2*vdd}
rtrim2 trim2_src TRIM2 1k
vtrim1 trim1_src 0 {trim1*vdd}
rtrim1 trim1_src TRIM1 1k
vtrim0 trim0_src 0 {trim0*vdd}
rtrim0 trim0_src TRIM0 1k

* the IP and its controller
xtop VP VN LA LB VREC LOAD ATEST VDDH VDD 0
+ TRIM0 TRIM1 TRIM2 TRIM3 skip vmp sh pd_en load_en tb_en tb_sel
+ zc vp_hi vn_hi vbf vpd burin_top
xctrl VDD 0 RST_N TEST TSEL FS1 FS0 zc vp_hi vn_hi vbf vpd
+ skip vmp sh pd_en load_en tb_en tb_sel burin_ctrl_cosim

.param vrec0={0.94*2*voc}
.ic v(crec_top)={vrec0} v(VREC)={vrec0} v(VN)=0 v(VP)=0

* references for the measures
vref_voc ref_voc 0 {voc}
vref_half ref_half 0 {0.5*vdd}
