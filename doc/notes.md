# burin design notes

Each entry is a design failure met while the blocks were brought up, with its cause and the fix now in the
netlist. Figures are from schematic simulations through `signoff sim` unless the entry says otherwise.

## Rectifier and flip path

- **Timer supply back-fed while idle (2.1 uA).** The FPG's output pull-up fed the timer supply backwards through
  the second-stage PMOS. Fix: the second-stage load comes from VDD, and the first-stage output is held low while
  idle.
- **FPG started right at the fall of sh.** The sh delay capacitor was not cleared between samples. Fix: an NMOS
  clears it when sh rises.
- **End-of-pulse race.** The comparator shut down together with vbf. Fix: the timer is gated by the delayed vbf.
- **VP and VN kicked to -0.20 V at the end of the Cp reset.** A fast rst_h fall dumped the S3 and S5 channel
  charge into the floating PEH terminals. Fix: rst_h falls in about 100 ns, and the dip is now -4 mV.
- **Slow Cp discharge.** S5 at 100 um was saturation-limited at about 1 V/us. Fix: S5 is 150 um wide.
- **Timestep too small from the well selector.** The node between its series PMOS pair floated. Fix: a keeper
  PMOS holds it.
- **VNVC clamp leaked 11 nA at 2.8 V, ff, 85 C.** Six PMOS diodes to VSS leaked too much. Fix: one PMOS diode from
  VNVC into VDDH (about 20 pA). Written with drain VDDH and source VNVC it stalled ngspice, so it is written with
  drain VNVC and source VDDH, which is the same device.
- **Trim units floated when off.** Fix: each off bit shorts its units to the ramp through an NMOS.
- **Solver stalls at FPG edges.** Long rhigh resistors gave r3_cmc "exceeds vmax" warnings. Fix: they are split
  into 32 to 69 um segments, and the kit tie cell was replaced by a direct tie of D to VDD.
- **The open coil rang after every flip.** The residual coil current rang on the switch junctions at about
  1 MHz for 15 us, threw LA to 3.7 V and VP to -0.53 V, and cost the whole-circuit benches about 15,000 steps a
  flip. Fix: a 100 um coil switch across LA and LB closes a stage before S1 and S2 open and takes the residual
  current, and NMOS devices hold LA and LB at VSS between flips. The flip bench now runs 30 us past the opening
  and its lowest terminal voltage is -0.09 to -0.13 V at every corner, on the flip that ends a VP-high half cycle.
- **The flip that ends a VN-high half cycle drives VN and LB below ground.** With VP loaded by the sampling
  divider as in burin_top, VN falls through 0 V before VP has risen to a threshold, so neither cross-coupled NMOS
  of the NVC holds a terminal, and VN and LB go below ground on a drain junction while the coil carries its peak
  current, at tt, ss_cold and ff_hot over VOC,FBR 0.75 to 1.4 V; in normal mode that is every other flip. The flip
  bench runs only the flip that ends a VP-high half cycle, with nothing on VP but the switches, so its own row
  flip_v_min passed. Not mended: open in signoff/pending (flip_v_min_vn_high) with no figure from a project bench.
- **Coil switch to VSS pulled the PEH below ground.** In the few ns that the coil switch overlapped S1 and S2,
  a path from LA to VSS pulled the floating PEH terminal down through the NVC. Fix: the switch sits across the
  coil, and the holding devices to VSS close only after S1 and S2 have opened.
- **Channel charge kicked LA and LB below ground.** The coil switch opened in a few ns and its channel charge
  had nowhere to go. Fix: its gate falls in about 30 ns through a weak pull-down, and S1 and S2 stay open until
  it has fallen, so the charge drains through the holding devices.
- **VP dipped to -0.55 V as S1 and S2 opened.** Gate edges of 5 ns dumped the switches' channel charge into the
  PEH terminals faster than the NVC could return it at VOC,FBR 0.75 V. Fix: 20 ns gate edges and an NVC pull-down
  of twice the width that the PEH current needs.
- **Level-shifter latch raced the flip switches.** The cross-coupled flip shifter and the NOR interlock of the
  gate drivers oscillated for a few ns on slow edges. Fix: flip and rst are shifted through current mirrors with
  no positive feedback.
- **Schmitt trigger held for microseconds.** A long device at the internal node coupled an input step past the
  rail. Fix: the long devices sit on the rail side, and the devices at that node are short.
