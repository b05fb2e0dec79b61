* burin flip-pulse generator
.subckt burin_fpg VDD VSS zc sh skip trim0 trim1 trim2 trim3 vbf flip rst

* delay the fall of sh by about 1 us
xshi nsh sh VDD VSS sg13g2_inv_1
* short rhigh segments, since a long one exceeds the model's vmax and stalls the solver
xrsh1 nsh shr1 VSS rhigh w=0.5u l=32.5u b=0
xrsh2 shr1 shr2 VSS rhigh w=0.5u l=32.5u b=0
xrsh3 shr2 shr3 VSS rhigh w=0.5u l=32.5u b=0
xrsh4 shr3 shr4 VSS rhigh w=0.5u l=32.5u b=0
xrsh5 shr4 shr5 VSS rhigh w=0.5u l=32.5u b=0
xrsh6 shr5 shr6 VSS rhigh w=0.5u l=32.5u b=0
xrsh7 shr6 shr7 VSS rhigh w=0.5u l=32.5u b=0
xrsh8 shr7 shd VSS rhigh w=0.5u l=32.5u b=0
xcsh shd VSS cap_cmim w=50u l=50u
* clear the delay at once when sh rises
xmshc shd sh VSS VSS sg13_lv_nmos w=1u l=0.13u
* long first inverter keeps the crowbar current of the slow edge under 1 uA
xmshn shdb shd VSS VSS sg13_lv_nmos w=0.5u l=2u
xmshp shdb shd VDD VDD sg13_lv_pmos w=0.5u l=4u
xshb2 shdd shdb VDD VSS sg13g2_inv_1
xsharm armed nsh shdd VDD VSS sg13g2_and2_1

* turn the end of the delay into a short start pulse
xshdly armd armed VDD VSS sg13g2_dlygate4sd3_1
xshdn armdn armd VDD VSS sg13g2_inv_1
xshp shpulse armed armdn VDD VSS sg13g2_and2_1

* start on zc while armed, or on the pulse
xzcg zcg zc armed VDD VSS sg13g2_and2_1
xtrig trig zcg shpulse VDD VSS sg13g2_or2_1

* one-shot flip-flop, busy while vbf is high
xbusy vbf vbfq_n trig VDD rstb VDD VSS sg13g2_dfrbp_1

* run the timer from the delayed pulse, so it stays on until vbf has fallen
xvbfd vbfd vbf VDD VSS sg13g2_dlygate4sd3_1
xvbfn vbfn vbfd VDD VSS sg13g2_inv_1

* latch skip at each start, on the same edge as the one-shot
xskip sk skn trig skip VDD VDD VSS sg13g2_dfrbp_1

* gate the delayed pulse so the skip latch never glitches flip or rst
xflip flip vbfd skn VDD VSS sg13g2_and2_1
xrst rst vbfd sk VDD VSS sg13g2_and2_1

* timer supply, on only while vbf is high
xmhead vs vbfn VDD VDD sg13_lv_pmos w=4u l=0.13u

* threshold at 0.4 of the timer supply, five matched rhigh units of four segments
xrd1a vs vd1s1 VSS rhigh w=0.5u l=36.75u b=0
xrd1b vd1s1 vd1s2 VSS rhigh w=0.5u l=36.75u b=0
xrd1c vd1s2 vd1s3 VSS rhigh w=0.5u l=36.75u b=0
xrd1d vd1s3 vd1 VSS rhigh w=0.5u l=36.75u b=0
xrd2a vd1 vd2s1 VSS rhigh w=0.5u l=36.75u b=0
xrd2b vd2s1 vd2s2 VSS rhigh w=0.5u l=36.75u b=0
xrd2c vd2s2 vd2s3 VSS rhigh w=0.5u l=36.75u b=0
xrd2d vd2s3 vd2 VSS rhigh w=0.5u l=36.75u b=0
xrd3a vd2 vd3s1 VSS rhigh w=0.5u l=36.75u b=0
xrd3b vd3s1 vd3s2 VSS rhigh w=0.5u l=36.75u b=0
xrd3c vd3s2 vd3s3 VSS rhigh w=0.5u l=36.75u b=0
xrd3d vd3s3 vth VSS rhigh w=0.5u l=36.75u b=0
xrd4a vth vd4s1 VSS rhigh w=0.5u l=36.75u b=0
xrd4b vd4s1 vd4s2 VSS rhigh w=0.5u l=36.75u b=0
xrd4c vd4s2 vd4s3 VSS rhigh w=0.5u l=36.75u b=0
xrd4d vd4s3 vd4 VSS rhigh w=0.5u l=36.75u b=0
xrd5a vd4 vd5s1 VSS rhigh w=0.5u l=36.75u b=0
xrd5b vd5s1 vd5s2 VSS rhigh w=0.5u l=36.75u b=0
xrd5c vd5s2 vd5s3 VSS rhigh w=0.5u l=36.75u b=0
xrd5d vd5s3 VSS VSS rhigh w=0.5u l=36.75u b=0

