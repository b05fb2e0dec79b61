* burin peak detector

.subckt burin_pd tap VDDH VDD VSS pd_en_h pd_en_hb sh_hb ib arm fire
xcore tap VDDH VDD VSS pd_en_h pd_en_hb sh_hb ib arm fire sum sum burin_pd_core
.ends burin_pd

* core with the differentiator loop split (sum is the RPD-CPD node, gate the OTA inverting input)
.subckt burin_pd_core tap VDDH VDD VSS pd_en_h pd_en_hb sh_hb ib armo fireo sum gate

* bias, 100 nA from ib only while enabled
xmsw ib pd_en_h nb VSS sg13_hv_nmos w=1u l=0.5u $ switch, small for leakage
xmnd nb nb VSS VSS sg13_hv_nmos w=2u l=4u $ 100 nA diode, long for mirror accuracy
xmnoff nb pd_en_hb VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum, off the signal path
xmn1 pb nb VSS VSS sg13_hv_nmos w=2u l=4u $ 1:1 to the PMOS diode
xmpd pb pb VDDH VDDH sg13_hv_pmos w=2u l=4u $ unit of every PMOS source below, 100 nA
xmpoff pb pd_en_h VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u $ minimum, off the signal path

* reference: vref near 1.5 V, vfire 7 mV and varm 100 mV below
* The fire threshold sits below vref, so at zero slope the fire comparator is decided rather than
* chattering on its own kickback, and the fire edge moves earlier by about the lag of Cf and Rs.
xmpv vref pb VDDH VDDH sg13_hv_pmos w=4u l=4u $ 2 units, 200 nA
xrfire vref vfire VSS rhigh w=0.5u l=12u $ 36 kohm, 7 mV at 200 nA
xrarm vfire varm VSS rhigh w=0.5u l=147u $ 465 kohm, arm margin above the tap-release transient
xmv1 varm varm v1 VSS sg13_hv_nmos w=2u l=2u $ two diodes put vref inside the PMOS pair's range
xmv2 v1 v1 VSS VSS sg13_hv_nmos w=2u l=2u
xcvr vref VSS cap_cmim w=36.5u l=36.5u $ 2 pF against comparator kickback

* ground the reference and the OTA tail while disabled
* Left floating, the diode stack sits in deep subthreshold and the operating point fails.
xmvoff vref pd_en_hb VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum, off the signal path
xmotoff ot pd_en_hb VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum, off the signal path

* input network, Rs and CPD (8 divider units, 20 pF)
xrs tap pc VSS rhigh w=0.5u l=62u $ 200 kohm, zero at 40 kHz makes the loop a follower above it
xcpd1 pc sum cap_cmim w=41u l=41u $ divider unit
xcpd2 pc sum cap_cmim w=41u l=41u
xcpd3 pc sum cap_cmim w=41u l=41u
xcpd4 pc sum cap_cmim w=41u l=41u
xcpd5 pc sum cap_cmim w=41u l=41u
xcpd6 pc sum cap_cmim w=41u l=41u
xcpd7 pc sum cap_cmim w=41u l=41u
xcpd8 pc sum cap_cmim w=41u l=41u

* RPD, 50 Mohm in eight pieces so that its distributed capacitance is simulated
xrpd1 out rp1 VSS rhigh w=0.5u l=1930u $ 6.3 Mohm each, RPD CPD = 1 ms
xrpd2 rp1 rp2 VSS rhigh w=0.5u l=1930u
xrpd3 rp2 rp3 VSS rhigh w=0.5u l=1930u
xrpd4 rp3 rp4 VSS rhigh w=0.5u l=1930u
xrpd5 rp4 rp5 VSS rhigh w=0.5u l=1930u
xrpd6 rp5 rp6 VSS rhigh w=0.5u l=1930u
xrpd7 rp6 rp7 VSS rhigh w=0.5u l=1930u
xrpd8 rp7 sum VSS rhigh w=0.5u l=1930u

* bypass RPD above the corner of its line
* Without Cf the phase lag of the RPD line made the loop ring near 6 kHz and settle for over 1 ms.
xcf out sum cap_cmim w=16.3u l=16.3u $ 0.4 pF, 20 us lag at the peak

* pull out low while disabled
* sum follows through RPD with a 1 ms time constant, too slowly to move the tap before SH2 opens, and
* starts the next enable below vref, so the output settles from above and cannot arm the comparator.
xmoff out pd_en_hb VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum, off the signal path

