burin design review
===================

The plan was reviewed before design work by readers who had only the specification and the plan. Each finding
below was shown with a concrete failing case. The second table holds the cases of a later review of the same
plan. "Covered by" names the bench, row or run that exercises the case, or says that none does yet and why.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, VOC,FBR 1.4 V, test mode. H is reset and tracks VP/2 from 0 in every sample, so the comparator sees
       VREC/2 above H and closes SWEX for about 3 ms while the rectifier is open. VREC falls from 2.8 to 2.0 V
       at each sample.
     - Blocks regulation and tracking
     - The controller output load_en is low through vmp and until the first valid sample after reset. burin_hyst
       closes SWEX only while vex and load_en are both high.
     - ctrl bench (load enabled inside a window is a failure), system (mppt_regulation), track
       (mppt_track_typical)
   * - R2
     - ff_hot, VOC,FBR 1.4 V. The flip after vpd takes VP from 2.8 V to 0 while the tap floats, so the tap goes
       to -0.93 V, SH1 and the tap reset conduct and SH2 sees VOC across it.
     - Blocks hold_droop and vt_error
     - The tap reset is closed whenever sh is low, and closes after SH1 opens and before the flip. A follower of
       H drives M through the hold.
     - droop (VP moved through a flip), follower_loop (follower_phase_margin), sample (hold spans the flip)
   * - R3
     - The worst-corner error terms summed to 2.56 %, droop was missing, and a PD allowed to fire 270 us late
       alone lowers the held value by 1.6 %.
     - Blocks vt_error at ff_hot and 0.75 V
     - Signed error budget with a 2 % target. The PD fires within 50 us of the peak (RPD CPD near 1 ms). Droop
       target 3 mV.
     - sample (vt_error, vt_error_mismatch), droop, sh_pd (PD delay)
   * - R4
     - Cp discharges through the reset switches with a 1.8 us time constant, so 5.76 us leaves 4.1 % of VREC.
       A tap released with the reset records that step, and VT/2 comes out about 2 % low.
     - Blocks vt_error
     - The tap reset opens 1 to 2 us after the Cp reset ends, so the divider measures the rise of VP from where
       the reset left it.
     - sample (vt_error); sh_pd prints the tap at the release
   * - R5
     - The CPU budget summed to about 268 CPU-minutes against 240.
     - Loses the 30-minute aim
     - One model run a corner, faults off the mismatch row, the analog configuration counted.
     - CPU minutes of each bench, recorded in the README with the run
   * - R6
     - VDDH 3.0 V, VREC = VNVC = 0, VOC,FBR 0.75 V. With NVC wells at VDDH no PMOS conducts and no body diode
       leads to VNVC, so the rectifier never starts.
     - Blocks start-up at every corner
     - NVC PMOS wells at max(VP, VN, VNVC). The active-diode well at VREC, so its body diode rectifies until
       the comparator works.
     - No row yet. A recorded run from VREC = 0 at each corner is open in signoff/pending.
   * - R7
     - VREC 2.4 V, the vibration stops for longer than Rp Cp and returns at VOC,FBR 1.2 V. No conduction, zc,
       flip or sample follows for about 28 s. If vibration stops inside vmp, vpd never comes.
     - Blocks operation after any stop
     - A restart window at the next rising VP when a cycle passes with no zc, and an end of vmp when vp_hi
       falls before vpd.
     - Not built yet. The restart window is open in signoff/pending.
   * - R8
     - The controller was clocked only by zc, which is masked through vmp, so skip had no edge to fall on.
     - Blocks vt_error and regulation
     - The FPG latches skip at each start. skip changes only on the falling edge of vbf, and the first sample
       follows the first flip that leaves VN high after reset or TEST entry.
     - ctrl bench (skip changing while vbf is high is a failure; reset inside a window), sample
   * - R9
     - ss_cold, VOC,FBR 0.75 V. Nothing ordered SH2 opening against the flip at vpd. An SH2 lag of 175 ns
       costs 0.44 %.
     - Loses margin on vt_error
     - The FPG starts the flip about 1 us after sh falls, not from vpd.
     - sample at ss_cold (vt_error)
   * - R10
     - The OTA's inverting input floated while the PD was off and took at least 0.14 ms to settle, which
       coupled about 70 mV into the tap.
     - Blocks vt_error
     - pd_en rises with skip, half a cycle ahead of the window.
     - ctrl bench (PD enabled less than half a cycle before a window is a failure), sample, power

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or state
     - Covered by
   * - S1
     - VOC,FBR 1.4 V, H 1.4 V, VREC 2.8 V. The vibration stops and returns at 0.75 V. A restart flip at the
       VP peak (at most 1.5 V) leaves the next half cycle at 2.48 V, below VREC, so no zc follows, and no
       restart window may update H. Only the divider drains VREC.
     - Blocks operation after a stop
     - Not built yet. The restart window must close SWEX regardless of H when no zc follows a restart flip,
       repeat until zc returns, and then sample at once.
     - Open in signoff/pending with the restart window
   * - S2
     - At the sampling zc VN is at VREC and VP at 0. Grounding both ends of Cp drives VP to about -1.4 V with
       equal switches, so the substrate carries tens of milliamperes at every sample.
     - Latch-up hazard; no locked row sees it
     - S5 shorts Cp from VN to VP while S3 holds VP at ground, so VN falls to 0 and neither terminal goes
       below ground. S4 grounds VN only after the reset ends.
     - nvc bench, rows nvc_reset_vp_min and nvc_reset_vn_min (each at least -0.3 V)
   * - S3
     - The FPG latched skip on the same zc edge on which the controller changed it. A 10 ns skew between the
       two paths would make the FPG omit the first flip and then flip during the reset.
     - Blocks sampling; simulation with ideal delays hides it
     - skip changes only on the falling edge of vbf, both when raised and when cleared, and the FPG latches it
       at its start.
     - ctrl bench (skip changing while vbf is high is a failure)

