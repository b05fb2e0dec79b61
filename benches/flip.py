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

CIRCUIT = """
.param voc={voc}
.param ip={{2*3.14159265*150*60n*voc}}

* supplies through 1 ohm and 100 nF
vvddh vddh_src 0 {{vddh}}
rvddh vddh_src vddh 1
cvddh vddh 0 100n
vvdd vdd_src 0 {{vdd}}
rvdd vdd_src vdd 1
cvdd vdd 0 100n

* flip path
xnvc vp vn vnvc off_h off_hb rst_h vddh vdd 0 vp_hi vn_hi burin_nvc
xfpg vdd 0 zc sh skip trim0 trim1 trim2 trim3 vbf flip rst burin_fpg
xls vdd vddh 0 flip rst vmp sh pd_en load_en tb_en tb_sel gn gp rst_h off_h
+ off_hb sh_h sh_hb pd_en_h pd_en_hb load_en_h load_en_hb tb_en_h tb_en_hb tb_sel_h tb_sel_hb burin_ls
xflip vp vn la lb gn gp vddh 0 burin_flipsw

* coil, 56 uH with Q 10 at 87 kHz
lcoil la lmid 56u
rcoil lmid lsense 3.06
vil lsense lb 0

* PEH at the zc that ends a VP-high half cycle, VREC across Cp with VN at 0
ipeh vp vn sin(0 {{ip}} 150 0.3u 0 0)
cpeh vp vn 60n
rpeh vp vn 5meg
.ic v(vp)={{2*voc}} v(vn)=0 v(vnvc)={{2*voc}}

* active diode off, its drain junction and comparator input on VNVC
cnvc vnvc 0 0.5p

* zc and controller outputs through 1 kohm, 5 ns edges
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
rsh sh 0 1k
rvmp vmp 0 1k
rpd pd_en 0 1k
rload load_en 0 1k
rtbe tb_en 0 1k
rtbs tb_sel 0 1k

* loads: controller inputs and the level-shifted enables
cvbf vbf 0 5f
cvph vp_hi 0 5f
cvnh vn_hi 0 5f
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

.control
* stop as soon as vbf falls, before the open coil rings on the switch junctions
save v(vp) v(vn) v(vbf) i(vil)
stop when time > 2u when v(vbf) < {half}
tran {step} 16u
let vdiff = v(vp) - v(vn)
let iabs = abs(i(vil))
meas tran vbefore find vdiff at=0.25u
meas tran vafter find vdiff when v(vbf)={half} fall=1
meas tran ipeak max iabs from=0.3u
meas tran iend find iabs when v(vbf)={half} fall=1
meas tran tbf trig v(vbf) val={half} rise=1 targ v(vbf) val={half} fall=1
let eta = abs(vafter / vbefore)
let i_end_pct = 100 * iend / ipeak
echo "eta = $&eta"
echo "i_end_pct = $&i_end_pct"
echo "tbf = $&tbf"
quit
.endc
.end
"""


def trim_header(header):
    header = re.sub(r"(?m)^\.temp .*$", f".temp {TRIM_TEMP}", header)
    header = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={TRIM_VDD}", header)
    header = re.sub(r"(?m)^\.param vddh=.*$", f".param vddh={TRIM_VDDH}", header)
    return header


def write_deck(path, header, netlist, code, voc, vdd, step):
    bits = {f"trim{bit}": (vdd if code >> bit & 1 else 0) for bit in range(4)}
    with open(path, "w") as deck:
        deck.write(f"* burin flip, code {code}\n")
        deck.write(header)
        deck.write(f"\n.include {netlist}\n")
        deck.write(CIRCUIT.format(voc=voc, half=vdd / 2, step=step, **bits))


def run_ngspice(workdir, name, header, netlist, code, voc, vdd, step):
    deck = os.path.join(workdir, f"{name}.sp")
    log = os.path.join(workdir, f"{name}.log")
    write_deck(deck, header, netlist, code, voc, vdd, step)
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=handle,
                             stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    failed = run.returncode != 0 or "Timestep too small" in text or "aborted" in text
    return failed, text, log


def simulate(workdir, name, header, netlist, code, voc, vdd):
    failed, text, log = run_ngspice(workdir, name, header, netlist, code, voc, vdd, "20n")

    # Retry once with a 2 ns step where a switching event stalls the solver
    if failed and "Timestep too small" in text:
        print(f"flip: {name} stalled, rerunning with a 2 ns step", flush=True)
        failed, text, log = run_ngspice(workdir, name + "_fine", header, netlist, code, voc, vdd, "2n")
    if failed:
        raise RuntimeError(f"{name}: ngspice failed, see {log}")

    figures = {}
    for key in ("eta", "i_end_pct", "tbf"):
        match = re.search(rf"(?m)^{key}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise RuntimeError(f"{name}: no {key} in {log}")
        figures[key] = float(match.group(1))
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
        figures = simulate(workdir, f"trim{code:02d}", header, netlist, code, voc, TRIM_VDD)
        print(f"flip: code {code:2d}, T_BF {figures['tbf'] * 1e6:.3f} us, eta {figures['eta']:.4f}",
              flush=True)
        results.append((code, figures["eta"]))
    with open(os.path.join(workdir, "trim_results.txt"), "w") as handle:
        handle.writelines(f"{code} {eta:.6f}\n" for code, eta in results)
    code = trim.pick_code(results)

    # Flip once at the corner with the picked code
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = simulate(workdir, "corner", corner_header, netlist, code, voc, vdd)
    print(f"flip: corner {os.environ.get('SIGNOFF_CORNER', '?')}, T_BF {figures['tbf'] * 1e6:.3f} us",
          flush=True)
    print(f"code = {code}")
    print(f"eta = {figures['eta']:.4f}")
    print(f"i_end_pct = {figures['i_end_pct']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"flip: {error}", file=sys.stderr)
        sys.exit(1)
