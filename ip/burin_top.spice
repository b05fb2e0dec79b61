* burin analog top level

.subckt burin_top VP VN LA LB VREC LOAD ATEST VDDH VDD VSS
+ trim0 trim1 trim2 trim3 vbf skip vmp sh pd_en load_en tb_en tb_sel
+ zc vp_hi vn_hi tdone wend arm fire por_n

* bias
xbias VDDH VSS ib_cpad ib_hyst ib_sh ib_pd ib_tb burin_bias

* rectifier
xnvc VP VN VNVC off_h off_hb rst_h VDDH VDD VSS vp_hi vn_hi burin_nvc
xcpad VNVC VREC VDDH VDD VSS ib_cpad zc burin_cpad

* flip timing and level shifters
xfpg VDD VSS vbf skip vmp trim0 trim1 trim2 trim3 flip rst tdone wend por_n burin_fpg
xls VDD VDDH VSS flip rst vmp sh pd_en load_en tb_en tb_sel
+ gn gp rst_h off_h off_hb sh_h sh_hb pd_en_h pd_en_hb load_en_h load_en_hb
+ tb_en_h tb_en_hb tb_sel_h tb_sel_hb gc gh burin_ls
xflip VP VN LA LB gn gp VDDH VSS gc gh burin_flipsw

* sampling and hold
xsh VP tap H VDDH VSS sh_h sh_hb ib_sh burin_sh
xpd tap VDDH VDD VSS pd_en_h pd_en_hb sh_hb ib_pd arm fire burin_pd

* load gating and test pad
xhyst VREC H LOAD VDDH VSS load_en_h load_en_hb ib_hyst burin_hyst
xtb H VP ATEST VDDH VSS tb_en_h tb_en_hb tb_sel_h tb_sel_hb ib_tb burin_testbuf
.ends burin_top
