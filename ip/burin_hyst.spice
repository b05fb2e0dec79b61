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

* bias diode, fourteen short units
* The diode units are 1 um long and every mirror on ib is 4 to 8 um. The short units have the higher
* threshold, which lifts each mirror by exp(dVth / n VT) over its size ratio. That factor falls with
* temperature and offsets most of the PTAT rise of ib, so the window moves only from 32 to 36 mV over
* the corners, against 29 to 41 mV with a plain PTAT sink.
xd1 ib ib VSS VSS sg13_hv_nmos w=6u l=1u ng=1
xd2 ib ib VSS VSS sg13_hv_nmos w=6u l=1u ng=1
xd3 ib ib VSS VSS sg13_hv_nmos w=6u l=1u ng=1
xd4 ib ib VSS VSS sg13_hv_nmos w=6u l=1u ng=1
xd5 ib ib VSS VSS sg13_hv_nmos w=6u l=1u ng=1
xd6 ib ib VSS VSS sg13_hv_nmos w=6u l=1u ng=1
xd7 ib ib VSS VSS sg13_hv_nmos w=6u l=1u ng=1
xd8 ib ib VSS VSS sg13_hv_nmos w=6u l=1u ng=1
xd9 ib ib VSS VSS sg13_hv_nmos w=6u l=1u ng=1
xd10 ib ib VSS VSS sg13_hv_nmos w=6u l=1u ng=1
xd11 ib ib VSS VSS sg13_hv_nmos w=6u l=1u ng=1
xd12 ib ib VSS VSS sg13_hv_nmos w=6u l=1u ng=1
xd13 ib ib VSS VSS sg13_hv_nmos w=6u l=1u ng=1
xd14 ib ib VSS VSS sg13_hv_nmos w=6u l=1u ng=1

* hysteresis sink, 1.5 nA from the 10.6 Mohm tap while vex is low, large for matching
* It is switched at its gate. Switched at its source, the source node charged from the tap each time
* the sink opened and pulled the tap 5 mV down, which chattered the load once the Schmitt was fast.
xhs tap sinkgate VSS VSS sg13_hv_nmos w=9u l=8u ng=1
xsp sinkgate vexb ib VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsn sinkgate vex VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* pmos bias, 5 nA
xpb1 pb ib VSS VSS sg13_hv_nmos w=20u l=4u ng=1
xpd pb pb VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1

* input pair on a 10 nA tail, pmos for an input range of 0.7 to 1.5 V
xtl1 tail pb VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xtl2 tail pb VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1
xin1 d1 tap tail tail sg13_hv_pmos w=4u l=2u ng=1
xin2 d2 H tail tail sg13_hv_pmos w=4u l=2u ng=1
xld1 d1 d1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xld2 d2 d1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* second stage, 5 nA, low while the tap is above H
* xcs is small because its gate-drain capacitance sets the slew of cmp near the threshold. At w = 2u,
* l = 4u the comparator lag added about 3 mV more to the window at tt.
xcs cmp d2 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
xcl cmp pb VDDH VDDH sg13_hv_pmos w=2u l=8u ng=1

* Schmitt trigger, vexb follows cmp and is high below the lower threshold
xst cmp vexb VDDH VSS burin_hyst_schmitt
xi2p vex vexb VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xi2n vex vexb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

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
cw6 sinkgate VSS 3f
.ends burin_hyst

* Schmitt trigger for VDDH, non-inverting, thresholds 2.1 V and 0.86 V at tt
* cmp crosses the band between the thresholds in tens of microseconds, so the rail devices are long
* and narrow and the n feedback device is weak. With burin_schmitt, sized for VDD, the block drew
* about 55 pC from VDDH at each load transition; with this one it draws 3 to 13 pC, gate drive included.
.subckt burin_hyst_schmitt a y vdd vss

* input stack
xn1 n1 a vss vss sg13_hv_nmos w=0.3u l=16u
xn2 yb a n1 vss sg13_hv_nmos w=0.5u l=0.45u
xp1 p1 a vdd vdd sg13_hv_pmos w=0.3u l=16u
xp2 yb a p1 vdd sg13_hv_pmos w=0.5u l=0.45u

* feedback
xn3 vdd yb n1 vss sg13_hv_nmos w=0.3u l=8u
xp3 vss yb p1 vdd sg13_hv_pmos w=0.5u l=4u

* output
xi1 y yb vss vss sg13_hv_nmos w=0.5u l=0.45u
xi2 y yb vdd vdd sg13_hv_pmos w=1u l=0.45u

* wire loads
* The loop regenerates through n1, p1 and yb, so each carries 10 fF. With 2 fF on yb, 2 of 20
* mismatch runs stopped on timestep too small as the trigger switched.
cw1 yb vss 10f
cw2 y vss 3f
cw3 n1 vss 10f
cw4 p1 vss 10f
.ends burin_hyst_schmitt
