* burin flip switches
.subckt burin_flipsw VP VN LA LB gn gp VDDH VSS

* S1, VP to LA
* NMOS carries the peak coil current near 0 V, about 1.4 ohm at 3.3 V
xmn1 VP gn LA VSS sg13_hv_nmos w=1000u l=0.45u ng=100
* PMOS takes over above 1.5 V where body effect starves the NMOS
xmp1 VP gp LA VDDH sg13_hv_pmos w=1000u l=0.45u ng=100

* S2, LB to VN
xmn2 LB gn VN VSS sg13_hv_nmos w=1000u l=0.45u ng=100
xmp2 LB gp VN VDDH sg13_hv_pmos w=1000u l=0.45u ng=100

.ends burin_flipsw
