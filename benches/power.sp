burin control power by state, weighted for fMP 1/64

.param voc=1.2 code=8 test=1 ttest=15m test_after=0 trst=2u
.include ctrl_cosim.spice
.include ../ip/burin_top.spice
.include peh_env.spice

* supply energy, integrated on a 1 F capacitor
bpower 0 energy i=-(v(vddh_src)*i(vvddh)+v(vdd_src)*i(vvdd))
cpower energy 0 1
rpower energy 0 1t

* TEST falls at 15 ms, after the skip of the second sample. The sampling cycle runs from the flip that ends the
* first sample to the flip that ends the second (PD on for the whole cycle, S/H tracking for half of it). The
* plain cycle holds the third and fourth flips after the second sample, with no sampling.
.tran 0.2u 34m 0 5u uic
.save v(vbf) v(vmp) v(energy) v(ref_half)

.control
run
let half = v(ref_half)[0]
meas tran t_end1 when v(vmp)=$&half fall=1
meas tran t_end2 when v(vmp)=$&half fall=2
meas tran t_a when v(vbf)=$&half rise=1 td=$&t_end1
meas tran t_b when v(vbf)=$&half rise=1 td=$&t_end2
meas tran t_c when v(vbf)=$&half rise=3 td=$&t_end2
meas tran t_d when v(vbf)=$&half rise=5 td=$&t_end2
meas tran e_a find v(energy) at=$&t_a
meas tran e_b find v(energy) at=$&t_b
meas tran e_c find v(energy) at=$&t_c
meas tran e_d find v(energy) at=$&t_d
let p_base_uw = (e_d - e_c) / (t_d - t_c) * 1e6
let e_sample_nj = ((e_b - e_a) - (e_d - e_c) * (t_b - t_a) / (t_d - t_c)) * 1e9
let p_ctrl_uw = p_base_uw + e_sample_nj * 1e-3 * 150 / 64
echo "p_base_uw = $&p_base_uw"
echo "e_sample_nj = $&e_sample_nj"
echo "p_ctrl_uw = $&p_ctrl_uw"
.endc
.end
