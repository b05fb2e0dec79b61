* burin peak detector differentiator loop gain

.param voc = 1.1

* supplies
vh vh_src 0 'vddh'
rh vh_src VDDH 1
ch VDDH 0 100n
vl vl_src 0 'vdd'
rl vl_src VDD 1
cl VDD 0 100n

* bias outputs of burin_bias
ish bsh 0 10n
xbsh1 bsh bsh VDDH VDDH sg13_hv_pmos w=2u l=8u
xbsh2 ibsh bsh VDDH VDDH sg13_hv_pmos w=2u l=8u
ipd bpd 0 100n
xbpd1 bpd bpd VDDH VDDH sg13_hv_pmos w=2u l=4u
xbpd2 ibpd bpd VDDH VDDH sg13_hv_pmos w=2u l=4u

* tracking, PD on: the tap sees the divider, CH1 and CH2 as it does near the VP peak
vp vp_src 0 0
rp vp_src VP 5
vsh shs 0 'vddh'
vshb shbs 0 0
ven ens 0 'vddh'
venb enbs 0 0
rsh shs sh_h 1k
rshb shbs sh_hb 1k
ren ens pd_en_h 1k
renb enbs pd_en_hb 1k

* set the tap's DC level through 1 Gohm, far above the impedance of the tap network
vtap tapdc 0 dc {voc}
rtap tapdc tap 1g

xsh VP tap H VDDH 0 sh_h sh_hb ibsh burin_sh

* loop broken between the RPD-CPD node (sum) and the OTA gate, with a voltage and a current injection
xpd tap VDDH VDD 0 pd_en_h pd_en_hb sh_hb ibpd arm fire sum gate burin_pd_core
vinj mid sum dc 0 ac 1
vix mid gate dc 0
iinj 0 mid dc 0 ac 0

* burin_pd, disabled, so that its file (which holds burin_pd_core) is part of the run
xpdoff 0 VDDH VDD 0 0 VDDH VDDH 0 armoff fireoff burin_pd

* next-stage loads: hysteresis comparator and test buffer gates on H, controller inputs on arm and fire
cload_h H 0 20f
cload_arm arm 0 5f
cload_fire fire 0 5f

.ac dec 40 10 100meg
.save v(sum) v(gate) i(vinj) i(vix)

* Loop gain by the Middlebrook-Tian method: a voltage run gives Tv = -v(sum)/v(gate), a current run
* Ti = -i(vinj)/i(vix), and T = (Tv Ti - 1)/(Tv + Ti + 2). The phase margin is taken at every 0 dB
* crossing, because the RPD line and Cf can make the gain cross more than once, at the lowest and highest
* tap level.
.control
let pm_deg = 360
let f_cross_khz = 0
foreach level 0.75 1.4
  alter vtap dc = $level
  alter vinj acmag = 1
  alter iinj acmag = 0
  run
  let tv = -v(sum) / v(gate)
  set voltage_plot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  run
  let ti = -i(vinj) / i(vix)
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let n = length(loop_db)
  let i = 1
  while i < n
    let above = loop_db[i - 1] >= 0
    let below = loop_db[i] >= 0
    if above <> below
      let phase = loop_deg[i]
      while phase > 180
        let phase = phase - 360
      end
      while phase <= -180
        let phase = phase + 360
      end
      let margin = 180 - sqrt(phase * phase)
      if margin < pm_deg
        let pm_deg = margin
        let f_cross_khz = frequency[i] / 1000
      end
    end
    let i = i + 1
  end
end
if pm_deg < 360
  echo "pm_deg = $&pm_deg"
  echo "f_cross_khz = $&f_cross_khz"
end
.endc
.end
