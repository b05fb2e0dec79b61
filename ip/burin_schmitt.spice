* burin Schmitt trigger

.subckt burin_schmitt a y vdd vss

* input stack, hv gates so that VP or VDDH levels may drive it on VDD
* l = 4u on the rail side bounds the crossing current of slow inputs to 0.4 uA on VDD (30 uA on VDDH).
* The devices at yb are short, because a long one there couples an input step into yb, lifts it
* past the rail and holds the trigger for microseconds.
xn1 n1 a vss vss sg13_hv_nmos w=0.5u l=4u
xn2 yb a n1 vss sg13_hv_nmos w=0.5u l=0.45u
xp1 p1 a vdd vdd sg13_hv_pmos w=1u l=4u
xp2 yb a p1 vdd sg13_hv_pmos w=1u l=0.45u

* feedback, thresholds 0.85 V and 0.38 V on 1.2 V at tt (0.87 and 0.24 V at ss, 1.08 V, -40 C)
xn3 vdd yb n1 vss sg13_hv_nmos w=0.5u l=2u
xp3 vss yb p1 vdd sg13_hv_pmos w=1u l=2u

* output
xi1 y yb vss vss sg13_hv_nmos w=0.5u l=0.45u
xi2 y yb vdd vdd sg13_hv_pmos w=1u l=0.45u

* wire loads
* n1 and p1 carry 10 fF, so that the feedback regenerates in about a nanosecond. With 2 fF the switch
* took a few picoseconds and stopped ngspice in a large deck (timestep too small).
cw1 yb vss 2f
cw2 y vss 3f
cw3 n1 vss 10f
cw4 p1 vss 10f
.ends burin_schmitt