- **FPG idle current 190 nA at ff_hot.** Leakage of lv kit cells and an lv header. Fix: an hv header powers the
  timer only during a one-shot, and the static gates are hv inverters, which gives 39 nA at ff_hot.
- **skip and vbf raced at the one-shot start.** Fix: flip and rst decode from a delayed vbf, so skip has settled
  before either rises.
- **Power-on reset missed a short VDD cycle.** Fix: a clamp pulls the reset node to VSS as VDD falls, so a 1 ms
  cut re-arms it. On a 10 ms ramp after a 10 ms fall and 1 ms at 0 V the release comes at 0.39 V at ss_cold,
  under the 0.45 V own row, and after a faster cut (a 10 us fall) it comes lower; the item stays open.
- **NVC operating point failed.** ngspice's default rshunt let floating gates drift in the operating point. Fix:
  the NVC bench sets rshunt to 1e14 ohm, far above every device's leakage.

## Whole circuit

- **Kit flip-flops in the FPG stopped the transient.** Every run stopped with "timestep too small" at the
  active diode's first turn-on, and the stop went away when either flip-flop's clock was tied off. A transistor
  latch that regenerates in a few picoseconds inside a 500-device matrix leaves ngspice no step it can take. Fix:
  the one-shot's busy and skip and the PD's ready, armed and hit latches live in the controller's logic, and the
  FPG and PD send timer done, the delayed window end and the arm and fire comparator outputs on VDD.
- **Co-simulated controller reversed time.** With the controller in Icarus through d_cosim, runs ended with
  "time reversal in Icarus Shim VPI" and "impossible delay" warnings, because ngspice rolls back rejected time
  steps and Icarus cannot. Fix: `make rtl` maps the controller RTL onto XSPICE's own gates and flip-flops
  (tools/ctrl_xspice.py), whose event queue rolls back with the analog solver.
- **A slow edge clocked a flip-flop twice.** An adc_bridge with a band between in_low and in_high passed an
  unknown value, and a slow rising edge went 0 to x to 1, two positive edges. Fix: the bridges switch at one
  level, VDD/2, and every analog crossing reaches them through a Schmitt trigger.
- **Regenerative nodes stopped the solver.** The PD comparators' hysteresis loop and the Schmitt triggers switched
  in picoseconds with only device capacitance on their internal nodes, and runs stopped at those switches
  ("cause unrecorded"). Fix: 10 to 20 fF of wire load on each regenerative node keeps the switch near a
  nanosecond.
- **Top-level operating point failed with NaN at every node.** H had no DC path while SH is open. Fix: the
  benches set H, VP, VN and the reservoir by .ic and start from the operating point with RST_N low.
- **The PD sent arm and fire through the half cycle before the window.** Its comparators, enabled with the OTA,
  followed the differentiator's ripple on the tap. Fix: the comparators are enabled by SH and the OTA by pd_en.
- **Operating point failed at ss_cold with VP and VN forced.** The benches set VP to VREC and VN to 0 by .ic,
  which pinned both ends of the active diode's pass device at the CPAD's threshold. gmin and source stepping
  failed, and ngspice fell back to a transient operating point after 4.5 minutes. Fix: only the reservoir and H
  are set. VP and VN follow from the PEH current through the active diode (VP 6 mV above VREC at ss_cold).
- **Operating point failed at ss_cold, VOC,FBR 1.4 V, with TEST high.** The test buffer running in the
  operating point made the second solve after the controller's first evaluation fail. Fix: TEST rises with
  RST_N after the operating point, as a tester enters test mode after reset. The top level's operating point with
  TEST high at that corner is still open.
- **Bare controller inputs stopped the solver.** With no capacitance on a controller input, a Schmitt trigger's
  output edge took picoseconds, and when a comparator switched inside a 20 us step the adc bridge cut the step
  until ngspice stopped (reproduced in the sh_pd deck with a 20 us step limit). Fix: 20 fF on each controller
  input, the route from the block and a kit cell's input.
- **Top-level operating point failed with the sparse solver.** At tt with VOC,FBR 0.75 V, gmin stepping found a
  zero pivot among the internal nodes of the FPG's rhigh divider ("singular matrix: check nodes
  ...xrd1b.nr1#i1 and ...vd3s3"), the divider's nodes ran off to 1e18 V, and the transient operating point failed
  too. With the same divider as ideal resistors the operating point converged, and with ngspice's KLU solver it
  converges with the kit resistors. Fix: the whole-circuit environment (benches/peh_env.spice) selects KLU, which
  also halves the time of a run (3.3 ms at tt, 1.4 V: 188 CPU-s with the sparse solver, 90 CPU-s with KLU).
