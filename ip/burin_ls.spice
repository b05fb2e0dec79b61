* burin level shifters and flip-gate drivers
.subckt burin_ls VDD VDDH VSS flip rst vmp sh pd_en load_en tb_en tb_sel gn gp rst_h off_h
+ off_hb sh_h sh_hb pd_en_h pd_en_hb load_en_h load_en_hb tb_en_h tb_en_hb tb_sel_h tb_sel_hb

* shift flip
xflipi flip_n flip VDD VSS sg13g2_inv_1
* input NMOS ten times the latch PMOS, so 1.08 V at -40 C still flips it
xmflipna flip_a flip VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmflipnb flip_b flip_n VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmflippa flip_a flip_b VDDH VDDH sg13_hv_pmos w=0.5u l=2u
xmflippb flip_b flip_a VDDH VDDH sg13_hv_pmos w=0.5u l=2u

* taper by about 3.5 into a few pF of switch gates, edges near 10 ns
xmgn1n gn1 flip_a VSS VSS sg13_hv_nmos w=1u l=0.45u
xmgn1p gn1 flip_a VDDH VDDH sg13_hv_pmos w=2u l=0.45u
xmgn2n gn2 gn1 VSS VSS sg13_hv_nmos w=3u l=0.45u
xmgn2p gn2 gn1 VDDH VDDH sg13_hv_pmos w=7u l=0.45u
xmgn3n gn gn2 VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2
xmgn3p gn gn2 VDDH VDDH sg13_hv_pmos w=25u l=0.45u ng=5
xmgp1n gp1 flip_b VSS VSS sg13_hv_nmos w=1u l=0.45u
xmgp1p gp1 flip_b VDDH VDDH sg13_hv_pmos w=2u l=0.45u
xmgp2n gp2 gp1 VSS VSS sg13_hv_nmos w=3u l=0.45u
xmgp2p gp2 gp1 VDDH VDDH sg13_hv_pmos w=7u l=0.45u
xmgp3n gp gp2 VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2
xmgp3p gp gp2 VDDH VDDH sg13_hv_pmos w=25u l=0.45u ng=5

* shift rst
xrsti rst_n rst VDD VSS sg13g2_inv_1
xmrstna rst_a rst VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmrstnb rst_b rst_n VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xmrstpa rst_a rst_b VDDH VDDH sg13_hv_pmos w=0.5u l=2u
xmrstpb rst_b rst_a VDDH VDDH sg13_hv_pmos w=0.5u l=2u

* taper into about 0.6 pF
xmrs1n rst1 rst_a VSS VSS sg13_hv_nmos w=1u l=0.45u
xmrs1p rst1 rst_a VDDH VDDH sg13_hv_pmos w=2u l=0.45u
xmrs2n rst2 rst1 VSS VSS sg13_hv_nmos w=2u l=0.45u
xmrs2p rst2 rst1 VDDH VDDH sg13_hv_pmos w=5u l=0.45u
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
.ends burin_ls
