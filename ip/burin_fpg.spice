* burin flip-pulse generator
.subckt burin_fpg VDD VSS vbf skip vmp trim0 trim1 trim2 trim3 flip rst tdone wend por_n

* delay the one-shot, so that skip has settled before flip or rst rises
xvbfd vbfd vbf VDD VSS sg13g2_dlygate4sd3_1
xvbfn vbfn vbfd VDD VSS sg13g2_inv_1

* decode flip and rst from the delayed one-shot
xflip flip skip vbfd VDD VSS sg13g2_nor2b_1
xrst rst vbfd skip VDD VSS sg13g2_and2_1

* power the timer only while vbfd is high
* hv header, because an lv one leaks tens of nA into the idle timer at ff and 85 C
xmhead vs vbfn VDD VDD sg13_hv_pmos w=8u l=0.45u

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
* The static gate inverters are hv, whose leakage is a hundredth of a kit cell's.
xmt0 cb0 trim0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmti0n trimn0 trim0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xmti0p trimn0 trim0 VDD VDD sg13_hv_pmos w=0.3u l=0.45u
xmr0 cb0 trimn0 ramp VSS sg13_lv_nmos w=0.3u l=0.13u
xcu1 ramp cb0 cap_cmim w=16.3u l=16.3u
xmt1 cb1 trim1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmti1n trimn1 trim1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xmti1p trimn1 trim1 VDD VDD sg13_hv_pmos w=0.3u l=0.45u
xmr1 cb1 trimn1 ramp VSS sg13_lv_nmos w=0.3u l=0.13u
xcu2 ramp cb1 cap_cmim w=16.3u l=16.3u
xcu3 ramp cb1 cap_cmim w=16.3u l=16.3u
xmt2 cb2 trim2 VSS VSS sg13_lv_nmos w=4u l=0.13u
xmti2n trimn2 trim2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xmti2p trimn2 trim2 VDD VDD sg13_hv_pmos w=0.3u l=0.45u
xmr2 cb2 trimn2 ramp VSS sg13_lv_nmos w=0.3u l=0.13u
xcu4 ramp cb2 cap_cmim w=16.3u l=16.3u
xcu5 ramp cb2 cap_cmim w=16.3u l=16.3u
xcu6 ramp cb2 cap_cmim w=16.3u l=16.3u
xcu7 ramp cb2 cap_cmim w=16.3u l=16.3u
xmt3 cb3 trim3 VSS VSS sg13_lv_nmos w=8u l=0.13u
xmti3n trimn3 trim3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xmti3p trimn3 trim3 VDD VDD sg13_hv_pmos w=0.3u l=0.45u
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
* minimum length, because a longer lv NMOS leaks more at ff and 85 C, about 15 nA per um2
xm2n o2 o1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* load sourced from VDD, not vs, so it cannot feed the timer supply back while idle
xm2p o2 pb VDD VDD sg13_lv_pmos w=2u l=2u

* hold o1 low while idle, o2 then stays high with no current
xmo1 o1 vbfn VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* signal timer done, cleared by vbfd within a gate delay of the end of the one-shot
xsdone o2 donen VDD VSS burin_schmitt
xtdone tdone donen vbfn VDD VSS sg13g2_nor2_1

* raise wend about 1 us after vmp falls
xmvmn vmpn vmp VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xmvmp vmpn vmp VDD VDD sg13_hv_pmos w=1u l=0.45u
* short rhigh segments, since a long one exceeds the model's vmax and stalls the solver
xrw1 vmpn wr1 VSS rhigh w=0.5u l=32.5u b=0
xrw2 wr1 wr2 VSS rhigh w=0.5u l=32.5u b=0
xrw3 wr2 wr3 VSS rhigh w=0.5u l=32.5u b=0
xrw4 wr3 wr4 VSS rhigh w=0.5u l=32.5u b=0
xrw5 wr4 wr5 VSS rhigh w=0.5u l=32.5u b=0
xrw6 wr5 wd VSS rhigh w=0.5u l=32.5u b=0
xcw wd VSS cap_cmim w=25u l=25u
xswend wd wendd VDD VSS burin_schmitt
* vmp clears wend through the gate, so the trigger only ever sees the slow RC edges
xwend wend vmp wendd VDD VSS sg13g2_nor2b_1

* hold por_n low as VDD rises: y follows VDD through cpor, then the long stack pulls it down
xcpor VDD y cap_cmim w=40u l=40u
xmpd1 y VDD pd1 VSS sg13_hv_nmos w=0.5u l=25u
xmpd2 pd1 VDD pd2 VSS sg13_hv_nmos w=0.5u l=25u
xmpd3 pd2 VDD pd3 VSS sg13_hv_nmos w=0.5u l=25u
xmpd4 pd3 VDD VSS VSS sg13_hv_nmos w=0.5u l=25u
* clamp y near VSS as VDD falls, so that a short power cycle still resets
* hv, because an lv clamp leaks more at 85 C than cpor couples in on a 10 ms ramp
xmcl VSS VSS y VSS sg13_hv_nmos w=4u l=0.45u
* lv inverters work from about 0.3 V, where the hv Schmitt trigger still holds its last state
xmpz1 z y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmpz2 z y VDD VDD sg13_lv_pmos w=0.3u l=1u
xspor z por_n VDD VSS burin_schmitt
xmpb1 zb z VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmpb2 zb z VDD VDD sg13_lv_pmos w=0.3u l=1u
* hold por_n low while zb is high, weak against the trigger's output
xmhold por_n zb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* wire loads
cw1 ramp VSS 10f
cw2 vth VSS 5f
cw3 vs VSS 10f
cw4 vbfd VSS 3f
cw5 vbfn VSS 3f
cw6 o1 VSS 3f
cw7 o2 VSS 3f
cw8 oa VSS 3f
cw9 tail VSS 3f
cw10 pb VSS 3f
cw11 donen VSS 3f
cw12 vmpn VSS 3f
cw13 wd VSS 3f
cw14 wendd VSS 3f
cw15 y VSS 5f
cw16 z VSS 2f
cw17 zb VSS 2f
cw18 trimn0 VSS 2f
cw19 trimn1 VSS 2f
cw20 trimn2 VSS 2f
cw21 trimn3 VSS 2f
.ends burin_fpg