- **Contact currents of the kit resistors never converged.** With KLU the sample run stopped as RST_N rose, with
  "trouble with node ...xhyst.xrb4.nr1#flow(b_re1)". The kit's r3_cmc resistor carries its 80 to 160 ohm contact
  resistances as current unknowns, which ngspice checks against abstol: the default 1 pA asks for 0.1 uV across
  a contact, below the 1 uV node tolerance. The run passed that edge with the hysteresis divider as ideal
  resistors (diagnosis only) and with abstol at 0.1 nA, which asks for 8 to 16 uV; 10 pA still stopped. Fix:
  abstol 0.1 nA in the whole-circuit environment. abstol bounds only these branch currents and the supplies'
  and the coil's currents here, since the PSP and r3_cmc models make no current convergence test of their own.
- **Operating point repeated at ss_cold.** With the controller's events alternating with the analog operating
  point, each alternation ran the failing operating point again and fell back to a transient one each time;
  one sample run spent more than 15 minutes there. Fix: noopalter, one analog operating point and then the
  events.
- **Operating point failed at ss_cold, VOC,FBR 1.4 V, with the test buffer idle.** With the buffer off its tail
  rested a threshold under H on leakage alone, and the diode of its mirror likewise; gmin and source stepping
  failed, and the transient operating point that followed ignored the .ic, so the run started with H at 0.02 V
  and nothing happened. The operating point converged with the buffer or the flip switches removed (diagnosis).
  Fix: two minimum PMOS devices pull the tail and the mirror diode to VDDH while the buffer is off; the pair then
  has no drain-source voltage and draws nothing. The loop margin is unchanged (56.8 degrees at ff_hot).
- **Operating point failed at tt with VOC,FBR 1.2 V.** The power-up and power runs fell back to a
  transient operating point; the warnings name nodes that idle switches isolate (the FPG's wend delay line, an
  internal node of the SH core). With any one block removed, or with rshunt of 100 Tohm, it converged, but with
  that rshunt the operating point at ss_cold with 1.4 V fell back again and two other runs stopped, so it is not
  kept (signoff/pending). Comparing the operating points with rshunt of 10 and 100 Tohm shows which nodes rest on
  leakage alone while the circuit idles: the internal node of each Schmitt trigger on the side whose stack is
  off (0.04 against 0.32 V), the PD comparators' hysteresis nodes (0.49 against 0.97 V), the flip and rst
  shifters' mirror nodes (3.18 against 3.26 V) and a node of the NVC's well selector. gmin stepping fails as the
  last gmin is taken off these nodes. tools/waves.py fails a whole-circuit run whose log shows a transient
  operating point, because that fallback ignores the .ic of the reservoir and H, or a stop. The kit's PSP
  model (psp103.va) adds no gmin of its own, so once gmin stepping ends such a node has only the device
  leakage, which at -40 C is far below 1 pA. Fix: the power-up and power decks (VOC,FBR 1.2 V) set .nodeset
  on the internal node of each Schmitt trigger, the only bistable nodes left in the analog matrix, at its state
  in the starting conduction (benches/start_states.spice). Their operating points then converge in dynamic
  gmin stepping at all three corners. The same nodesets in the sample decks made the operating point at
  ss_cold with 1.4 V fall back, and the sample decks converge without them, so they are not in the common
  environment. The convergence at ss_cold rests on gmin stepping through these leakage-only nodes and moves
  with small changes of the start (recorded operating-point runs: every subset of the nodesets tried failed at
  one of the nine whole-circuit starts).
- **Block decks started from a transient operating point.** In the droop and sh_pd decks H, and the sh_pd
  bench's stand-in latch, have no DC path at time zero, and one fixed-seed cpad_gap run at tt (seed 15) failed
  gmin and source stepping with ngspice's sparse solver. All three fell back to a transient operating point.
  Fix: .ic of H and the latch to 0, which the first sample overwrites, and KLU in the cpad_gap deck. The hold
  droop at tt, 85 C and 1.4 V moved from 2.104 to 2.032 mV, and the threshold gap stayed at 3.34 mV.
