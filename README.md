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

The table below is `spec/table.md` of `make check` (`signoff run signoff/burin.toml`) on commit COMMIT, run in a
fresh clone with an empty HOME. Every figure in it comes from the schematic, simulated as transistors with the
kit's models at the corners tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, -40 C, passives wcs) and ff_hot
(1.32 V, 3.6 V, 85 C, passives bcs). No block is drawn yet, so no figure comes from an extracted layout, and the
real-number model is not written yet. The rows after the controller flow are the project's own. The verdict of
that run was SIGNOFF OPEN: every failing row is listed in `signoff/pending`.

TABLE

The whole-circuit sample and power-up runs (burin_top with the controller as XSPICE gates) give no row value
yet. In that run VERDICT_SAMPLE. Before it, the sample run at ff_hot with VOC,FBR 0.75 V completed with the
window ending 0.470 cycle after its flip and the held VT/2 1.47 % low, and the power-up run (VDD cut inside a
flip) gave no extra event at tt and ff_hot. `doc/notes.md` lists each stop that was found and removed, and
those that remain. The sampling chain alone (`benches/sh_pd.sp`, no row) holds VT/2 within -0.21 to -0.38 % at
every corner for VOC,FBR 0.75, 1.1 and 1.4 V.

### CPU time

CPU_TEXT

## Using the project

You need the machine image that this project is developed on: ngspice 45, Icarus Verilog 13, the IHP SG13G2 PDK
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` is a tool that the project needs and
does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the list of open items in `signoff/pending`.

Run the main job, the whole circuit at the typical corner tracking a step of VOC,FBR from 0.75 to 1.4 V, with a
PNG of VREC against VT in `build/demo/`. It takes over an hour on one core. When the transient stops early, the
plot shows the run up to that point and the target fails:

    make demo

Run the tests (set-up, the controller build, the unit tests and `signoff run` on `signoff/burin.toml`), as CI
does:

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
| tools/ | the trim procedure, the controller's XSPICE netlist writer, the waveform measures and the plots |
| signoff/ | burin.toml, the copy of the locked limits, and pending |
| tests/ | unit tests of the project's own measurements |
| doc/ | design review, design notes |