Review at the first landing
---------------------------

The landed tree was run whole from a clean clone and its whole-circuit decks were rerun with every node saved
around each stop. The table holds the findings of that review (R11 to R16), of the review of the changes made
for them (R17 to R21), and of the review of the logic partition that followed (R22 to R25).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or state
     - Covered by
   * - R11
     - 120 runs of the 17.2 ms whole-circuit sample deck for the mismatch row: 3,873 equations at 3.6 ms a
       Newton load, so a 1 us step cap alone costs over 5 CPU-minutes a run, 10 CPU-hours for the row.
     - Loses the 30-minute aim, blocks vt_error_mismatch
     - The mismatch row runs on the sample_chain bench (the blocks whose mismatch moves the held value).
       Whole-circuit benches start near their event with no step cap.
     - CPU minutes of each bench in the README, from the CI run
   * - R12
     - The FPG's busy flip-flop came up set at power-up and fired a flip with Cp empty, leaving LA and LB at
       -0.25 V; 60 of 120 mismatch runs stopped there.
     - Blocks every whole-circuit row
     - The one-shot state is logic in the controller, cleared by the FPG's power-on reset (por_n).
     - powerup (extra_events, VDD cycled before the first flip), every whole-circuit bench; the cut inside a
       flip is open in signoff/pending
   * - R13
     - The transients stopped at the active diode's first turn-on, where a kit flip-flop in the FPG set with
       no clock edge, and later at flip starts.
     - Blocks every whole-circuit row
     - The busy and skip flip-flops and the PD's ready, armed and hit latches are in rtl/burin_ctrl.sv. The
       FPG gives tdone and wend, each through a Schmitt trigger, and the PD gives arm and fire through two
       inverters each. trtol stays at ngspice's 1 with the controller present.
     - sample, system, track, power at every corner; extra_events
   * - R14
     - The flip bench stopped as vbf fell, so the opening was never simulated; in the whole circuit LA rang to
       3.7 V and VP dipped to -0.5 V after every flip.
     - Substrate-injection hazard; costs steps
     - A coil switch takes the residual and holds LA and LB. The bench coil has core loss and
       self-capacitance. The flip bench runs 20 us past the opening.
     - flip (own rows flip_v_min and flip_v_over)
   * - R15
     - The DC operating point of burin_top failed with NaN at every node. The held node H has no DC path once
       SH2 is open.
     - No consistent start for any bench
     - Benches start from the operating point with RST_N low; the state of CREC and H is given as an
       initial condition of that operating point, and VP and VN follow from the PEH current through the
       active diode. The whole-circuit benches solve with KLU, abstol 0.1 nA and one analog operating point
       before the controller's events, and the idle test buffer holds its tail and mirror diode at VDDH, which
       the operating point at ss_cold with VOC,FBR 1.4 V needed. The power-up and power decks set .nodeset on
       the Schmitt triggers' internal nodes, the only bistable nodes left in the analog matrix. The droop and
       sh_pd decks set H by .ic, and cpad_gap solves with KLU.
     - tools/waves.py refuses a whole-circuit run whose log shows "Transient op" or a stop, and reads the log of
       every plain block deck (waves.py log); flip.py does the same for its decks
   * - R16
     - The first whole-circuit sample came out 12.6 % high, with vpd 0.325 cycle after the reset.
     - Blocks vt_error and every regulation row
     - With the one-shot and PD state in the controller, the window opens at the Cp reset that follows the
       request, and the sample at tt comes out within -1.2 %.
     - sample (t_pd_us, vp_release_mv, tap_release_mv, h_vpd_err_pct, vt_err_pct)
   * - R17
     - The CPAD's reversal flag sat 3.5 mV below its regulation threshold with a sigma near 4 mV, so at
       +1 sigma zc came 0.9 ms early and the held VT/2 was near -18 %.
     - Blocks vt_error_mismatch
     - The two thresholds are set at least 3 sigma apart. sample_chain holds the CPAD and its zc path.
     - sample_chain (vt_error_mismatch), cpad bench with fixed-seed mismatch
   * - R18
     - RST_N falling 2.9 us into a flip ended VBF at the coil's peak current.
     - Latch-up hazard at any reset
     - RST_N only blocks new starts; busy and the skip copy clear on the timer or the power-on reset.
     - ctrl bench (RST_N inside a flip and inside a Cp reset)
   * - R19
     - A hold switch on LA and LB with a break-before-make gap gave the residual current no path.
     - Keeps the substrate injection of R14
     - The coil switch closes before S1 and S2 open, then holds LA and LB.
     - flip (flip_v_min, flip_v_over)
   * - R20
     - A sample bench started from the RST_N-low operating point ended before its sample.
     - sample_end and vt_error get no value
     - The sample bench starts before the VP-high zc that raises the request and runs about 10 ms.
     - sample at every corner
   * - R21
     - The CPU table summed to at least 225 CPU-minutes, 31 to 33 minutes of CI.
     - Loses the 30-minute aim
     - A budget of 200 CPU-minutes, with the sampling chain measured before the table is trusted.
     - CPU minutes of each bench and the CI time in the README
   * - R22
     - RST_N falling 0.9 us into the sampling Cp reset cleared skip and turned the reset into a partial flip.
     - Latch-up hazard and a flip with no zc
     - The skip copy changes only at a start or on the power-on reset.
     - ctrl bench (skip changing while vbf is high, RST_N inside a Cp reset)
   * - R23
     - Icarus sees a reset held low from time zero as no edge, so the registers stayed X and no sample came.
     - Blocks every whole-circuit row
     - The controller takes por_n from the FPG. In the whole-circuit benches it runs as XSPICE gates whose
       flip-flops start cleared and see por_n and RST_N low from the operating point. The Icarus simulation
       top (benches/burin_ctrl_sim.sv) pulses both resets in the first nanoseconds, standing for the power-on
       reset before the bench's time zero.
     - ctrl_reset (both resets low from time zero), powerup, every whole-circuit bench
   * - R24
     - A restart window kept sh low, so the delayed sh edge never came and no flip followed.
     - Blocks the recovery of R7
     - The flip at the peak starts on wend, the end of a window delayed by the FPG, only after a window that
       ended on vpd.
     - ctrl bench (wend edges without a peak start nothing); the restart window itself is open
   * - R25
     - The flow's constraints clocked only zc, so the slack rows could not fail.
     - Slack rows pass unchecked
     - Open with the flow. flip and rst are decoded in the FPG from a delayed copy of vbf.
     - Open in signoff/pending (flow)
   * - H1
     - tt and ss, 85 C, supplies high, VOC,FBR 1.4 V, sample held on M: no fire pulse at the enable, so the
       window never closed.
     - Harvest stops
     - ready is set as arm falls, arm and fire high while disabled.
     - sample_end_hot, ctrl bench
   * - H2
     - ss_cold, VREC 1.485 V, 5 uA: the active diode's gate loop crosses 0 dB at 118 kHz with -33 deg
       margin, and the gate oscillates.
     - No stability shown
     - 7.6 fF Miller capacitor across the gate driver.
     - cpad_loop (cpad_phase_margin, cpad_gain_margin)
   * - H3
     - Flip ending a VN-high half cycle, divider on VP: VN crosses 0 V before VP reaches a threshold, so VN
       and LB fall below ground on a drain junction.
     - Substrate injection
     - None yet.
     - Open in signoff/pending (flip_v_min_vn_high)

