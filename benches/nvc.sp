* burin NVC, Cp reset at the sampling zc
.param voc=1.4
.param ip={2*3.14159265*150*60n*voc}

* At -40 C the off hv devices leave the mirror, trigger and NOR stack nodes with no DC conductance that
* the solver can use, and the operating point fell back to a transient one. A 100 Tohm shunt on every node
* gives it one, at 0.03 pA a node.
.option rshunt=1e14

* supplies through 1 ohm and 100 nF
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh 1
cvddh vddh 0 100n
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cvdd vdd 0 100n

* NVC, its level shifters, and the open flip switches on VP and VN
xnvc vp vn vnvc off_h off_hb rst_h vddh vdd 0 vp_hi vn_hi burin_nvc
xls vdd vddh 0 flip rst vmp sh pd_en load_en tb_en tb_sel gn gp rst_h off_h
+ off_hb sh_h sh_hb pd_en_h pd_en_hb load_en_h load_en_hb tb_en_h tb_en_hb tb_sel_h tb_sel_hb gc gh burin_ls
xflip vp vn la lb gn gp vddh 0 gc gh burin_flipsw

* coil, 56 uH with Q 10 at 87 kHz, winding and core loss and self-capacitance
lcoil la lmid 56u
rcoil lmid lb 2.12
rcore la lb 1k
ccoil la lb 3p

* PEH at the sampling zc, VN at VREC and the current turning towards VP
ipeh vn vp sin(0 {ip} 150 1u 0 0)
cpeh vp vn 60n
rpeh vp vn 5meg
.ic v(vn)={2*voc} v(vp)=0 v(vnvc)={2*voc}

* active diode off, its drain junction and comparator input on VNVC
cnvc vnvc 0 0.5p

* controller outputs through 1 kohm, 5 ns edges
* rst for one nominal T_BF from the zc, then vmp
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd} 6.76u {vdd} 6.765u 0)
rrst rst_src rst 1k
vvmp vmp_src 0 pwl(0 0 6.78u 0 6.785u {vdd})
rvmp vmp_src vmp 1k
rflip flip 0 1k
rsh sh 0 1k
rpd pd_en 0 1k
rload load_en 0 1k
rtbe tb_en 0 1k
rtbs tb_sel 0 1k

* loads: controller inputs and the level-shifted enables
cvph vp_hi 0 5f
cvnh vn_hi 0 5f
csh1 sh_h 0 50f
csh2 sh_hb 0 50f
cpd1 pd_en_h 0 50f
cpd2 pd_en_hb 0 50f
cld1 load_en_h 0 50f
cld2 load_en_hb 0 50f
ctb1 tb_en_h 0 50f
ctb2 tb_en_hb 0 50f
ctb3 tb_sel_h 0 50f
ctb4 tb_sel_hb 0 50f

.save v(vp) v(vn) v(vnvc) v(rst_h) v(vn_hi) v(gn) v(gp)
.tran 5n 10u 0 20n

* terminals during and after the reset
.meas tran vp_min min v(vp) from=0.5u to=10u
.meas tran vn_min min v(vn) from=0.5u to=10u

* Cp voltage left when rst falls, in percent of VREC
.meas tran vcp_end find par('v(vn)-v(vp)') at=6.76u
.meas tran residual_pct param='100*abs(vcp_end)/(2*voc)'

* S4 holds VN after the reset
.meas tran vn_end find v(vn) at=10u
.meas tran vnvc_end find v(vnvc) at=10u

* flip gates held off, as the level shifters come up with their inputs low
.meas tran gn_idle find v(gn) at=0.5u
.meas tran gp_idle find v(gp) at=0.5u

* vn_hi before the reset, vn_hi after it
.meas tran vn_hi_before find v(vn_hi) at=0.9u
.meas tran vn_hi_after find v(vn_hi) at=10u
.end
