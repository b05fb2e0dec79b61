* burin bias

.subckt burin_bias VDDH VSS ib_cpad ib_hyst ib_sh ib_pd ib_tb

* pmos mirror, 10 nA a unit: l = 8u for output resistance, vsg about 0.65 V
xpl1 vbn vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xpl2 vbn vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xpr1 vbp vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xpr2 vbp vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1

* nmos pair 1:8 in weak inversion, 20 nA a branch
xn1 vbn vbn VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xn2a vbp vbn nr VSS sg13_hv_nmos w=4u l=2u ng=1
xn2b vbp vbn nr VSS sg13_hv_nmos w=4u l=2u ng=1
xn2c vbp vbn nr VSS sg13_hv_nmos w=4u l=2u ng=1
xn2d vbp vbn nr VSS sg13_hv_nmos w=4u l=2u ng=1
xn2e vbp vbn nr VSS sg13_hv_nmos w=4u l=2u ng=1
xn2f vbp vbn nr VSS sg13_hv_nmos w=4u l=2u ng=1
xn2g vbp vbn nr VSS sg13_hv_nmos w=4u l=2u ng=1
xn2h vbp vbn nr VSS sg13_hv_nmos w=4u l=2u ng=1

* core resistor, 2.9 Mohm: n VT ln 8 over 20 nA
xr1 nr VSS VSS rhigh w=1u l=100u b=19

* start-up chain: pmos wells at their sources, l = 40u to keep it to nanoamps at 3.6 V
xs1 VDDH s1 s1 VDDH sg13_hv_pmos w=0.3u l=40u ng=1
xs2 s1 s2 s2 s1 sg13_hv_pmos w=0.3u l=40u ng=1
xs3 s2 s3 s3 s2 sg13_hv_pmos w=0.3u l=40u ng=1
xs4 s3 s4 s4 s3 sg13_hv_pmos w=0.3u l=40u ng=1
xs5 s4 s4 s5 VSS sg13_hv_nmos w=0.3u l=40u ng=1
xs6 s5 s5 VSS VSS sg13_hv_nmos w=0.3u l=40u ng=1

* start-up injector, wide so that the 0.55 V left on s4 at -40 C still pulls vbp down
xs7 vbp s4 VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1

* core copy on s4
* It sinks up to 20 nA, more than the chain gives, so it grounds s4 and cuts the
* injector off as soon as the core runs.
xs8 s4 vbn VSS VSS sg13_hv_nmos w=4u l=2u ng=1

* outputs, one 10 nA unit an instance
xc1 ib_cpad vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xc2 ib_cpad vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xh1 ib_hyst vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xh2 ib_hyst vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xsh1 ib_sh vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xp1 ib_pd vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xp2 ib_pd vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xp3 ib_pd vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xp4 ib_pd vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xp5 ib_pd vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xp6 ib_pd vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xp7 ib_pd vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xp8 ib_pd vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xp9 ib_pd vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xp10 ib_pd vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xt1 ib_tb vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xt2 ib_tb vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xt3 ib_tb vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xt4 ib_tb vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xt5 ib_tb vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xt6 ib_tb vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xt7 ib_tb vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xt8 ib_tb vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xt9 ib_tb vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xt10 ib_tb vbp VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1

* wire loads
cw1 vbp VSS 30f
cw2 vbn VSS 5f
cw3 nr VSS 5f
.ends burin_bias
