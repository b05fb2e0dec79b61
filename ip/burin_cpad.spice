* burin active diode

.subckt burin_cpad VNVC VREC VDDH VDD VSS ib zc

* bias diode and the 20 nA sinks
xd ib ib VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xka ga ib VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* cmp sink 10 % above the ga sink
* The extra current sets a +3 mV offset, so the loop holds VNVC a few mV above VREC while
* the current falls and the pass device is nearly off when the current reverses.
xkb cmp ib VSS VSS sg13_hv_nmos w=2.2u l=4u ng=1

* hysteresis sink, on while the pass device is off
* It asks for VNVC 13 mV above VREC before the pass device turns on again. A larger step
* dumps Cp into CREC at turn-on and the loop undershoots.
xkh cmp ib kh VSS sg13_hv_nmos w=0.6u l=4u ng=1
xkw kh off VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* common-gate pair, VREC against VNVC, wells at their sources
xma ga ga VREC VREC sg13_hv_pmos w=4u l=2u ng=1
xmb cmp ga VNVC VNVC sg13_hv_pmos w=4u l=2u ng=1

* gate driver on VREC, long devices to bound the crossing current during regulation
xgp gp cmp VREC VREC sg13_hv_pmos w=2u l=1u ng=1
xgn gp cmp VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1

* pass device, about 150 ohm at VREC 1.5 V, well at VREC so its body diode rectifies
xpass VREC gp VNVC VREC sg13_hv_pmos w=100u l=0.45u ng=10

* reversal detector: a third common-gate device whose sink is 1.5 % under the ga sink
* It flags VNVC 0.5 mV under VREC. The gate loop can ring at VREC 1.2 V and -40 C while the
* current falls, but VNVC then stays above VREC, so the ringing never reaches zc.
xkc det ib VSS VSS sg13_hv_nmos w=1.97u l=4u ng=1
xmc det ga VNVC VNVC sg13_hv_pmos w=4u l=2u ng=1
xs1p off det VREC VREC sg13_hv_pmos w=1u l=1u ng=1
xs1n off det VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1

* zc on VDD, high while the pass device is off
xz1p zb off VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xz1n zb off VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xz2p zc zb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xz2n zc zb VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* wire loads
cw1 gp VSS 10f
cw2 cmp VSS 2f
cw3 ga VSS 2f
cw4 off VSS 3f
cw5 det VSS 2f
.ends burin_cpad