- **The power-up, regulation and tracking runs ran twice.** In batch mode ngspice runs a deck's transient again
  after the .control block when the deck has .meas lines, so each of these runs cost double (the power-up runs
  of the CI run of 92a8ed8 hold two transients in their logs). Fix: their .control blocks end in quit, and since
  a deck that quits exits with 0 after a stop, tools/waves.py reads the log for a stop.
- **Comparator and flag crossings taken in one 20 us step.** In the stopped sample runs the CPAD's comparator
  fell 1 V and its reversal flag 0.75 V within single 20 us steps just before each stop. With KLU and abstol
  0.1 nA and 20 us steps, none of 7 sample runs completed (stops between 0.42 and 6.96 ms, one held in its
  operating point); with the step held to 1 us, 3 of 7 did, at about 9 CPU-minutes a run. Fix: the
  whole-circuit benches hold the step to 1 us. With the test buffer's idle nodes held as well, all six sample
  runs and the power-up runs at ss_cold and ff_hot completed.
- **Stops that remain.** A stop fails at every step size from the last accepted point, down to 1e-18 s, with
  "cause unrecorded" or a "singular matrix" warning at an unrelated idle device, and in one case with the node
  voltages of the FPG, SH and PD diverging past 1e10 V; a higher iteration limit (itl4 40 or 100) stops at the
  same instant. The stops come as the CPAD's flag crosses, as a Schmitt trigger regenerates (the FPG's power-on
  trigger in the powerup run at tt) or as the flip path switches, and each one moves with any numerical change:
  pivrel, gmin, rshunt, cshunt, trapezoidal integration, reltol 1e-3 or 1e-5, a 5 us or 0.7 us step, the kit
  resistors replaced by ideal ones, or the PSP's induced gate noise switched off (all recorded runs on copies of
  the deck). So a single completed run proves little, and the rows that rest on these runs stay in
  signoff/pending.