* ramp resistor, rppd for its low temperature coefficient
* T_BF = 0.511 R C, so 1.13 Mohm against 10 pF at the middle code
xrr1 vs vr1 VSS rppd w=0.5u l=540u b=0
xrr2 vr1 vr2 VSS rppd w=0.5u l=540u b=0
xrr3 vr2 vr3 VSS rppd w=0.5u l=540u b=0
xrr4 vr3 ramp VSS rppd w=0.5u l=540u b=0

* fixed ramp capacitor C0, 7 pF
xc0 ramp VSS cap_cmim w=68u l=68u

* trim bank, binary units of 0.4 pF, one instance each
* A bit that is off shorts its units to the ramp, so no bottom plate is left floating.
xmt0 cb0 trim0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xti0 trimn0 trim0 VDD VSS sg13g2_inv_1
xmr0 cb0 trimn0 ramp VSS sg13_lv_nmos w=0.3u l=0.13u
xcu1 ramp cb0 cap_cmim w=16.3u l=16.3u
xmt1 cb1 trim1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xti1 trimn1 trim1 VDD VSS sg13g2_inv_1
xmr1 cb1 trimn1 ramp VSS sg13_lv_nmos w=0.3u l=0.13u
xcu2 ramp cb1 cap_cmim w=16.3u l=16.3u
xcu3 ramp cb1 cap_cmim w=16.3u l=16.3u
xmt2 cb2 trim2 VSS VSS sg13_lv_nmos w=4u l=0.13u
xti2 trimn2 trim2 VDD VSS sg13g2_inv_1
xmr2 cb2 trimn2 ramp VSS sg13_lv_nmos w=0.3u l=0.13u
xcu4 ramp cb2 cap_cmim w=16.3u l=16.3u
xcu5 ramp cb2 cap_cmim w=16.3u l=16.3u
xcu6 ramp cb2 cap_cmim w=16.3u l=16.3u
xcu7 ramp cb2 cap_cmim w=16.3u l=16.3u
xmt3 cb3 trim3 VSS VSS sg13_lv_nmos w=8u l=0.13u
xti3 trimn3 trim3 VDD VSS sg13g2_inv_1
xmr3 cb3 trimn3 ramp VSS sg13_lv_nmos w=0.3u l=0.13u
xcu8 ramp cb3 cap_cmim w=16.3u l=16.3u
xcu9 ramp cb3 cap_cmim w=16.3u l=16.3u
xcu10 ramp cb3 cap_cmim w=16.3u l=16.3u
xcu11 ramp cb3 cap_cmim w=16.3u l=16.3u
xcu12 ramp cb3 cap_cmim w=16.3u l=16.3u
xcu13 ramp cb3 cap_cmim w=16.3u l=16.3u
xcu14 ramp cb3 cap_cmim w=16.3u l=16.3u
xcu15 ramp cb3 cap_cmim w=16.3u l=16.3u

* discharge the ramp while idle
xmdis ramp vbfn VSS VSS sg13_lv_nmos w=2u l=0.13u

* comparator bias, about 0.45 uA
xrb1 pb rb1 VSS rhigh w=0.5u l=68.75u b=0
xrb2 rb1 rb2 VSS rhigh w=0.5u l=68.75u b=0
xrb3 rb2 rb3 VSS rhigh w=0.5u l=68.75u b=0
xrb4 rb3 rb4 VSS rhigh w=0.5u l=68.75u b=0
xrb5 rb4 rb5 VSS rhigh w=0.5u l=68.75u b=0
xrb6 rb5 rb6 VSS rhigh w=0.5u l=68.75u b=0
xrb7 rb6 rb7 VSS rhigh w=0.5u l=68.75u b=0
xrb8 rb7 VSS VSS rhigh w=0.5u l=68.75u b=0
xmb pb pb vs vs sg13_lv_pmos w=2u l=2u

* PMOS input pair, ramp against vth
xmtail tail pb vs vs sg13_lv_pmos w=2u l=2u
xmia oa ramp tail vs sg13_lv_pmos w=4u l=1u
xmib o1 vth tail vs sg13_lv_pmos w=4u l=1u
xmla oa oa VSS VSS sg13_lv_nmos w=2u l=2u
xmlb o1 oa VSS VSS sg13_lv_nmos w=2u l=2u

* second stage, o2 falls when the ramp crosses vth
xm2n o2 o1 VSS VSS sg13_lv_nmos w=1u l=0.5u
* load sourced from VDD, not vs, so it cannot feed the timer supply back while idle
xm2p o2 pb VDD VDD sg13_lv_pmos w=2u l=2u

* hold o1 low while idle, o2 then stays high with no current
xmo1 o1 vbfn VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* end the pulse
xo2a o2n o2 VDD VSS sg13g2_inv_1
xo2b rstb o2n VDD VSS sg13g2_inv_1

* wire loads
cw1 ramp VSS 10f
cw2 vth VSS 5f
cw3 vs VSS 10f
cw4 vbf VSS 5f
.ends burin_fpg
