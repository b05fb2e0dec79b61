* burin hold follower loop gain

.param voc = 0.75

* supplies
vh vh_src 0 'vddh'
rh vh_src VDDH 1
ch VDDH 0 100n

* bias output of burin_bias, 10 nA from a PMOS mirror
ish bsh 0 10n
xbsh1 bsh bsh VDDH VDDH sg13_hv_pmos w=2u l=8u
xbsh2 ibsh bsh VDDH VDDH sg13_hv_pmos w=2u l=8u

* hold: sh low, tap reset on, VP at 0, H at the held level
vp vp_src 0 0
rp vp_src VP 5
vsh shs 0 0
vshb shbs 0 'vddh'
rsh shs sh_h 1k
rshb shbs sh_hb 1k
vhold H 0 dc {voc}

* loop broken between the follower output and its inverting gate, with a voltage and a current injection
xsh VP tap H VDDH 0 sh_h ibsh fout fb burin_sh_core
vinj mid fout dc 0 ac 1
vix mid fb dc 0
iinj 0 mid dc 0 ac 0

* burin_sh, idle, so that its file (which holds burin_sh_core) is part of the run
xbsh3 ibidle bsh VDDH VDDH sg13_hv_pmos w=2u l=8u
xshidle 0 tapidle 0 VDDH 0 0 VDDH ibidle burin_sh

* next-stage loads on the tap: burin_pd, off through the hold
vl vl_src 0 'vdd'
rl vl_src VDD 1
cl VDD 0 100n
xpd tap VDDH VDD 0 0 VDDH VDDH 0 arm fire burin_pd
cload_arm arm 0 5f
cload_fire fire 0 5f

.ac dec 40 1 100meg
.save v(fout) v(fb) i(vinj) i(vix)

* Loop gain by the Middlebrook-Tian method: a voltage run gives Tv = -v(fout)/v(fb), a current run
* Ti = -i(vinj)/i(vix), and T = (Tv Ti - 1)/(Tv + Ti + 2). The phase margin is the least at any 0 dB
* crossing, at the lowest and highest held level.
.control
let pm_deg = 360
let f_cross_khz = 0
foreach level 0.75 1.4
  alter vhold dc = $level
  alter vinj acmag = 1
  alter iinj acmag = 0
  run
  let tv = -v(fout) / v(fb)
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