- **A stop needs no controller.** The CPAD's own deck (benches/cpad.sp, tt, sparse solver, abstol 1 pA) stops in
  the same way once its step limit is raised from 1 us: 5 of 19 runs with limits of 2 to 20 us stopped, at the
  reversal flag's rise as VNVC crosses VREC or at zc, and every run at 10 us stopped at 7.609 ms; with 1 us none
  of 24 did. The step reported at a stop is the minimum step (1e-11 of the limit) cut by 8, so the last attempt
  was a Newton failure at about 1e-16 s, where the matrix holds 1e10 S across the supply capacitors. The node the
  message names there (vdd, vddh, a kit resistor's contact current) is where roundoff ends, not the cause. itl4
  of 100 stops at the same instants. Backward Euler (maxord 1) and trtol 1000 each removed every stop of the 19.
  In the whole circuit (tt, 1.4 V) backward Euler with a 20 us limit cost 180 CPU-s a simulated millisecond and
  still stopped at 3.7 ms, so it is not used.
- **The Schmitt triggers cause the stops in that deck.** With the zc trigger replaced by two inverters (diagnosis
  only), none of 56 runs with limits of 2 to 20 us stopped, against 11 of 56 with it. With two inverters ahead of
  the trigger, so that its input switches in nanoseconds, 2 of 37 stopped. The speed of the trigger's
  regeneration moves the rate: 50 fF on each of its three internal nodes gave 2 of 37 and 200 fF 3 of 37, while
  the same trigger of LV devices, which regenerates faster, stopped in 16 of 37. Any hysteresis in transistors
  puts a fold in the analog matrix. Two monotonic detectors at the two thresholds with the latch in the
  controller's logic keep the hysteresis and leave the matrix without a fold. In a copy of the CPAD deck with the
  zc trigger replaced by an upper and a lower detector (ratioed inverters, each followed by an inverter) and an
  XSPICE flip-flop whose asynchronous set and reset they drive, none of 37 runs stopped, and zc came 161.1 us
  after the current zero, as with the trigger. That change to the plan is reviewed (doc/design_review.rst, R26 to
  R29) but not built. Whole-circuit stops gather at the same kind of place: the tracking run stopped at 9.655 ms
  with a 0.9 us and with a 1.1 us step limit as VREC fell to the load-gating comparator's lower threshold, and
  the power run at 3.754 ms as the CPAD's flag cleared, one inverter ahead of its zc trigger. A copy of the whole
  circuit with every trigger so replaced (diagnosis only, detectors and latches as in the CPAD copy) solved its
  operating point at tt with VOC,FBR 1.2 V without nodesets and ran the power deck to its end at the 1 us limit,
  with no event out of its cause, where the deck with the triggers stops at 3.754 ms. The same copy of the
  tracking deck passed 23.7 ms, took the new VOC,FBR into H and stopped at 46.87 ms, inside a sampling window
  with H at 1.383 V, 17 mV under VOC,FBR near the VP peak, where the PD's arm and fire comparators switch. Those
  comparators keep a hysteresis loop of their own, the one fold that the copy left in the matrix, so the planned
  change must take it out as well.
- **"cause unrecorded" is the controller's inputs.** XSPICE limits how far an analog input of a code model may
  move between iterations (a quarter of its value or 0.1 V) and counts a limited input as not converged
  without naming a node. With that limit widened, the whole-circuit sample runs named nodes and stopped at the
  active diode's turn-on instead (1.51 and 1.55 ms at tt, 20 us limit, abstol 0.1 nA).
- **abstol blunts the step control on small nodes.** ngspice's truncation-error tolerance is a current with
  abstol as its floor, and 0.1 nA is 100 times the default. The CPAD's comparator and flag (5 fF each) then
  crossed 0.75 to 1 V within single 20 us steps, and the 1 us limit stands in for the step control there.
  With abstol back at 1 pA and a 20 us limit the sample runs stopped as RST_N rose (20 us), the kit
  resistor's contact current named.
- **A Newton failure at a crossing is never retried from the last accepted point.** ngspice evaluates the kit's
  OSDI models (PSP, r3_cmc) at the previous Newton iterate, and after a failed time point it retries from that
  iterate, where its built-in devices would extrapolate from the last accepted point. Once an iterate lands
  where the matrix is singular (KLU found a numerical rank of 31 of about 3,900), every retry down to 1e-18 s
  factors the same matrix and fails: the "fails at every step size" of the stops above. With the PD change of
  the second-window fix, three of the eight CI sample runs stopped so at the 1 us limit: tt with VOC,FBR 1.4 V
  at 8.218 ms and ss_cold with 0.75 V at 8.569 ms as the CPAD's det rose 0.28 V a step and off fell (the active
  diode's turn-on), and ss_cold at 85 C with both supplies high at 6.969 ms as the PD's fire comparator
  switched. itl4 50 and 100 stopped at the same instants, chgtol 1e-17 at 0.42 ms, the sparse solver at 1.56 ms.
  rshunt 1e12 let all eight complete but moved the held VT/2 by 0.3 % (1 pS on every high-impedance node), and
  1e14 left one stop. Fix: the step limit is 0.5 us. All eight CI runs, the power-up runs at the three corners
  and five more (VOC,FBR 0.9 V at ss_cold, 1.1 V at each corner, 0.75 V at tt with 85 C and both supplies high)
  complete, and six of the CI runs again with reltol 2e-4; the held VT/2 moves by under 0.002 % of VOC,FBR and
  the end of the window by under 0.0001 cycle, and a run costs about half as much again. The crossings
  themselves remain, so the planned detectors stay the fix (signoff/pending, whole_circuit_stops).
- **The operating point at ss_cold with VOC,FBR 1.4 V fell back to a transient one.** The FPG's flip and
  Cp-reset level shifts are current mirrors whose diode nodes idle on leakage. Gmin stepping loads those nodes
  and turns the mirrors on, so its path starts with the NVC's reset clamping VP and VN, and the path folded at
  1.9 uS where the clamps let go. Which corner failed moved with the PD change and with nodesets (tt then).
  Fix: the two level-shift outputs are held low through the operating point, as they are at time zero, and the
  operating point converges in the eight CI sample runs and the three power-up runs.

- **First whole-circuit sample 12.6 % high.** The window opened a half cycle early in that design. With the
  sequence and the PD state in the controller, the sample bench at tt gives -1.18 % at 0.75 V and -1.02 % at
  1.4 V, with vpd 7.4 us before and 2.1 us after the VP peak.
- **Measures must not rest on one-shot counts.** The sample and power benches find their windows from the edges
  of vmp.
- **The power-up run cut VDD before the first flip, not inside it.** The deck cuts VDD 2 us after tzc, where the
  PEH current turns, but the zc comes 116 to 126 us later, so in the CI run of ac8d096 VDD was back at full 72 to
  82 us before the first flip at every corner (VOC,FBR 1.2 V, VREC near 2.3 V), and a flip and a Cp reset
  followed with their causes. A copy of that run's deck at tt with the cut 2 us into the flip (vdd_off 0.4227 ms)
  stopped at 0.4354 ms, timestep too small, cause unrecorded. After a cut inside a flip, the flip stops half way
  and no flip, zc or sample follows: the unflipped PEH stays below VREC, so the active diode never conducts
  again, and the harvest stalls until VREC has drained to the PEH's swing; that was seen in a run outside the
  project's benches, not repeated here. Not mended: open in signoff/pending (powerup_cut_in_flip,
  ctrl_restart_window).

