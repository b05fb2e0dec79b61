* burin sample and hold

.subckt burin_sh VP tap H VDDH VSS sh_h sh_hb ib
* sh_hb is left open because the dummy gates are driven from the local complement of sh_h, so that their
* edges line up with SH1 and SH2.
xcore VP tap H VDDH VSS sh_h ib fout fout burin_sh_core
.ends burin_sh

* core with the follower loop split (fout is the follower output, fb its inverting gate)
.subckt burin_sh_core VP tap H VDDH VSS sh_h ib fout fb

* divider top Ca, 20 units, bottom plates on VP to keep their parasitic off the tap
xca1 tap VP cap_cmim w=41u l=41u $ 41 um square, 2.5 pF, one instance each for the common centroid
xca2 tap VP cap_cmim w=41u l=41u
xca3 tap VP cap_cmim w=41u l=41u
xca4 tap VP cap_cmim w=41u l=41u
xca5 tap VP cap_cmim w=41u l=41u
xca6 tap VP cap_cmim w=41u l=41u
xca7 tap VP cap_cmim w=41u l=41u
xca8 tap VP cap_cmim w=41u l=41u
xca9 tap VP cap_cmim w=41u l=41u
xca10 tap VP cap_cmim w=41u l=41u
xca11 tap VP cap_cmim w=41u l=41u
xca12 tap VP cap_cmim w=41u l=41u
xca13 tap VP cap_cmim w=41u l=41u
xca14 tap VP cap_cmim w=41u l=41u
xca15 tap VP cap_cmim w=41u l=41u
xca16 tap VP cap_cmim w=41u l=41u
xca17 tap VP cap_cmim w=41u l=41u
xca18 tap VP cap_cmim w=41u l=41u
xca19 tap VP cap_cmim w=41u l=41u
xca20 tap VP cap_cmim w=41u l=41u

* divider bottom Cb, 2 units (CH1 2, CH2 8 and CPD 8 in burin_pd make the other 20)
xcb1 tap VSS cap_cmim w=41u l=41u $ divider unit
xcb2 tap VSS cap_cmim w=41u l=41u

* CH1 on M, 2 units
xch1a M VSS cap_cmim w=41u l=41u $ divider unit
xch1b M VSS cap_cmim w=41u l=41u

* CH2 on H, 8 units
xch2a H VSS cap_cmim w=41u l=41u $ divider unit, 20 pF in all for the droop
xch2b H VSS cap_cmim w=41u l=41u
xch2c H VSS cap_cmim w=41u l=41u
xch2d H VSS cap_cmim w=41u l=41u
xch2e H VSS cap_cmim w=41u l=41u
xch2f H VSS cap_cmim w=41u l=41u
xch2g H VSS cap_cmim w=41u l=41u
xch2h H VSS cap_cmim w=41u l=41u

* tap reset with a half-size dummy that takes its channel charge when it opens
xmr tap gr VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ 1 kohm, a flip of VP lifts the tap under 50 mV
xmrd tap grb tap VSS sg13_hv_nmos w=5u l=0.5u $ half of the reset

* T-switch with dummies
xsh1 tap g1 M VSS sg13_hv_nmos w=2u l=0.5u $ 10 kohm at 1.4 V and VDDH 3.0 V, tracks 25 pF easily
xsh1d M g1b M VSS sg13_hv_nmos w=1u l=0.5u $ half of SH1
xsh2 M g2 H VSS sg13_hv_nmos w=1u l=0.5u $ small for little charge and junction on H
xsh2d H g2b H VSS sg13_hv_nmos w=0.5u l=0.5u $ half of SH2

* follower switch, closed through the hold once SH1 is open
xsf fout g1b M VSS sg13_hv_nmos w=1u l=0.5u $ carries only leakage

* follower bias, 10 nA from ib mirrored 1:1 into the PMOS tail
xmb0 ib ib VSS VSS sg13_hv_nmos w=2u l=8u $ long for nA mirrors
xmb1 pb ib VSS VSS sg13_hv_nmos w=2u l=8u
xmb2 pb pb VDDH VDDH sg13_hv_pmos w=4u l=8u
xmb3 ft pb VDDH VDDH sg13_hv_pmos w=4u l=8u

* follower, PMOS pair because H spans 0 to 1.4 V
xmf1 fd H ft VDDH sg13_hv_pmos w=4u l=4u $ weak inversion, long for offset
xmf2 fout fb ft VDDH sg13_hv_pmos w=4u l=4u
xmf3 fd fd VSS VSS sg13_hv_nmos w=2u l=8u $ long for mirror offset
xmf4 fout fd VSS VSS sg13_hv_nmos w=2u l=8u

* buffer sh_h
xi0 sh_h sa VDDH VSS burin_sh_inv
xi1 sa s VDDH VSS burin_sh_inv

* drive SH2 and its dummy
xi2 s g2b VDDH VSS burin_sh_inv
xi3 g2b g2 VDDH VSS burin_sh_inv

* open SH1 150 ns after SH2
* rppd and MIM set the delay so that it tracks neither IREF nor rhigh, which drifts 15 % over temperature.
xmd1p x1 s d1p VDDH sg13_hv_pmos w=4u l=0.5u $ wide so rppd sets the delay
xmd1n x1 s VSS VSS sg13_hv_nmos w=2u l=0.5u
xrd1 VDDH d1p VSS rppd w=0.5u l=150u $ 77 kohm
xcd1 x1 VSS cap_cmim w=36.5u l=36.5u $ 2 pF
xi4 x1 y1 VDDH VSS burin_sh_inv
xi5 y1 g1b VDDH VSS burin_sh_inv
xi6 g1b g1 VDDH VSS burin_sh_inv

* close the reset 300 ns after sh_h falls and open it 1.5 us after sh_h rises
xmd2p x2 s d2p VDDH sg13_hv_pmos w=4u l=0.5u $ wide so rppd sets the delay
xmd2n x2 s d2n VSS sg13_hv_nmos w=2u l=0.5u
xrd2u VDDH d2p VSS rppd w=0.5u l=150u $ 77 kohm for 300 ns
xrd2a d2n r2a VSS rppd w=0.5u l=226u $ 4 x 115 kohm for 1.5 us
xrd2b r2a r2b VSS rppd w=0.5u l=226u
xrd2c r2b r2c VSS rppd w=0.5u l=226u
xrd2d r2c VSS VSS rppd w=0.5u l=226u
xcd2 x2 VSS cap_cmim w=51.6u l=51.6u $ 4 pF
xi8 x2 grb VDDH VSS burin_sh_inv
xi9 grb gr VDDH VSS burin_sh_inv

* wire loads
cw1 tap VSS 20f
cw2 M VSS 10f
cw3 H VSS 10f
cw4 fout VSS 5f
cw5 fb VSS 3f
cw6 gr VSS 5f
cw7 g1 VSS 3f
cw8 g2 VSS 3f
cw9 x1 VSS 3f
cw10 x2 VSS 3f
.ends burin_sh_core

* hv inverter, P/N 3 for a threshold near VDDH/2
.subckt burin_sh_inv a y vddh vss
xp y a vddh vddh sg13_hv_pmos w=1.5u l=0.5u
xn y a vss vss sg13_hv_nmos w=0.5u l=0.5u
.ends burin_sh_inv
