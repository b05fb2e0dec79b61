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
      vp_hi, vn_hi <-- hv inverters on VDD                                     |
                                                                          LOAD o
   burin_fpg (VDD): one-shot vbf, rppd x MIM with a 4-bit trim, skip latched at each start
   burin_ls: VDD to VDDH shifters and the flip-switch drivers
   burin_bias: beta multiplier and start-up, currents to every block
   burin_ctrl (SystemVerilog): skip, vmp, sh, pd_en, load_en, tb_en, tb_sel
   burin_testbuf: H (buffered) or VP onto ATEST in test mode
```

## Results

RESULTS

## Using the project

You need the machine image that this project is developed on: ngspice 45, Icarus Verilog 13, the IHP SG13G2 PDK
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` is a tool that the project needs and
does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the list of open items in `signoff/pending`.

Run the main job, the whole circuit at the typical corner tracking a step of VOC,FBR from 0.75 to 1.4 V, with a
PNG of VREC against VT in `build/demo/`:

    make demo

Run the tests (set-up, the controller build, the unit tests and `signoff run` on `signoff/burin.toml`), as CI
does:

    make check

Both commands install the Python packages of `requirements.txt` first.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block and burin_top.spice, the level that joins them |
| rtl/, tb/ | the controller and its Icarus testbench |
| benches/ | ngspice decks, the flip command bench and the whole-circuit environment |
| tools/ | the trim procedure and the plots |
| signoff/ | burin.toml, the copy of the locked limits, and pending |
| tests/ | unit tests of the project's own measurements |
| doc/ | design review, design notes |
