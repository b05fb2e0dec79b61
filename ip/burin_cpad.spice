* burin active diode

.subckt burin_cpad VNVC VREC VDDH VDD VSS ib zc
xcore VNVC VREC VDDH VDD VSS ib zc gp gp burin_cpad_core
.ends burin_cpad

* The gate driver's output (gdrv) and the pass device's gate (gp) are apart here, so that a bench can break
* the gate loop between them.
.subckt burin_cpad_core VNVC VREC VDDH VDD VSS ib zc gdrv gp

* bias diode and the 20 nA sinks
* l = 96u puts the sinks in moderate inversion, which cuts their share of the threshold mismatch.
* Every sink has the diode's length, so the ratios are set by width alone.
xd ib ib VSS VSS sg13_hv_nmos w=2u l=96u ng=1
xka ga ib VSS VSS sg13_hv_nmos w=2u l=96u ng=1

* cmp sink 12 % above the ga sink
* The extra current sets the regulation threshold to +3.8 mV, so the loop holds VNVC a few mV above
* VREC while the current falls and the pass device is off when the current reverses.
xkb cmp ib VSS VSS sg13_hv_nmos w=2.24u l=96u ng=1

* hysteresis sink, on while the flag is set
* It asks for VNVC about 13 mV above VREC before the pass device turns on again. A larger step
* dumps Cp into CREC at turn-on and the loop undershoots. The switch sits on the drain side,
* because a switched source coupled a 6 mV step into ib through the long gate as the flag set.
xkh kh ib VSS VSS sg13_hv_nmos w=0.9u l=96u ng=1
xkw cmp off kh VSS sg13_hv_nmos w=1u l=0.5u ng=1

* common-gate devices, VREC against VNVC, wells at VREC
* 144 um2 each, because the mismatch of xmb against xmc sets most of the spread of the gap between
* the two thresholds. With wells at VNVC the gate capacitance of this size pulled ga along with
* VNVC, and the pass device turned on 5 mV later with a third more current.
xma ga ga VREC VREC sg13_hv_pmos w=12u l=12u ng=1
xmb cmp ga VNVC VREC sg13_hv_pmos w=12u l=12u ng=1

* gate driver on VREC, long devices to bound the crossing current during regulation
xgp gdrv cmp VREC VREC sg13_hv_pmos w=2u l=1u ng=1
xgn gdrv cmp VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1

* Miller capacitor across the gate driver, 7.6 fF
* It splits the poles of cmp and of the gate: without it both integrate above a few kHz, the loop's phase
* stays near -180 deg from 20 to 300 kHz, and the gate oscillates through the conduction at ss_cold. 3 to
* 8 fF give at least 45 deg and 10 dB at VREC 1.485 and 2.8 V; from 10 fF the 0 dB crossing at 1 uA moves
* into the band where Cp integrates, under 45 deg at 2.8 V. More capacitance on the 20 nA node also winds
* up while the gate rests at 0 V: 1 pF held the pass device on 400 us past the current's reversal.
xcc gdrv cmp cap_cmim w=2.2u l=2.2u

* pass device, about 150 ohm at VREC 1.5 V, well at VREC so its body diode rectifies
xpass VREC gp VNVC VREC sg13_hv_pmos w=100u l=0.45u ng=10

* reversal flag: a third common-gate device whose sink is 5 % under the ga sink
* It flags VNVC 1.8 mV under VREC, 5.7 mV below the regulation threshold, against a sigma of
* 0.6 mV for the gap. With a smaller step the flag could trip while the pass device still
* conducted. A larger one delays zc, and the Cp reset of a sample then starts late. The gate loop
* may ring at VREC 1.2 V and -40 C as the current falls, but VNVC then stays above the flag.
xkc det ib VSS VSS sg13_hv_nmos w=1.9u l=96u ng=1
xmc det ga VNVC VREC sg13_hv_pmos w=12u l=12u ng=1
xs1p off det VREC VREC sg13_hv_pmos w=1u l=1u ng=1
xs1n off det VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1

* zc on VDD, high while the pass device is off
* det and off move over microseconds near the crossing, so the flag reaches the logic through a
* Schmitt trigger. An inverter on VDD comes first: with off, a VREC-level node, on the trigger's input,
* the top level's operating point failed in gmin and source stepping.
xz1p zb off VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xz1n zb off VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xzs zb zs VDD VSS burin_schmitt
xz2p zc zs VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xz2n zc zs VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* wire loads
cw1 gp VSS 10f
cw2 cmp VSS 5f
cw3 ga VSS 5f
cw4 off VSS 5f
cw5 det VSS 5f
cw6 kh VSS 2f
cw7 zb VSS 2f
cw8 zs VSS 2f
.ends burin_cpad_core
