* burin flip switches
.subckt burin_flipsw VP VN LA LB gn gp VDDH VSS gc gh

* S1, VP to LA
* NMOS carries the peak coil current near 0 V, about 1.4 ohm at 3.3 V
xmn1 VP gn LA VSS sg13_hv_nmos w=1000u l=0.45u ng=100
* PMOS takes over above 1.5 V where body effect starves the NMOS
xmp1 VP gp LA VDDH sg13_hv_pmos w=1000u l=0.45u ng=100

* S2, LB to VN
xmn2 LB gn VN VSS sg13_hv_nmos w=1000u l=0.45u ng=100
xmp2 LB gp VN VDDH sg13_hv_pmos w=1000u l=0.45u ng=100

* coil switch across LA and LB between flips
* 12 to 15 ohm, so 15 mA of residual coil current stays within 0.3 V. Across the coil, not to VSS,
* because in the few ns that it overlaps S1 and S2 a path to VSS would pull the floating PEH below
* ground through the NVC.
xmcs LA gc LB VSS sg13_hv_nmos w=100u l=0.45u ng=10
* hold LA and LB at VSS between flips
* gh falls after gc, so these drain the coil switch's channel charge as it opens and LA and LB
* stay near VSS until S1 and S2 close. Each draws tens of uA at most.
xmca LA gh VSS VSS sg13_hv_nmos w=1u l=2u
xmcb LB gh VSS VSS sg13_hv_nmos w=1u l=2u

.ends burin_flipsw
