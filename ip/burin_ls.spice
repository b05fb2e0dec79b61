* burin level shifters and flip-gate drivers
.subckt burin_ls VDD VDDH VSS flip rst vmp sh pd_en load_en tb_en tb_sel gn gp rst_h off_h
+ off_hb sh_h sh_hb pd_en_h pd_en_hb load_en_h load_en_hb tb_en_h tb_en_hb tb_sel_h tb_sel_hb gc gh

* shift flip through a mirror, with no positive feedback to race the flip switches
* 1.8 to 4.9 uA while flip is high, long input NMOS so that the current holds from 1.08 to 1.32 V
xflipi flip_n flip VDD VSS sg13g2_inv_1
xmflipin flip_m flip VSS VSS sg13_hv_nmos w=0.5u l=3u
xmflipd flip_m flip_m VDDH VDDH sg13_hv_pmos w=1u l=0.45u
xmflipm flip_h flip_m VDDH VDDH sg13_hv_pmos w=4u l=0.45u
xmflipo flip_h flip_n VSS VSS sg13_hv_nmos w=1u l=0.45u
xmflipbn flip_hb flip_h VSS VSS sg13_hv_nmos w=1u l=0.45u
xmflipbp flip_hb flip_h VDDH VDDH sg13_hv_pmos w=2u l=0.45u

* coil switch drive, into about 0.3 pF
xmgc1n gc1 flip_hb VSS VSS sg13_hv_nmos w=1u l=0.45u
xmgc1p gc1 flip_hb VDDH VDDH sg13_hv_pmos w=2u l=0.45u
* weak pull-down, a fall of about 30 ns, so the switch's channel charge drains to VSS
* through its holding devices and does not kick LA and LB below ground
xmgc2n gc gc1 VSS VSS sg13_hv_nmos w=0.3u l=4u
xmgc2p gc gc1 VDDH VDDH sg13_hv_pmos w=8u l=0.45u ng=2

* hold S1 and S2 open until gc has fallen: the same weak NMOS discharges gh, 1 pF, about three
* times the gc load, so the delay tracks the fall of gc at every corner
* S1 and S2 open with no delay, a stage behind the rise of gc, so the coil switch takes the
* residual coil current as they open. gh also holds LA and LB at VSS until S1 and S2 close.
xmghn gh flip_h VSS VSS sg13_hv_nmos w=0.3u l=4u
xmghp gh flip_h VDDH VDDH sg13_hv_pmos w=2u l=0.45u
xcgh gh VSS cap_cmim w=26u l=26u
xmgsn gs gh VSS VSS sg13_hv_nmos w=1u l=0.45u
xmgsp gs gh VDDH VDDH sg13_hv_pmos w=2u l=0.45u

* drive about 5 pF of switch gates with edges near 20 ns
* Edges of 5 ns dumped the channel charge of S1 and S2 into the PEH terminals quicker than the NVC
* could return it, and at VOC,FBR 0.75 V the low terminal dipped 0.5 V below ground.
xmgn2n gn2 gs VSS VSS sg13_hv_nmos w=1u l=0.45u
xmgn2p gn2 gs VDDH VDDH sg13_hv_pmos w=2u l=0.45u
xmgn3n gn gn2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xmgn3p gn gn2 VDDH VDDH sg13_hv_pmos w=2.5u l=0.45u
xmgp1n gp1 gs VSS VSS sg13_hv_nmos w=1u l=0.45u
xmgp1p gp1 gs VDDH VDDH sg13_hv_pmos w=2u l=0.45u
xmgp2n gp2 gp1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xmgp2p gp2 gp1 VDDH VDDH sg13_hv_pmos w=2u l=0.45u
xmgp3n gp gp2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xmgp3p gp gp2 VDDH VDDH sg13_hv_pmos w=2.5u l=0.45u

* shift rst through a mirror as flip
xrsti rst_n rst VDD VSS sg13g2_inv_1
xmrstin rst_m rst VSS VSS sg13_hv_nmos w=0.5u l=3u
xmrstd rst_m rst_m VDDH VDDH sg13_hv_pmos w=1u l=0.45u
xmrstm rst_hi rst_m VDDH VDDH sg13_hv_pmos w=4u l=0.45u
xmrsto rst_hi rst_n VSS VSS sg13_hv_nmos w=1u l=0.45u

* taper into about 0.6 pF
xmrs2n rst2 rst_hi VSS VSS sg13_hv_nmos w=2u l=0.45u
xmrs2p rst2 rst_hi VDDH VDDH sg13_hv_pmos w=5u l=0.45u
* slow fall of about 100 ns, so the channel charge of S3 and S5 drains to VSS and
* does not kick the floating PEH terminals below ground
xmrs3n rst_h rst2 VSS VSS sg13_hv_nmos w=0.5u l=4u
xmrs3p rst_h rst2 VDDH VDDH sg13_hv_pmos w=12u l=0.45u ng=2

* shift vmp
xvmpi vmp_n vmp VDD VSS sg13g2_inv_1
xmvmpna vmp_a vmp VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmvmpnb vmp_b vmp_n VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmvmppa vmp_a vmp_b VDDH VDDH sg13_hv_pmos w=0.5u l=2u
xmvmppb vmp_b vmp_a VDDH VDDH sg13_hv_pmos w=0.5u l=2u

