#!/usr/bin/env python3
# burin flip bench

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import trim  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD = 1.2
TRIM_VDDH = 3.3

# zc at 0.3 us, the longest pulse near 9.2 us, then 20 us with the switches open
# The edges set the time step. A cap of 200 ns keeps ngspice from stepping into the comparator and
# trigger edges from far away, where a step of 500 ns once stopped it.
TSTOP = "30u"
STEP = "200n"
FIGURES = ("eta", "i_end_pct", "tbf", "vp_min", "vn_min", "la_min", "lb_min",
           "vp_over", "vn_over", "la_over", "lb_over")

CIRCUIT = """
* Where VP crosses VN mid-flip, neither NVC NMOS conducts and the PEH, the coil and the NVC well float
* together, so every node gets 100 Tohm to ground (0.03 pA) as a DC path for the solver.
.option rshunt=1e14
.param voc={voc}
.param ip={{2*3.14159265*150*60n*voc}}

* supplies through 1 ohm and 100 nF
vvddh vddh_src 0 {{vddh}}
rvddh vddh_src vddh 1
cvddh vddh 0 100n
vvdd vdd_src 0 {{vdd}}
rvdd vdd_src vdd 1
cvdd vdd 0 100n

* controller stand-in: the one-shot's busy flip-flop, set by one zc and cleared by tdone
* Native XSPICE gates, because d_cosim cannot step back when ngspice rejects a time step after an
* edge and then reports a time reversal.
.model ctl_in adc_bridge(in_low={{0.5*vdd-0.01}} in_high={{0.5*vdd+0.01}} rise_delay=0.5n fall_delay=0.5n)
.model ctl_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise=0.2n t_fall=0.2n)
.model ctl_ff d_dff(clk_delay=0.5n set_delay=0.5n reset_delay=0.5n ic=0)
.model ctl_high d_pullup(load=0)
aone d_one ctl_high
ain [zc tdone] [d_zc d_tdone] ctl_in
abusy d_one d_zc NULL d_tdone d_busy d_busyn ctl_ff
aout [d_busy] [a_vbf] ctl_out
xbvbf vbf a_vbf vdd 0 sg13g2_buf_1

* flip path
xnvc vp vn vnvc off_h off_hb rst_h vddh vdd 0 vp_hi vn_hi burin_nvc
xfpg vdd 0 vbf skip vmp trim0 trim1 trim2 trim3 flip rst tdone wend por_n burin_fpg
xls vdd vddh 0 flip rst vmp sh pd_en load_en tb_en tb_sel gn gp rst_h off_h
+ off_hb sh_h sh_hb pd_en_h pd_en_hb load_en_h load_en_hb tb_en_h tb_en_hb tb_sel_h tb_sel_hb gc gh burin_ls
xflip vp vn la lb gn gp vddh 0 gc gh burin_flipsw

* coil, 56 uH with Q 10 at 87 kHz: winding 2.12 ohm, core loss 1 kohm, self-capacitance 3 pF
lcoil la lmid 56u
rcore la lmid 1k
rcoil lmid lsense 2.12
vil lsense lb 0
ccoil la lb 3p

* PEH at the zc that ends a VP-high half cycle, VREC across Cp with VN at 0
ipeh vp vn sin(0 {{ip}} 150 0.3u 0 0)
cpeh vp vn 60n
rpeh vp vn 5meg
.ic v(vp)={{2*voc}} v(vn)=0 v(vnvc)={{2*voc}}

* active diode off, its drain junction and comparator input on VNVC
cnvc vnvc 0 0.5p

* logic pins through 1 kohm with 5 ns edges
vzc zc_src 0 pwl(0 0 0.3u 0 0.305u {{vdd}})
rzc zc_src zc 1k
vt0 t0_src 0 {trim0}
rt0 t0_src trim0 1k
vt1 t1_src 0 {trim1}
rt1 t1_src trim1 1k
vt2 t2_src 0 {trim2}
rt2 t2_src trim2 1k
vt3 t3_src 0 {trim3}
rt3 t3_src trim3 1k
rskip skip 0 1k
rvmp vmp 0 1k
rsh sh 0 1k
rpd pd_en 0 1k
rload load_en 0 1k
rtbe tb_en 0 1k
rtbs tb_sel 0 1k

* loads: the PD and hold inputs on the level-shifted enables
csh1 sh_h 0 50f
csh2 sh_hb 0 50f
cpd1 pd_en_h 0 50f
cpd2 pd_en_hb 0 50f
cld1 load_en_h 0 50f
cld2 load_en_hb 0 50f
ctb1 tb_en_h 0 50f
ctb2 tb_en_hb 0 50f
ctb3 tb_sel_h 0 50f
ctb4 tb_sel_hb 0 50f
cvph vp_hi 0 5f
cvnh vn_hi 0 5f
cwend wend 0 5f
cpor por_n 0 5f

.control
save v(vp) v(vn) v(la) v(lb) v(vddh) v(vbf) v(gn) i(vil)
tran {step} {tstop}
let vdiff = v(vp) - v(vn)
let iabs = abs(i(vil))

* flip from the Cp voltage before the zc to the voltage 1 us after S1 and S2 open
meas tran vbefore find vdiff at=0.25u
meas tran t_open when v(gn)={half_h} fall=1
let t_after = t_open + 1u
meas tran vafter find vdiff at=$&t_after
let eta = abs(vafter / vbefore)

* coil current as S1 and S2 open, against its peak
meas tran ipeak max iabs from=0.3u
meas tran iend find iabs at=$&t_open
let i_end_pct = 100 * iend / ipeak
meas tran tbf trig v(vbf) val={half} rise=1 targ v(vbf) val={half} fall=1

* lowest terminals, and the highest above VDDH, over the whole run
meas tran vp_min min v(vp)
meas tran vn_min min v(vn)
meas tran la_min min v(la)
meas tran lb_min min v(lb)
let vp_above = v(vp) - v(vddh)
let vn_above = v(vn) - v(vddh)
let la_above = v(la) - v(vddh)
let lb_above = v(lb) - v(vddh)
meas tran vp_over max vp_above
meas tran vn_over max vn_above
meas tran la_over max la_above
meas tran lb_over max lb_above

echo "eta = $&eta"
echo "i_end_pct = $&i_end_pct"
quit
.endc
.end
"""


