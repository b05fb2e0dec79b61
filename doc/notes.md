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
  flip. A 70 ohm freewheel switch across the coil damped it, but the flip bench then stalled ("timestep too
  small", trouble at VDDH) when the switches opened on a short code with 78 % of the peak current left. A coil
  model with part of its loss in the core (2.12 ohm in series and 1 kohm across, still Q 10 at 87 kHz) damped the
  ringing as well, but the flip bench then stalled at ss_cold. Fix: none yet. The flip switches have no freewheel,
  the benches keep the series model of 3.06 ohm, and the flip bench stops each run when vbf falls, before the
  ringing. Whether LA needs a clamp on the chip is open.
- **Flip bench at 74 s a simulation.** A 5 ns print step capped the internal step, and the open coil rang on the
  switch junctions after vbf fell. Fix: a 20 ns step, and the deck stops when vbf falls.

## Whole circuit

- **The whole-circuit transient stops with "timestep too small".** burin_top with its controller stops between
  1.3 us and 6.8 ms into the run, most often at the first conduction of the active diode (2.83 ms in the sample
  bench at tt), with the trouble reported at VDDH or at the VDDH source. Every block bench runs through the same
  events alone, and so do subsets of the top level. What was tried, on the sample bench at tt with VOC,FBR 1.4 V,
  is listed here so that the next attempt starts from it.
  - Options, each failing at about the same point: reltol 1e-3, 5e-4, 1e-5; trtol 1 and 3; gmin 1e-10, 1e-9,
    1e-15; cshunt 1e-16 to 5e-14; rshunt 1e12; itl4 100; KLU; trapezoidal integration; maxord 2; abstol 1e-10
    with vntol 1e-5. A maximum step of 1 us let a reduced top level pass 3 ms, but the full top level stopped at
    2.83 ms with steps of 1, 0.5 and 0.2 us alike.
  - Ideal resistors in place of every rppd and rhigh, an ideal VDDH, and taking out the VNVC clamp or the
    freewheel did not help.
  - The top level without the FPG's zc input, or without the first zc inverter of the CPAD, passed 3 ms, as did
    every subset that left out two of burin_sh, burin_pd and burin_testbuf. The FPG alone passes the same zc
    edges. The trigger is therefore the FPG's kit cells switching on zc while the rest of the top level is
    present, not one device of one block.
  - A start from a DC operating point, in place of the start from initial conditions, fell back to ngspice's
    transient operating point and had not finished after 5 minutes. At ss_cold the flip bench's own operating
    point (NVC, FPG, level shifters, flip switches) fails in the same way, trouble at VDDH, while the FPG alone,
    and the set without the FPG, both solve. Replacing the FPG's kit flip-flops by static NOR and NAND latches
    did not change that.
  Fix: none yet. The whole-circuit rows stay open in signoff/pending, and their runs are capped so that CI stays
  within its time. In CI, 74 of the 126 sample runs had not stalled when they reached their 2.5 minute cap.
- **First whole-circuit sample is wrong.** One uncapped run of the sample bench at tt, VOC,FBR 0.75 V (outside
  CI, 22 CPU-minutes) got through a whole sample before it stalled at 9.1 ms. The window opened at 4.49 ms and
  vpd closed it 0.325 cycle after the Cp reset, well before the VP peak, yet the held VT/2 came out 12.6 % high.
  The same run at 1.4 V stalled at 3.4 ms. Cause: not found yet. The sampling window opened a half cycle earlier
  than the sequence from reset predicts, so the first check is which one-shot started it, then the PD's arming
  and the tap at the release.
- **Power-up one-shot locked the rectifier out.** The FPG fires once as VDD comes up. Started with Cp charged to
  VREC and the reservoir at VT, that flip left the PEH swinging below VREC, so no zc ever came (the case the
  restart window must recover). Fix: the whole-circuit benches start with Cp empty and VREC 6 % below VT, where
  that one-shot flips nothing and the first half cycle reaches VREC.
- **Measures must not rest on one-shot counts.** The power-up one-shot shifts every count of vbf edges, so the
  sample and power benches find their windows from the edges of vmp instead.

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

## Load gating and test buffer

- **Hysteresis window too wide.** With a 1/12 copy of the bias current pulled from the divider tap, the window
  was 40 to 47.5 mV at tt and ff_hot, above the 44 mV limit. Fix: a 1/14 copy, which gives 29 to 41 mV.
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
- **PD latches flipped in a single step at reltol 1e-4.** Fix: the sh_pd and droop decks set reltol 1e-5, and
  5 fF wire loads were added on the latch nodes.
- **Tap-reset release 2.17 us at ss_cold.** Fix: the rppd delay resistor was cut by 11 %, which gives 1.93 us at
  ss_cold and 1.17 us at ff_hot.
- **Bench set-up.** Voltage injection alone was inaccurate above about 1 MHz, because Rs isolates CPD, so the
  loop benches use Tian's method.