* buffer off_h and off_hb
xmofftn off_h vmp_a VSS VSS sg13_hv_nmos w=2u l=0.45u
xmofftp off_h vmp_a VDDH VDDH sg13_hv_pmos w=4u l=0.45u
xmoffcn off_hb vmp_b VSS VSS sg13_hv_nmos w=2u l=0.45u
xmoffcp off_hb vmp_b VDDH VDDH sg13_hv_pmos w=4u l=0.45u

* shift sh
xshi sh_n sh VDD VSS sg13g2_inv_1
xmshna sh_a sh VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmshnb sh_b sh_n VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmshpa sh_a sh_b VDDH VDDH sg13_hv_pmos w=0.5u l=2u
xmshpb sh_b sh_a VDDH VDDH sg13_hv_pmos w=0.5u l=2u

* buffer sh_h and sh_hb
xmshtn sh_h sh_a VSS VSS sg13_hv_nmos w=2u l=0.45u
xmshtp sh_h sh_a VDDH VDDH sg13_hv_pmos w=4u l=0.45u
xmshcn sh_hb sh_b VSS VSS sg13_hv_nmos w=2u l=0.45u
xmshcp sh_hb sh_b VDDH VDDH sg13_hv_pmos w=4u l=0.45u

* shift pd_en
xpd_eni pd_en_n pd_en VDD VSS sg13g2_inv_1
xmpd_enna pd_en_a pd_en VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmpd_ennb pd_en_b pd_en_n VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmpd_enpa pd_en_a pd_en_b VDDH VDDH sg13_hv_pmos w=0.5u l=2u
xmpd_enpb pd_en_b pd_en_a VDDH VDDH sg13_hv_pmos w=0.5u l=2u

* buffer pd_en_h and pd_en_hb
xmpd_entn pd_en_h pd_en_a VSS VSS sg13_hv_nmos w=2u l=0.45u
xmpd_entp pd_en_h pd_en_a VDDH VDDH sg13_hv_pmos w=4u l=0.45u
xmpd_encn pd_en_hb pd_en_b VSS VSS sg13_hv_nmos w=2u l=0.45u
xmpd_encp pd_en_hb pd_en_b VDDH VDDH sg13_hv_pmos w=4u l=0.45u

* shift load_en
xload_eni load_en_n load_en VDD VSS sg13g2_inv_1
xmload_enna load_en_a load_en VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmload_ennb load_en_b load_en_n VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmload_enpa load_en_a load_en_b VDDH VDDH sg13_hv_pmos w=0.5u l=2u
xmload_enpb load_en_b load_en_a VDDH VDDH sg13_hv_pmos w=0.5u l=2u

* buffer load_en_h and load_en_hb
xmload_entn load_en_h load_en_a VSS VSS sg13_hv_nmos w=2u l=0.45u
xmload_entp load_en_h load_en_a VDDH VDDH sg13_hv_pmos w=4u l=0.45u
xmload_encn load_en_hb load_en_b VSS VSS sg13_hv_nmos w=2u l=0.45u
xmload_encp load_en_hb load_en_b VDDH VDDH sg13_hv_pmos w=4u l=0.45u

* shift tb_en
xtb_eni tb_en_n tb_en VDD VSS sg13g2_inv_1
xmtb_enna tb_en_a tb_en VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmtb_ennb tb_en_b tb_en_n VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmtb_enpa tb_en_a tb_en_b VDDH VDDH sg13_hv_pmos w=0.5u l=2u
xmtb_enpb tb_en_b tb_en_a VDDH VDDH sg13_hv_pmos w=0.5u l=2u

* buffer tb_en_h and tb_en_hb
xmtb_entn tb_en_h tb_en_a VSS VSS sg13_hv_nmos w=2u l=0.45u
xmtb_entp tb_en_h tb_en_a VDDH VDDH sg13_hv_pmos w=4u l=0.45u
xmtb_encn tb_en_hb tb_en_b VSS VSS sg13_hv_nmos w=2u l=0.45u
xmtb_encp tb_en_hb tb_en_b VDDH VDDH sg13_hv_pmos w=4u l=0.45u

* shift tb_sel
xtb_seli tb_sel_n tb_sel VDD VSS sg13g2_inv_1
xmtb_selna tb_sel_a tb_sel VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmtb_selnb tb_sel_b tb_sel_n VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmtb_selpa tb_sel_a tb_sel_b VDDH VDDH sg13_hv_pmos w=0.5u l=2u
xmtb_selpb tb_sel_b tb_sel_a VDDH VDDH sg13_hv_pmos w=0.5u l=2u

* buffer tb_sel_h and tb_sel_hb
xmtb_seltn tb_sel_h tb_sel_a VSS VSS sg13_hv_nmos w=2u l=0.45u
xmtb_seltp tb_sel_h tb_sel_a VDDH VDDH sg13_hv_pmos w=4u l=0.45u
xmtb_selcn tb_sel_hb tb_sel_b VSS VSS sg13_hv_nmos w=2u l=0.45u
xmtb_selcp tb_sel_hb tb_sel_b VDDH VDDH sg13_hv_pmos w=4u l=0.45u

* wire loads
cw1 gn VSS 20f
cw2 gp VSS 20f
cw3 rst_h VSS 20f
cw4 gc VSS 10f
cw5 flip_m VSS 3f
cw6 flip_h VSS 3f
cw7 flip_hb VSS 3f
cw8 gs VSS 3f
cw9 gn2 VSS 5f
cw10 gp1 VSS 3f
cw11 gp2 VSS 5f
cw12 gc1 VSS 3f
cw13 rst_m VSS 3f
cw14 rst_hi VSS 3f
cw15 rst2 VSS 3f
.ends burin_ls
