* burin negative-voltage converter
.subckt burin_nvc VP VN VNVC off_h off_hb rst_h VDDH VDD VSS vp_hi vn_hi

* cross-coupled NMOS, lower terminal to VSS
* Twice the width that the 80 uA PEH current needs, so the low terminal returns the channel charge
* of S1 and S2 as they open within 0.3 V of VSS, with only 1.1 V of gate drive at VOC,FBR 0.75 V.
xmn1 VP VN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4
xmn2 VN VP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4

* cross-coupled PMOS, higher terminal to VNVC
xmp1 VP gate1 VNVC well sg13_hv_pmos w=50u l=0.45u ng=5
xmp2 VN gate2 VNVC well sg13_hv_pmos w=50u l=0.45u ng=5

* pass VN to gate1 and VP to gate2 while off_h is low
xmt1n VN off_hb gate1 VSS sg13_hv_nmos w=1u l=0.45u
xmt1p VN off_h gate1 VDDH sg13_hv_pmos w=2u l=0.45u
xmt2n VP off_hb gate2 VSS sg13_hv_nmos w=1u l=0.45u
xmt2p VP off_h gate2 VDDH sg13_hv_pmos w=2u l=0.45u

* hold both PMOS gates at VDDH while off_h is high
xmo1 gate1 off_hb VDDH VDDH sg13_hv_pmos w=2u l=0.45u
xmo2 gate2 off_hb VDDH VDDH sg13_hv_pmos w=2u l=0.45u

* well selector, well at max(VP, VN, VNVC)
xmw1 well VN VP well sg13_hv_pmos w=2u l=0.45u
xmw2 well VP VN well sg13_hv_pmos w=2u l=0.45u
* series pair conducts only while VNVC is above both terminals
xmw3 mid VP VNVC well sg13_hv_pmos w=2u l=0.45u
xmw4 well VN mid well sg13_hv_pmos w=2u l=0.45u
* keep mid at the well while the pair is off; a floating mid stalls the simulator
xmw5 mid VNVC well well sg13_hv_pmos w=1u l=0.45u

* S3, VP to VSS during the Cp reset
xms3 VP rst_h VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4

* S5 across Cp, VN falls to VP during the reset
* saturates near 90 mA at first, then about 10 ohm, leaving under 1 % of Cp after 5.76 us
xms5 VN rst_h VP VSS sg13_hv_nmos w=150u l=0.45u ng=15

* S4 gate, off_h and not rst_h
xm4pa s4p off_hb VDDH VDDH sg13_hv_pmos w=2u l=0.45u
xm4pb s4gate rst_h s4p VDDH sg13_hv_pmos w=2u l=0.45u
xm4na s4gate off_hb VSS VSS sg13_hv_nmos w=1u l=0.45u
xm4nb s4gate rst_h VSS VSS sg13_hv_nmos w=1u l=0.45u

* S4, VN to VSS while the PEH is open
xms4 VN s4gate VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4

* VNVC clamp, a PMOS diode into VDDH, on above VDDH plus one threshold
* Off with zero gate drive in normal use, about 20 pA from VDDH at 2.8 V, ff and 85 C
xmc1 VNVC VDDH VDDH VDDH sg13_hv_pmos w=2u l=0.45u

* VP and VN level detectors on VDD
* long first stage bounds the crossing current to 120 nA at ff and 85 C while VP crosses slowly,
* and the Schmitt trigger gives the controller one clean edge
xmvp1n vpb VP VSS VSS sg13_hv_nmos w=0.5u l=4u
xmvp1p vpb VP VDD VDD sg13_hv_pmos w=1u l=4u
xsvp vpb vps VDD VSS burin_schmitt
xmvp2n vp_hi vps VSS VSS sg13_hv_nmos w=1u l=0.45u
xmvp2p vp_hi vps VDD VDD sg13_hv_pmos w=2u l=0.45u
xmvn1n vnb VN VSS VSS sg13_hv_nmos w=0.5u l=4u
xmvn1p vnb VN VDD VDD sg13_hv_pmos w=1u l=4u
xsvn vnb vns VDD VSS burin_schmitt
xmvn2n vn_hi vns VSS VSS sg13_hv_nmos w=1u l=0.45u
xmvn2p vn_hi vns VDD VDD sg13_hv_pmos w=2u l=0.45u

* wire loads
cw1 gate1 VSS 5f
cw2 gate2 VSS 5f
cw3 well VSS 10f
cw4 s4gate VSS 5f
cw5 vpb VSS 3f
cw6 vnb VSS 3f
cw7 vps VSS 3f
cw8 vns VSS 3f
cw9 mid VSS 3f
.ends burin_nvc
