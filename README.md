# burin

burin is a piezoelectric-harvester interface IP on IHP SG13G2 for self-powered condition monitors on motors and
pumps. It is a parallel-SSHI (P-SSHI) rectifier with fractional-open-circuit MPPT. The PEH is opened for half a
vibration cycle by switching off the negative-voltage converter (NVC), Cp is reset at the flip with VN grounded,
and the peak of VP, twice VOC,FBR, is held as the tracking target VT. A hysteresis comparator then gates the load
so that the reservoir voltage VREC stays at VT.

Everything but the flip timing runs on sg13_hv devices from VDDH (3.0 to 3.6 V). The flip-pulse generator and the
controller run from VDD (1.08 to 1.32 V).

```
           VP o---+------------+-----------------+------------------------------------+
  PEH             |            |                 |  Ca  (burin_sh, 2:1 MIM divider)   |
 Ip Cp Rp       S1 TG       +--+----+            +--||--+-- tap --+-- burin_pd: CPD, OTA, RPD,
                  |         | NVC   |        tap reset ==  Cb    |   arm-and-fire comparator -> vpd
           LA o---+         | S3 S4 |                      SH1 -- M -- SH2 -- H  (VT/2 on CH2)
      56 uH coil            | S5    |                             ^ follower of H
           LB o---+         | wells +--- VNVC --[active diode]--+----- VREC o--- CREC
                S2 TG       +--+----+                            |          |
           VN o---+------------+          zc <-- burin_cpad      | VREC/2 --> CPHYS <-- H
                  |                                              +-- SWEX <-- vex and load_en
      vp_hi, vn_hi <-- Schmitt triggers on VDD                                    |
                                                                          LOAD o
   burin_fpg (VDD): flip timer, rppd x MIM with a 4-bit trim, tdone, wend and the power-on reset
   burin_ls: VDD to VDDH shifters, the flip-switch drivers and the coil switch drive
   burin_bias: beta multiplier and start-up, currents to every block
   burin_ctrl (SystemVerilog): one-shot, skip, PD latches, vmp, sh, pd_en, load_en, tb_en, tb_sel
   burin_testbuf: H (buffered) or VP onto ATEST in test mode
```

## Results