## Bias

- **Start-up never finished at ss_cold.** The first start-up used four NMOS followers from vbp, whose body
  effect left the start node at 0.45 V with the core off. The core took 512 us to start at tt and never started
  at ss_cold. With three followers the node stayed at 0.55 V with the core on at ff_hot, so the injector leaked
  65 nA and the core ran at 117 nA. Fix: a diode chain whose tap a copy of the core current grounds once the core
  runs.
- **Injector into vbn too weak.** A follower into vbn lifted it only to 0.3 V, where the cold core grows over
  tens of milliseconds. Fix: the injector sinks current from vbp.
- **Slow start on a slow ramp at -40 C.** Only 0.55 V was left on the chain tap, and start-up took 941 us on the
  10 ms ramp. Fix: the injector was widened to 10u/0.5u, which gives 18 us.

## Active diode (CPAD)

- **Late turn-off with matched sinks.** The comparator turned off 1.2 mV late with 15 uA flowing backwards,
  because the 100 ohm pass device gives only 6 mV at 60 uA. Fix: a +3 mV offset sink and a hysteresis sink.
- **False zc after a turn-on step.** Cp dumped 3.4 nC in a 500 uA burst when the diode turned on, the loop
  undershot, and a detector on the gate fired at 55 uA, so a flip started at peak current. Fix: a 13 mV
  hysteresis step and a detector that does not watch the gate.
- **Early zc at VREC 1.2 V, ss_cold.** The gate loop rings with a 45 us period there, and the comparator output
  dipped below the detector threshold, so zc came 400 us early. Fix: a third common-gate device whose sink is
  1.5 % below the others flags VNVC 0.5 mV below VREC.

- **Reversal flag ahead of the regulation threshold under mismatch.** Four of 20 fixed-seed samples at each
  corner had the flag at or above the threshold, so zc could come while the pass device still conducted. Cause:
  8 um2 devices in weak inversion, a gap sigma near 4.6 mV against a 5.7 mV step. Fix: sinks of 2u/96u and
  common-gate devices of 12u/12u, which give a gap sigma of 0.58 mV and a 3-sigma gap of +2.65 mV at ss_cold
  (own row cpad_threshold_gap).
- **Large common-gate devices slowed the comparator.** With their wells at VNVC, their gate capacitance tied ga
  to VNVC, and zc came 27 us late. Fix: the wells sit at VREC.
- **Switched hysteresis sink kicked the bias by 6 mV.** The long gate coupled the falling source into ib. Fix:
  the switch sits on the drain side.
- **Gate loop with no margin.** cmp and the gate both integrate above a few kHz, and above the zero that the
  NVC's switches put in series with Cp the plant is flat, so the loop's phase stayed near -180 deg from 20 to
  300 kHz: -33.4 deg and -1.0 dB at ss_cold with VREC 1.485 V, gain margins of 1.1 to 1.9 dB at tt and ff_hot
  (cpad_loop, signoff sim, schematic). In the cpad bench at ss_cold, VOC,FBR 0.75 V, the gate swung 1.5 V
  through the last 500 us of each conduction. Fix: a 7.6 fF MIM Miller capacitor across the gate driver: at
  least 47.3 deg and 11.97 dB over 1 to 80 uA at VREC 1.485 and 2.8 V and every corner, a 0.070 V gate swing
  in that cpad run, zc moved by under 1 us and the reverse charge by under 0.1 % at VOC,FBR 0.75, 1.2 and
  1.4 V. Attempts not kept: 1 to 8 pF of Miller capacitance, with or without a series resistor, put the
  crossing at 0.3 to 3 kHz with 30 to 55 deg at 1 uA (30 Mohm in series added a second crossing near 1 MHz),
  and wound up on the 20 nA node while the gate rested at 0 V, so zc came 320 to 445 us after the reversal
  with 4 to 35 nC backwards; 2 pF from ga to VREC gave 69 deg but 1.5 dB; 10 to 50 fF from VNVC to cmp did
  not help; 10 fF and more of Miller capacitance fell under 45 deg at 1 uA and VREC 2.8 V, where the crossing
  moves into the band in which Cp integrates. At VREC 1.2 V, during start-up, ss_cold stays at -14.2 deg
  (open in signoff/pending).
