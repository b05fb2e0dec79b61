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