The table below is `spec/table.md` of `make check` (`signoff run signoff/burin.toml`) on commit e7a4db2, run in a
fresh clone with an empty HOME. Every figure in it comes from the schematic, simulated as transistors with the
kit's models at the corners tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, -40 C, passives wcs) and ff_hot
(1.32 V, 3.6 V, 85 C, passives bcs). The sampling row at 85 C runs typical and slow transistors (tt and ss_cold with
their passives) at 85 C with VDD 1.32 V and VDDH 3.6 V. No block is drawn yet, so no figure comes from an extracted
layout, and the real-number model is not written yet. The rows after the controller flow are the project's own. The
verdict of that run was SIGNOFF OPEN: every failing row is listed in `signoff/pending`. One status differs from
that table, that of the lowest terminal voltage through a flip: signoff judges the row on the one flip that its
bench runs.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| sampling pulse ends after the flip that starts it, in vibration cycles (fp 150 Hz), transistors | at most 0.6 | 0.4852 | cycles | ss_cold voc=1.4 | 0.47006 | 0.4852 | met on the schematic |
| stretch: sampling within 0.55 cycle | at most 0.55 | 0.4852 | cycles | ss_cold voc=1.4 | 0.47006 | 0.4852 | met on the schematic (stretch) |
| held VT/2 at the end of the hold against VOC,FBR, no offset trim, transistors | at least -3, at most 3 | -1.4586 | % | ff_hot voc=0.75 | -1.4586 | -1.0587 | met on the schematic |
| held VT/2 against VOC,FBR at 3-sigma mismatch (fixed seeds), transistors | at least -5, at most 5 |  | % |  |  |  | not measured |
| coil current when the flip pulse ends, with the 27 C trim code, transistors | at most 20 | 6.46 | % of peak | tt voc=1.4 | 0.84 | 6.46 | met on the schematic |
| flipping efficiency \|V after\| / \|V before\|, with the 27 C trim code, transistors | at least 0.6 | 0.6696 |  | ss_cold voc=1.4 | 0.6696 | 0.7271 | met on the schematic |
| droop of the held VT/2 over 860 ms at 85 C (judged on the extracted layout once it is drawn) | at most 8 | 2.053 | mV | tt temp=85 voc=1.4 | 0.0178 | 2.053 | met on the schematic |
| VREC hysteresis window of the load-gating comparator (34 +- 10 mV), transistors | at least 24, at most 44 | 36.131 | mV | ff_hot voc=1.4 | 32.305 | 36.131 | met on the schematic |
| control power from block currents weighted by duty, fMP 1/64, VOC,FBR 1.2 V | at most 2 |  | uW |  |  |  | not measured |
| harvested power over that with VREC held ideally at VT = 2 VOC,FBR, fMP 1/64, worst over VOC,FBR 0.75 to 1.4 V, model | at least 95 |  | % |  |  |  | not measured |
| \|VREC of the model - VREC of the transistors\| / VREC, same conditions, test mode, worst of VOC,FBR 0.75 and 1.4 V | at most 2 |  | % |  |  |  | not measured |
| stretch: PCE, (load power - control power) / the rectifier's maximum power at the measured flip, worst over VOC,FBR 0.75 to 1.4 V, model | at least 95 |  | % |  |  |  | not measured (stretch) |
| whole circuit: VREC against the new VT = 2 VOC,FBR after VOC,FBR steps from 0.75 to 1.4 V, transistors | at least -5, at most 5 |  | % |  |  |  | not measured |
| whole circuit: mean VREC against VT = 2 VOC,FBR with the load gated, transistors | at least -5, at most 5 |  | % |  |  |  | not measured |
| phase margin of the peak detector's OTA-RC differentiator loop | at least 45 | 125.73 | deg | ff_hot | 125.73 | 141.54 | met on the schematic |
| phase margin of the hold follower that drives the T-switch's middle node | at least 45 | 90.252 | deg | ss_cold | 90.252 | 90.266 | met on the schematic |
| phase margin of the analog test buffer driving its pad load | at least 45 | 56.757 | deg | ff_hot | 56.757 | 78.483 | met on the schematic |
| beta-multiplier bias: from VDDh at 90% to IREF within 10% of its final value, fast and slow supply ramps | at most 1000 | 17.746 | us | ss_cold ramp_us=10 | 0 | 17.746 | met on the schematic |
| self-checking bench of the controller around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed controller at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed controller at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing and DRC violations of the routed controller | at most 0 |  |  |  |  |  | not measured |
| sampling pulse ends after the flip that starts it, previous sample held on M and H, 85 C, VDD 1.32 V, VDDH 3.6 V, transistors | at most 0.6 | 0.48228 | cycles | ss_cold temp=85 vdd=1.32 vddh=3.6 voc=1.4 | 0.48074 | 0.48228 | met on the schematic |
| lowest VP through the Cp reset and the following 3 us, NVC with its level shifters and flip switches, transistors | at least -0.3 | -0.0047142 | V | ss_cold voc=0.75 | -0.0047142 | -0.0025201 | met on the schematic |
| lowest VN through the Cp reset and the following 3 us, NVC with its level shifters and flip switches, transistors | at least -0.3 | -0.0046817 | V | ss_cold voc=0.75 | -0.0046817 | -0.0018725 | met on the schematic |
| lowest of VP, VN, LA and LB through a flip with the 27 C code, its opening and the 20 us after, transistors | at least -0.3 | -0.1263 | V | ff_hot voc=1.4 | -0.1263 | -0.0913 | fails on the flip that ends a VN-high half cycle (signoff/pending); the figures cover only the flip that ends a VP-high half cycle |
| highest of VP, VN, LA and LB above VDDH through a flip with the 27 C code, its opening and the 20 us after, transistors | at most 0.3 | -0.194 | V | ss_cold voc=1.4 | -2.0765 | -0.194 | met on the schematic |
| one-shots, flips, Cp resets and samples with no cause in the sample run, transistors | at most 0 | 0 |  | tt voc=0.75 | 0 | 0 | met on the schematic |
| one-shots, flips, Cp resets and samples with no cause after VDD is cut as the PEH current turns, before the first flip, and restored, transistors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| power-on reset held after VDD reaches 90 % on a 10 us ramp from 0 V, FPG, transistors | at least 2 | 13.936 | us | ff_hot ramp_us=10 | 13.936 | 44.37 | met on the schematic |
| power-on reset held after VDD reaches 90 % on a second 10 us ramp, after a 10 us fall and 1 ms at 0 V, FPG, transistors | at least 2 | 13.178 | us | ff_hot ramp_us=10 | 13.178 | 17.551 | met on the schematic |
| VDD at the release of the power-on reset on a 10 ms ramp from 0 V, FPG, transistors | at least 0.45 | 0.50419 | V | ff_hot ramp_us=10000 | 0.50419 | 0.76344 | met on the schematic |
| regulation threshold minus reversal-flag threshold of the active diode, mean less 3 sigma (fixed seeds), transistors | at least 0 | 3.2298 | mV | ss_cold, 3sigma of 20 samples | 3.2298 | 8.0531 | met on the schematic |
| phase margin of the active diode's gate loop, least over 1 to 80 uA from the PEH, VREC held, transistors | at least 45 | 47.342 | deg | ss_cold vrec=2.8 | 47.342 | 74.363 | met on the schematic |
| gain margin of the active diode's gate loop, least over 1 to 80 uA from the PEH, VREC held, transistors | at least 10 | 11.966 | dB | ss_cold vrec=1.485 | 11.966 | 31.768 | met on the schematic |