Review of the planned crossing change
-------------------------------------

Whole-circuit stops gather where a transistor Schmitt trigger regenerates from a slow input (doc/notes.md). The
planned change replaces every trigger ahead of the controller, and the load-gating trigger, by two monotonic
detectors at an upper and a lower threshold, with the hysteresis held by a set-reset element in the
controller. The change was reviewed against the specification alone, with detectors sized to the present
thresholds at tt (upper NMOS 0.35/100 um and PMOS 40/0.45 um, lower NMOS 10/0.45 um and PMOS 0.35/40 um). It
is not built, so no row covers these cases yet. The window stayed positive at every corner (0.26 V at ss_cold,
0.47 V at tt, 0.79 V at ff_hot), set and reset never overlapped on a monotonic edge, and the late zc, window
end and fire edges cost less than 1e-5 of VT or of the harvest.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - A detector sets its threshold with a weak device that also drives its slow edge. Timer done through the
       upper detector takes 599 ns at tt, 1804 ns at ss_cold and 330 ns at ff_hot. A die trimmed at 27 C then
       runs 994 ns long at ss_cold, a pulse error of 17 %, so 52 % of the peak current is left at the opening.
     - Blocks flip_residual at ss_cold
     - Timer done is already a fast comparator edge and reaches the controller through a plain inverter pair
       (2 to 4 ns). The delay from the comparator to the fall of VBF and its drift from 27 C join the flip
       budget.
     - Planned: the flip bench prints that delay at every corner
   * - R27
     - A cross-coupled NOR pair is a combinational loop, which fails the flow. An always_latch maps to a
       transparent latch whose data changes 137 ps before its gate closes, so a rising crossing reads high at
       the lower threshold on the chip while the RTL reads low. A flip-flop clocked by the upper detector stays
       unknown when the node starts below the lower threshold at time zero.
     - Hysteresis lost on the chip, or ctrl_reset and the slack rows fail
     - One kit latch cell a crossing (sg13g2_dlhrq_1, D high, gate from the upper detector, reset from the lower
       one), kept through synthesis, with a clock declared on each upper detector and recovery and removal set
       from their physical separation.
     - Planned: the flow's loop and endpoint checks, a gate-level Icarus run with the flow's delays, and the
       reset test with each node held outside its window from time zero
   * - R28
     - RST_N held low from 5.5 to 8.6 us into a flip at VOC,FBR 1.4 V. If RST_N clears the crossing elements,
       timer done is lost, the one-shot does not end on its timer, and S1 and S2 either stay closed until the next
       power cycle or open at the peak of the return swing (52 mA).
     - Harvest stops, or the latch-up hazard of R18 returns
     - The crossing elements are on neither reset. Each follows only its own detectors.
     - Planned: a controller bench case with RST_N low across the timer end, and a recorded whole-circuit run
   * - R29
     - Load-gating detectors on VDDH wired straight to the controller put 3.0 to 3.6 V on the gates of LV cells.
     - Gate-oxide overstress at every corner
     - These detectors run on VDD; their hv gates take the VDDH comparator's output, and vex is combined with
       load_en in the controller and shifted once.
     - Planned: the system bench prints the highest voltage on every controller input at ff_hot