- **A sample-run stop with 6.3 fF.** With the Miller capacitor at 2 x 2 um the sample run at tt, VOC,FBR
  0.75 V, stopped at 3.777 ms as the CPAD's flag set (det and off crossing, then a singular matrix reported at an
  FPG trim inverter). With 1.8, 2.02 and 2.2 um the same deck ran past 4.5 ms. 2.2 um (7.6 fF) was kept for
  its gain margin; the choice moves that stop and mends nothing, and the crossing stays in whole_circuit_stops.
- **Loop bench's operating point at high VREC.** At ss_cold and tt with VREC 2.4 to 2.8 V, gmin and source
  stepping failed on a singular matrix (the Schmitt triggers' inner nodes idle on leakage), and ngspice fell
  back to a transient operating point with VNVC 1.8 V under VREC. Fix: 1 fS from every node to ground in that
  bench, a millionth of the conductance at cmp; where both solved, the margins agreed to 0.1 deg.
- **Timestep too small in the cpad bench at ss_cold.** The bench's lv inverter on zc had no capacitance on its
  output and switched in picoseconds as the Schmitt output crossed. Fix: 2 fF of wire on that node.

## Load gating and test buffer

- **Hysteresis window too wide.** With a 1/12 copy of the bias current pulled from the divider tap, the window
  was 40 to 47.5 mV at tt and ff_hot, above the 44 mV limit. Fix: a 1/14 copy, which gives 29 to 41 mV.
- **The generic Schmitt trigger drew 55 pC a load transition on VDDH.** It crossed for 10 to 15 us as cmp moved
  through its band. Fix: a VDDH Schmitt trigger of its own (burin_hyst_schmitt) with long, narrow rail devices,
  3 to 13 pC.
- **The load chattered with a fast trigger.** The sink, switched at its source, dipped the tap by 5 mV each time
  it opened. Fix: the sink mirror is switched at its gate.
- **PTAT window, masked by comparator lag.** The static sink shift spanned about 1.9 times over the corners,
  hidden by a cold-heavy lag that grew with the VREC ramp (29 to 41 mV, 2.9 mV under the limit at ff_hot). Fix:
  1 um diode units against 8 um mirrors, whose threshold difference cancels most of the PTAT rise, and a
  faster second stage. The window is 31.7 to 36.5 mV at every corner.
- **Timestep too small in 2 of 20 mismatch runs at tt.** The trigger's output node carried 2 fF. Fix: 10 fF on
  every node of its feedback loop; 0 of 60 runs stopped afterwards.
- **Test buffer phase margin 43 degrees at ff_hot.** The bias current there is 1.86 times nominal. Fix: the
  Miller capacitor was raised from 1 pF to 2 pF.

## Benches

- **Timestep too small in the CPAD bench.** An ideal flip switch that opened on coil current stopped the run.
  Fix: a 2 kohm damping resistor and 20 pF across it. A 0 V sense source in the bridge path stopped it again at
  the second flip, and a 1 ohm sense resistor took its place.

## Peak detector and sample-and-hold

- **PD loop oscillated rail to rail near 8 to 10 kHz.** With 100 Mohm of rhigh the resistor's distributed
  capacitance (about 3 pF) added phase lag. The AC check looked stable only because the comparators sat balanced
  at the operating point. Fix: RPD 50 Mohm with CPD 20 pF, 0.4 pF across RPD, Rs 200 kohm and a 1.2 uA tail.
- **Fire comparator chattered at zero slope.** Its kickback into vref is amplified about 50 times at high
  frequency (CPD over the feedback capacitor). Fix: the fire threshold sits 7 mV below vref, with 2 pF on vref.
- **The enable transient armed the detector.** The OTA output started at 0 V and undershot by about 80 mV while
  it settled. Fix: a ready latch (fire and not arm) before arming, the output held low while disabled, and the
  arm threshold 150 mV below vref.
- **75 uA while disabled.** Pulling the output high made a reverse path through the PMOS pair into the mirror.
  Fix: the output is pulled low instead.
- **Operating point failed with the PD off.** The floating diode stack and tail nodes sat in deep subthreshold.
  Fix: vref and the tails are grounded while disabled.
- **First droop run lost 313 mV.** ngspice's default gmin of 1e-12 S on the junctions of H, and the PD left off
  during tracking. Fix: the PD runs as in a real sample, and the droop deck sets gmin to 1e-15.
- **PD latches flipped in a single step at reltol 1e-4.** Fix: the latches moved into the controller's logic,
  and the block benches take vpd from an XSPICE copy of them (benches/pd_latch.spice).
- **Tap-reset release 2.17 us at ss_cold.** Fix: the rppd delay resistor was cut by 11 %, which gives 1.93 us at
  ss_cold and 1.17 us at ff_hot.
- **Bench set-up.** Voltage injection alone was inaccurate above about 1 MHz, because Rs isolates CPD, so the
  loop benches use Tian's method.
- **Arm threshold barely reached at ff_hot with VOC,FBR 0.75 V.** The arm offset is a bias current through an
  rhigh string, so it grows with temperature (192 mV at ff_hot against 150 mV at tt), while the differentiator's
  swing at the lowest VOC,FBR is about 200 mV there. The output crept across the threshold over 100 us. Fix:
  the arm offset is 100 mV at tt, still above the tap-release transient, since the comparators only run once SH
  has closed and the OTA has settled for half a cycle.
- **sh_pd stopped as fire switched at tt, 0.75 V ("trouble with node fire").** The comparator outputs carried
  3 fF. Fix: 20 fF of wire on arm and fire, the route to their Schmitt triggers. The deck then completes at
  every corner at 0.75, 1.1 and 1.4 V.
- **The droop deck stopped as fire switched at tt, 0.75 V ("trouble with node vddh").** Four changes each let
  that run complete (40 fF on the comparator's n1 and o2, no hysteresis, 50 fF on fire, a longer output
  inverter), so the stop is marginal rather than caused by one device. Backward Euler (maxord 1) completed it too,
  but took 26 times as long. 40 fF on n1 and o2 slowed the comparators so far that, in the whole circuit at
  1.4 V, fire missed the short pulse at the Cp reset that sets ready, and the window never closed. Fix: the
  comparators' output inverters have 2 um devices, which gives an edge of tens of ns into the Schmitt trigger.
- **A B-source step in the sh_pd deck stopped ngspice at the enable.** The deck made pd_en for the bench latch by
  comparing pd_en_h with VDDH/2, a step with no edge. Fix: pd_en scales pd_en_h.
- **The second window never closed at 85 C with both supplies high.** At tt and ss with 85 C, VDD 1.32 V, VDDH
  3.6 V and VOC,FBR 1.4 V, a window that starts with the previous sample on M and H stayed open, so the PEH
  stayed open and the harvest stopped. ready was set only by a fire pulse as sh enabled the comparators, with the
  output 9 mV above vfire. As sh rose, SH1 joined the tap to M while the tap reset still held it, and the output
  fell to about 28 mV under vfire within 0.2 us, so no pulse came. At 27 C the tap release lifted the output
  back 19 mV over vfire 10 us later, and at 85 C only 2 mV, which the comparator never reported. Fix: the
  comparators hold arm and fire high while disabled (o2 pulled low), so arm falls only once its comparator has
  found the output above varm, and the controller sets ready on that fall. At tt, 85 C arm falls 0.5 us after sh
  with the output 90 mV above varm. A first version also cut the comparator's sources while disabled with a
  series PMOS; its turn-on kicked the PD's bias and pulled the output 85 mV low, so it was dropped, at the cost
  of 100 nA per comparator for the half cycle between pd_en and sh. The comparators' hysteresis loop then
  stopped the tt run at 6.957 ms as fire regenerated at the peak (n1 and o2 moving in the last steps); the loop
  was removed, since the controller's edge latches take extra edges on arm and fire without harm. The clean-clone
  CI run then stopped the ss_cold sample run with VOC,FBR 0.75 V at 10.5001 ms, 55 us into the second window,
  as arm rose (the arm comparator's n1 and o2 moving in the last steps, its Schmitt trigger next). With arm and
  fire shifted to VDD by two plain inverters in place of the Schmitt triggers, that run and the tt run at 85 C
  complete. Rows sample_end_hot (signoff/burin.toml) and the ctrl bench's windows in which fire stays low from
  sh to the peak hold the case.
