* burin load gating comparator

.subckt burin_hyst VREC H LOAD VDDH VSS load_en_h load_en_hb ib

* divider VREC/2, 5.3 Mohm units one by one for a matched ratio, 42 Mohm in all
xrt1 VREC r1 VSS rhigh w=1u l=100u b=35
xrt2 r1 r2 VSS rhigh w=1u l=100u b=35
xrt3 r2 r3 VSS rhigh w=1u l=100u b=35
xrt4 r3 tap VSS rhigh w=1u l=100u b=35
xrb1 tap r5 VSS rhigh w=1u l=100u b=35
xrb2 r5 r6 VSS rhigh w=1u l=100u b=35
xrb3 r6 r7 VSS rhigh w=1u l=100u b=35
xrb4 r7 VSS VSS rhigh w=1u l=100u b=35

* bias diode, fourteen 1.4 nA units
xd1 ib ib VSS VSS sg13_hv_nmos w=1u l=4u ng=1
xd2 ib ib VSS VSS sg13_hv_nmos w=1u l=4u ng=1
xd3 ib ib VSS VSS sg13_hv_nmos w=1u l=4u ng=1
xd4 ib ib VSS VSS sg13_hv_nmos w=1u l=4u ng=1
xd5 ib ib VSS VSS sg13_hv_nmos w=1u l=4u ng=1
xd6 ib ib VSS VSS sg13_hv_nmos w=1u l=4u ng=1
xd7 ib ib VSS VSS sg13_hv_nmos w=1u l=4u ng=1
xd8 ib ib VSS VSS sg13_hv_nmos w=1u l=4u ng=1
xd9 ib ib VSS VSS sg13_hv_nmos w=1u l=4u ng=1
xd10 ib ib VSS VSS sg13_hv_nmos w=1u l=4u ng=1
xd11 ib ib VSS VSS sg13_hv_nmos w=1u l=4u ng=1
xd12 ib ib VSS VSS sg13_hv_nmos w=1u l=4u ng=1
xd13 ib ib VSS VSS sg13_hv_nmos w=1u l=4u ng=1
xd14 ib ib VSS VSS sg13_hv_nmos w=1u l=4u ng=1

* hysteresis sink
* One unit pulls 1.4 nA from the 10 Mohm tap while vex is low, which lowers the tap by
* about 17 mV with the comparator delay. Bias current times divider resistance leaves
* n VT, so the window is PTAT (29 to 41 mV from -40 to 85 C).
xhs tap ib hs VSS sg13_hv_nmos w=1u l=4u ng=1
xhw hs vexb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* pmos bias, 5 nA
xpb1 pb ib VSS VSS sg13_hv_nmos w=3.5u l=4u ng=1
xpd pb pb VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1

* input pair on a 10 nA tail, pmos for an input range of 0.7 to 1.5 V
xtl1 tail pb VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xtl2 tail pb VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xin1 d1 tap tail tail sg13_hv_pmos w=4u l=2u ng=1
xin2 d2 H tail tail sg13_hv_pmos w=4u l=2u ng=1
xld1 d1 d1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xld2 d2 d1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* second stage, 5 nA, low while the tap is above H
xcs cmp d2 VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xcl cmp pb VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1

* logic: vex high above the upper threshold
* The first inverter is long to bound its crossing current while cmp moves slowly.
xi1p vex cmp VDDH VDDH sg13_hv_pmos w=0.5u l=4u ng=1
xi1n vex cmp VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
xi2p vexb vex VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1
xi2n vexb vex VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* gate drive, low only while vex and load_en_h are both high
* load_en_hb is not used: the nand takes the true level.
xg1p swg vex VDDH VDDH sg13_hv_pmos w=4u l=0.45u ng=1
xg2p swg load_en_h VDDH VDDH sg13_hv_pmos w=4u l=0.45u ng=1
xg1n swg vex gn VSS sg13_hv_nmos w=4u l=0.45u ng=1
xg2n gn load_en_h VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* swex, 14 ohm at VREC 1.5 V and -40 C, 0.15 % of RL
xsw LOAD swg VREC VREC sg13_hv_pmos w=800u l=0.45u ng=40

* wire loads
cw1 tap VSS 5f
cw2 cmp VSS 2f
cw3 vex VSS 3f
cw4 swg VSS 20f
cw5 pb VSS 3f
.ends burin_hyst