The sample rows come from the whole circuit, burin_top with the controller as XSPICE gates, run from before the zc
that raises the sample request to the next sample's Cp reset, about 10.6 ms. The power-up run cuts VDD as the PEH
current turns, before the first flip, so no cut inside a flip is judged yet (signoff/pending, powerup_cut_in_flip).
Both give no one-shot, flip, Cp reset or sample without its cause at any corner. After a cut inside a flip no
flip follows, because the unflipped PEH stays below VREC, so the harvest stalls until the restart window (open in
signoff/pending) is built. Every bench starts from a solved DC operating point: `tools/waves.py` reads the log of
each whole-circuit run and of each plain block deck (`tools/loop.py` that of the active diode's loop bench), and
fails the run on a fallback to ngspice's transient operating point or on a stop. The whole-circuit benches solve
with KLU, abstol 0.1 nA and a 0.5 us step limit (`benches/peh_env.spice`), and the active diode's loop bench with
1 fS from every node to ground; `doc/notes.md` gives the reason for each and what is known of the stops that remain.

Outside CI, on the schematic:

- Regulation, `signoff sim benches/whole.toml system` on the tree of commit 043120b (30.3 ms runs with the load
  gated): the mean VREC stood 1.11 % under VT at tt with VOC,FBR 0.75 V, 1.55 % under at ss_cold with 0.75 V and
  1.14 % under at ss_cold with 1.4 V, with no event out of its cause. The runs at tt with 1.4 V and at ff_hot
  stopped at 26.97, 29.36 and 20.05 ms.
- Control power at tt: `signoff sim benches/whole.toml power` on the tree of commit ea1db59 stopped at 3.754 ms.
  A copy of the deck of commit 995cfed with the step limit at 0.9 us ran to the end with no event out of its
  cause and gave 0.652 uW (0.512 uW between samples and 59.5 nJ a sample at fMP 1/64), against the
  specification's 2 uW. That figure comes from a changed step, not from the deck, so the row stays open.
- Tracking, `signoff sim benches/whole.toml track` on the tree of commit 76a1d45 at tt: the run stopped at
  23.7 ms of 133, and copies with a 0.9 us and a 1.1 us step limit stopped at 9.655 ms. No tracking figure
  exists yet.

These rows need runs that complete from the deck as it stands, so they stay in `signoff/pending` with the
sampling chain's mismatch runs.

### CPU time

The run took 8.8 minutes on 8 cores and 58.8 CPU-minutes (wall and user time of the whole `.ci/run`, measured
with `/usr/bin/time`). The minutes below are the time of each bench's runs, from each run's command file to its
last output file in its run folder, summed over the runs.

| bench | runs | minutes |
|---|---|---|
| sample | 8 | 30.8 |
| flip | 6 | 15.5 |
| powerup | 3 | 4.9 |
| cpad_gap | 60 | 1.8 |
| droop | 6 | 1.7 |
| cpad_loop | 6 | 1.3 |
| hyst | 6 | 1.0 |
| startup, por, nvc | 18 | 1.8 |
| pd_loop, follower_loop, testbuf_loop | 9 | 0.2 |
| ctrl | 1 | under 0.1 |

In the sample deck at tt (tree of commit 76a1d45, schematic) the first 3 ms cost 112 CPU-seconds at the 1 us
step with VOC,FBR 1.4 V, 94 of them in device evaluation. With a 20 us limit the same 3 ms cost 78 to 95
CPU-seconds and two of six runs stopped, and a flip took 1,452 of the 2,129 accepted time steps (VOC,FBR 0.75 V),
most of them in the edges of the level shifters and the flip-switch drivers. The events, not the step limit,
set most of the cost, which is why the regulation (30 ms), tracking (133 ms) and power (20 ms) runs and the 120
mismatch runs of the sampling chain are outside CI.

## Using the project

You need the machine image that this project is developed on: ngspice 45, Icarus Verilog 13, the IHP SG13G2 PDK
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` is a tool that the project needs and
does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the list of open items in `signoff/pending`.

Run the main job, the whole circuit at the typical corner tracking a step of VOC,FBR from 0.75 to 1.4 V, with a
PNG of VREC against VT in `build/demo/`. It takes about three hours on one core at the 0.5 us step limit that
the whole-circuit benches use. When the transient stops early, the plot shows the run up to that point and the
target fails:

    make demo

Run the tests (set-up, the list of open items, the controller build, the unit tests and `signoff run` on
`signoff/burin.toml`), as CI does:

    make check

The regulation, control-power and sampling-chain mismatch runs are too long for CI. `make whole` runs them from
`benches/whole.toml` with `signoff sim`, which judges their rows but gives no verdict.

Both commands install the Python packages of `requirements.txt` first.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block and burin_top.spice, the level that joins them |
| rtl/, tb/ | the controller and its Icarus testbench |
| benches/ | ngspice decks, the flip command bench, the whole-circuit environment and whole.toml for the long runs |
| tools/ | the trim procedure, the controller's XSPICE netlist writer, the waveform and loop-margin measures and the plots |
| signoff/ | burin.toml, the copy of the locked limits, and pending |
| tests/ | unit tests of the project's own measurements, with their input files in tests/cases/ |
| doc/ | design review, design notes |
