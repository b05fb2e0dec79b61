* burin whole-circuit environment

* burin_top with its controller, PEH, coil, reservoir, load, pad and supplies. The including deck sets voc,
* code (trim), test (TEST until ttest, test_after from then on), trst (reset release), tzc (the first current
* zero, which ends a VP-high half cycle), vrec0 (the reservoir at time zero) and h0 (the held VT/2).
* The run starts from the operating point with RST_N low, in the VP-high conduction before that zero: VP at
* VREC, VN at 0, the PEH current still charging VREC.
.param ip={2*3.14159265*150*60n*voc}
.param peh_phase={-360*150*tzc}
.param trim3={floor(code/8)} trim2={floor(code/4)-2*floor(code/8)}
.param trim1={floor(code/2)-2*floor(code/4)} trim0={code-2*floor(code/2)}

* supplies through 1 ohm and 100 nF
* A deck may cut VDD: it falls from vdd_off for 2 us and ramps back from vdd_on for vdd_ramp.
.param vdd_off=1 vdd_on=2 vdd_ramp=20u
vvddh vddh_src 0 {vddh}
rvddh vddh_src VDDH 1
cvddh VDDH 0 100n
vvdd vdd_src 0 pwl(0 {vdd} {vdd_off} {vdd} {vdd_off+2u} 0 {vdd_on} 0 {vdd_on+vdd_ramp} {vdd})
rvdd vdd_src VDD 1
cvdd VDD 0 100n

* Solver settings of the whole circuit
* KLU: with ngspice's default sparse solver the top level's operating point found a zero pivot among the kit
* resistors' internal nodes (FPG divider) and fell back to a transient one; KLU solves it and halves the time of
* a run. abstol 0.1 nA: the kit's r3_cmc resistors carry their 80 to 160 ohm contacts as current unknowns, which
* ngspice checks against abstol. The default 1 pA asks for 0.1 uV across a contact, below the 1 uV node
* tolerance, and a run stopped as RST_N rose with "trouble with node ...xrb4.nr1#flow(b_re1)"; 0.1 nA asks for
* 8 to 16 uV. noopalter: one analog operating point, then the controller's events, instead of alternating the
* two, which at ss_cold repeated the failing operating point once for each alternation.
.option klu abstol=1e-10 noopalter
* Largest time step of every whole-circuit bench (.tran ... 0 {tmax}). The truncation check does not see the
* femtofarad comparator nodes, so the limit bounds how far they move in a step at a crossing. A Newton failure
* there is never retried from the last accepted point, because ngspice evaluates the kit's OSDI models at the
* failed iterate, so a stop fails at every smaller step (doc/notes.md, whole circuit).
.param tmax=0.5u

* PEH, a 150 Hz current that turns from VP to VN at tzc
ipeh VP VN sin(0 {ip} 150 0 0 {peh_phase})
cpeh VP VN 60n
rpeh VP VN 5meg

* coil, 56 uH with Q 10 at 87 kHz: winding 2.12 ohm, core loss 1 kohm, self-capacitance 3 pF
lcoil LA lcoil_mid 56u
rcore LA lcoil_mid 1k
rcoil lcoil_mid LB 2.12
ccoil LA LB 3p

* reservoir and load
crec crec_top 0 1u
rcrec VREC crec_top 0.1
rload LOAD 0 10k

* test pad
catest ATEST 0 10p
ratest ATEST 0 1meg

* logic pins through 1 kohm with 5 ns edges
* TEST rises with RST_N. With the test buffer running in the operating point, the top level's operating point
* failed at ss_cold with VOC,FBR 1.4 V and fell back to a transient one.
vrst_n rst_src 0 pwl(0 0 {trst} 0 {trst+5n} {vdd})
rrst_n rst_src RST_N 1k
vtest test_src 0 pwl(0 0 {trst} 0 {trst+5n} {test*vdd} {ttest} {test*vdd} {ttest+5n} {test_after*vdd})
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
+ TRIM0 TRIM1 TRIM2 TRIM3 vbf skip vmp sh pd_en load_en tb_en tb_sel
+ zc vp_hi vn_hi tdone wend arm fire por_n burin_top
xctrl VDD 0 por_n RST_N TEST TSEL FS1 FS0 zc vp_hi vn_hi tdone wend arm fire
+ vbf skip vmp sh pd_en load_en tb_en tb_sel vpd burin_ctrl_logic

* state at time zero: the reservoir and the held sample
* VP and VN are left to the operating point, where the PEH current flows through the active diode. Forcing
* VP to VREC as well pinned both ends of the pass device at the CPAD's threshold, and at ss_cold the operating
* point then failed and fell back to a transient one.
.ic v(crec_top)={vrec0} v(xtop.H)={h0}

* The FPG's flip and Cp-reset pulses are off at time zero, so the outputs of their level shifts are held low
* through the operating point. Each shift is a current mirror whose diode node idles on leakage, and gmin
* stepping, which loads that node, otherwise starts from the NVC's reset clamping VP and VN (doc/notes.md).
.ic v(xtop.xls.rst_hi)=0 v(xtop.xls.flip_h)=0

* references for the measures
vref_voc ref_voc 0 {voc}
vref_half ref_half 0 {0.5*vdd}
