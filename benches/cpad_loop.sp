* burin active diode gate loop gain

.param vrec=1.485

* supplies through 1 ohm and 100 nF
vsuph suph 0 {vddh}
rsuph suph vddh 1
csuph vddh 0 100n
vsup sup 0 {vdd}
rsup sup vdd 1
csup vdd 0 100n

* bias as in burin_top, the unused outputs into receiver diodes, ib_hyst into the idle burin_cpad below
xbias vddh 0 ib_cpad ib_hyst ib_sh ib_pd ib_tb burin_bias
xdsh ib_sh ib_sh 0 0 sg13_hv_nmos w=1u l=4u
xdpd ib_pd ib_pd 0 0 sg13_hv_nmos w=4u l=2u
xdtb ib_tb ib_tb 0 0 sg13_hv_nmos w=4u l=2u

* PEH as a DC current into VP, with its Cp and Rp
ipeh vn vp dc 1u
cp vp vn 60n
rp vp vn 5meg

* NVC in harvesting: open and reset low, VP the higher terminal
voff off_h 0 0
voffb off_hb 0 {vddh}
vrst rst_h 0 0
xnvc vp vn vnvc off_h off_hb rst_h vddh vdd 0 vp_hi vn_hi burin_nvc
cvphi vp_hi 0 5f
cvnhi vn_hi 0 5f

* VREC held
vvrec vrec 0 {vrec}

* loop broken between the gate driver's output (gdrv) and the pass device's gate (gp), with a voltage and a
* current injection
xcpad vnvc vrec vddh vdd 0 ib_cpad zc gdrv gp burin_cpad_core
vinj mid gdrv dc 0 ac 1
vix mid gp dc 0
iinj 0 mid dc 0 ac 0

* zc into an lv inverter, as at the flip timer
xzp zcl zc vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xzn zcl zc 0 0 sg13_lv_nmos w=0.15u l=0.13u
czcl zcl 0 2f

* burin_cpad, idle with VNVC at ground, so that its file (which holds burin_cpad_core) is part of the run
* It has a bias of its own: unbiased, its nodes idled on leakage and the operating point failed at ss_cold.
xcpadoff 0 vrec vddh vdd 0 ib_hyst zcoff burin_cpad
czcoff zcoff 0 2f

* KLU, and 1 fS from every node to ground: at ss_cold and tt with VREC 2.4 to 2.8 V the operating point
* failed in gmin and source stepping (singular matrix) on the Schmitt triggers' inner nodes, which idle on
* leakage alone, and fell back to a transient one. The shunt is a millionth of the conductance at the
* comparator output, the highest-impedance node of the loop; where both solved, the margins were the same.
.option klu rshunt=1e15
.ac dec 40 1 100meg
.save v(gdrv) v(gp) v(vnvc) v(vrec) i(vinj) i(vix)

* Loop gain by the Middlebrook-Tian method: a voltage run gives Tv = -v(gdrv)/v(gp), a current run
* Ti = -i(vinj)/i(vix), and T = (Tv Ti - 1)/(Tv + Ti + 2). Each PEH current writes its T in dB and its
* phase in degrees to loop_<current>, from which tools/loop.py takes the phase margin at every 0 dB
* crossing and the gain margin at every -180 deg crossing. Up to 20 uA the loop must cross 0 dB; at 40 and
* 80 uA the gate may rest at 0 V with the pass device fully on, and the loop gain then stays far below 0 dB.
* The log gives VNVC - VREC and the gate voltage at each operating point.
.control
set wr_singlescale
set wr_vecnames
foreach current 1u 2u 5u 10u 20u 40u 80u
  alter ipeh dc = $current
  op
  let drop_mv = (v(vnvc) - v(vrec)) * 1000
  echo "drop at $current: $&drop_mv mV, gate $&v(gp) V"
  alter vinj acmag = 1
  alter iinj acmag = 0
  run
  let tv = -v(gdrv) / v(gp)
  set voltage_plot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  run
  let ti = -i(vinj) / i(vix)
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  wrdata loop_$current loop_db loop_deg
end
.endc
.end