def trim_header(header):
    header = re.sub(r"(?m)^\.temp .*$", f".temp {TRIM_TEMP}", header)
    header = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={TRIM_VDD}", header)
    header = re.sub(r"(?m)^\.param vddh=.*$", f".param vddh={TRIM_VDDH}", header)
    return header


def supply(header, name):
    match = re.search(rf"(?m)^\.param {name}=([-+0-9.eE]+)\s*$", header)
    if not match:
        raise ValueError(f"no {name} in the corner header")
    return float(match.group(1))


def write_deck(path, header, netlist, code, voc):
    vdd = supply(header, "vdd")
    vddh = supply(header, "vddh")
    bits = {f"trim{bit}": (vdd if code >> bit & 1 else 0) for bit in range(4)}
    with open(path, "w") as deck:
        deck.write(f"* burin flip, code {code}\n")
        deck.write(header)
        deck.write(f"\n.include {netlist}\n")
        deck.write(CIRCUIT.format(voc=voc, half=vdd / 2, half_h=vddh / 2, step=STEP, tstop=TSTOP, **bits))


def simulate(workdir, name, header, netlist, code, voc):
    deck = os.path.join(workdir, f"{name}.sp")
    log = os.path.join(workdir, f"{name}.log")
    write_deck(deck, header, netlist, code, voc)
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=handle,
                             stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()

    # Fail on a stall, an error, or an operating point that fell back to a transient one
    for sign in ("Timestep too small", "aborted", "Transient op finished", "Error"):
        if sign in text:
            raise RuntimeError(f"{name}: '{sign}' in {log}")
    if run.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {run.returncode}, see {log}")

    figures = {}
    for key in FIGURES:
        match = re.search(rf"(?m)^{key}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise RuntimeError(f"{name}: no {key} in {log}")
        figures[key] = float(match.group(1))
    figures["v_min"] = min(figures[f"{node}_min"] for node in ("vp", "vn", "la", "lb"))
    figures["v_over"] = max(figures[f"{node}_over"] for node in ("vp", "vn", "la", "lb"))
    return figures


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    voc = float(os.environ["SIGNOFF_VOC"])
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        corner_header = handle.read()

    # Sweep the codes at 27 C and nominal supplies
    header = trim_header(corner_header)
    results = []
    for code in trim.CODES:
        figures = simulate(workdir, f"trim{code:02d}", header, netlist, code, voc)
        print(f"flip: code {code:2d}, T_BF {figures['tbf'] * 1e6:.3f} us, eta {figures['eta']:.4f}, "
              f"residual {figures['i_end_pct']:.1f} %", flush=True)
        results.append((code, figures["eta"]))
    with open(os.path.join(workdir, "trim_results.txt"), "w") as handle:
        handle.writelines(f"{code} {eta:.6f}\n" for code, eta in results)
    code = trim.pick_code(results)

    # Flip once at the corner with the picked code
    figures = simulate(workdir, "corner", corner_header, netlist, code, voc)
    print(f"flip: corner {os.environ.get('SIGNOFF_CORNER', '?')}, code {code}, "
          f"T_BF {figures['tbf'] * 1e6:.3f} us", flush=True)
    print(f"code = {code}")
    print(f"eta = {figures['eta']:.4f}")
    print(f"i_end_pct = {figures['i_end_pct']:.2f}")
    print(f"v_min = {figures['v_min']:.4f}")
    print(f"v_over = {figures['v_over']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"flip: {error}", file=sys.stderr)
        sys.exit(1)