* OTA, PMOS pair as a quad of unit devices for the common-centroid layout
xmot ot pb VDDH VDDH sg13_hv_pmos w=24u l=4u $ 12 units, 1.2 uA for 3 MHz unity gain into Cf
xmo1a od vref ot VDDH sg13_hv_pmos w=10u l=2u $ weak inversion, 40 um2 a side for offset
xmo1b od vref ot VDDH sg13_hv_pmos w=10u l=2u
xmo2a out gate ot VDDH sg13_hv_pmos w=10u l=2u
xmo2b out gate ot VDDH sg13_hv_pmos w=10u l=2u
xmo3 od od VSS VSS sg13_hv_nmos w=4u l=8u $ long for mirror offset, pole far above 3 MHz
xmo4 out od VSS VSS sg13_hv_nmos w=4u l=8u

* fire on out above vfire, arm on out below varm
* The comparators run only while SH is closed. Enabled with the OTA, they followed the differentiator's
* ripple through the half cycle before the window and sent the controller arm and fire pulses.
xcmf out vfire fire pb sh_hb VDDH VSS burin_pd_cmp
xcma varm out arm pb sh_hb VDDH VSS burin_pd_cmp

* shift arm and fire down to VDD for the controller
* Plain inverters, not Schmitt triggers: a trigger that regenerated on arm stopped the sample run at ss_cold,
* and the comparators' edges are monotonic, so the controller's single-level inputs see each crossing once.
xsfire fire fireo VDD VSS burin_pd_shift
xsarm arm armo VDD VSS burin_pd_shift

* wire loads
cw1 pc VSS 5f
cw2 sum VSS 10f
cw3 gate VSS 5f
cw4 out VSS 10f
cw5 vref VSS 10f
cw6 varm VSS 5f
cw7 pb VSS 10f
cw9 vfire VSS 5f
cw16 fire VSS 20f
cw17 arm VSS 20f
.ends burin_pd_core

* comparator, y high when a is above b, y high while disabled
* y falls only once the enabled comparator has decided that b is above a, so that its first falling edge in a
* window is a decision and never the enable itself. The controller takes ready from that edge on arm.
* There is no hysteresis loop here: a loop that regenerated inside the analog matrix stopped the transient as
* fire switched, and the controller's edge latches take an extra edge on either output without harm.
.subckt burin_pd_cmp a b y pb enb vddh vss
xmt t pb vddh vddh sg13_hv_pmos w=2u l=4u $ 1 unit, 100 nA
xma da a t vddh sg13_hv_pmos w=10u l=2u $ as the OTA pair, for offset
xmb n1 b t vddh sg13_hv_pmos w=10u l=2u
xmc da da vss vss sg13_hv_nmos w=2u l=4u
xmd n1 da vss vss sg13_hv_nmos w=2u l=4u
xme o2 n1 vss vss sg13_hv_nmos w=4u l=4u $ twice the mirror, balanced at 100 nA, no systematic offset
xmf o2 pb vddh vddh sg13_hv_pmos w=2u l=4u $ 1 unit, 100 nA
xmg n1 enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ minimum, off the signal path
xmh o2 enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ sinks xmf's 100 nA while pd_en is on before sh
xmtoff t enb vss vss sg13_hv_nmos w=0.5u l=0.5u

* output, long devices for an edge of tens of ns into the level shift
* With 0.5 um devices the droop deck stopped as fire switched at tt, 0.75 V (trouble with node vddh).
xmyp y o2 vddh vddh sg13_hv_pmos w=1.5u l=2u $ threshold near VDDH/2
xmyn y o2 vss vss sg13_hv_nmos w=0.5u l=2u

* wire loads
cw1 n1 vss 10f
cw2 o2 vss 10f
.ends burin_pd_cmp

* VDDH to VDD shift, two inverters on VDD with hv gates for the VDDH input
.subckt burin_pd_shift a y vdd vss
xn1 yb a vss vss sg13_hv_nmos w=0.5u l=0.45u
xp1 yb a vdd vdd sg13_hv_pmos w=1u l=0.45u
xn2 y yb vss vss sg13_hv_nmos w=0.5u l=0.45u
xp2 y yb vdd vdd sg13_hv_pmos w=1u l=0.45u

* wire loads
cw1 yb vss 2f
cw2 y vss 3f
.ends burin_pd_shift
