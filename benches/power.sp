burin control power by state, weighted for fMP 1/64

.param voc=1.2 code=8 test=1 ttest=5m test_after=0 trst=20u tzc=0.3m
.param vrec0={0.97*2*voc} h0={voc}
.include ctrl_logic.spice
.include ../ip/burin_top.spice
.include peh_env.spice
.include start_states.spice

* supply energy, integrated on a 1 F capacitor
bpower 0 energy i=-(v(vddh_src)*i(vvddh)+v(vdd_src)*i(vvdd))
cpower energy 0 1
rpower energy 0 1t

* TEST falls inside the first window, so one sample is taken and fMP 1/64 follows. The sampling cycle runs from
* the flip that raises the request (tzc) to the flip at the peak a cycle later (PD on for the whole cycle,
* S/H tracking for half of it). The plain cycle runs between the two VP-high flips that follow.
.param t_a={tzc} t_b={tzc+1/150} t_c={tzc+2/150} t_d={tzc+3/150}

* The one-shots start 150 to 200 us after their current zeros, so the run ends 0.5 ms after t_d to hold the
* seventh one.
.tran 20u {t_d+0.5m} 0 {tmax}
.ic v(energy)=0
.save v(energy) v(vbf) v(skip) v(vmp) v(vpd) v(zc) v(wend) v(xtop.gn) v(xtop.rst_h) v(ref_half) v(VDD) v(VDDH)

.control
run
let half = v(ref_half)[0]
meas tran s_a when v(vbf)=$&half rise=1
meas tran s_b when v(vbf)=$&half rise=3
meas tran s_c when v(vbf)=$&half rise=5
meas tran s_d when v(vbf)=$&half rise=7
meas tran e_a find v(energy) at=$&s_a
meas tran e_b find v(energy) at=$&s_b
meas tran e_c find v(energy) at=$&s_c
meas tran e_d find v(energy) at=$&s_d
let p_base_uw = (e_d - e_c) / (s_d - s_c) * 1e6
let e_sample_nj = ((e_b - e_a) - (e_d - e_c) * (s_b - s_a) / (s_d - s_c)) * 1e9
let p_ctrl_uw = p_base_uw + e_sample_nj * 1e-3 * 150 / 64
echo "p_base_uw = $&p_base_uw"
echo "e_sample_nj = $&e_sample_nj"
echo "p_ctrl_uw = $&p_ctrl_uw"
set wr_singlescale
set wr_vecnames
wrdata power.txt v(vbf) v(skip) v(vmp) v(vpd) v(zc) v(wend) v(xtop.gn) v(xtop.rst_h) v(VDD) v(VDDH)
.endc
.end
