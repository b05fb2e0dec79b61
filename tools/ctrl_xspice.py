#!/usr/bin/env python3
# burin controller as XSPICE gates

import json
import os
import subprocess
import sys
import tempfile

TOP = "burin_ctrl"

# the subcircuit's pins, in the order that benches/ctrl_logic.spice connects them
INPUTS = ["por_n", "rst_n", "test", "tsel", "fs1", "fs0", "zc", "vp_hi", "vn_hi", "tdone", "wend", "arm", "fire"]
OUTPUTS = ["vbf", "skip", "vmp", "sh", "pd_en", "load_en", "tb_en", "tb_sel", "vpd"]

# Yosys maps the controller onto these cells, which XSPICE has natively (a mux becomes and-or logic).
YOSYS_SCRIPT = (
    "read_slang {source}; synth -top {top} -flatten; "
    "dfflegalize -cell $_DFF_P_ 01 -cell $_DFF_PN0_ 01 -cell $_DFF_PP0_ 01 -cell $_DFF_PN1_ 01 -cell $_DFF_PP1_ 01; "
    "abc -g AND,OR,XOR,MUX; opt_clean; write_json {json}"
)

GATES = {"$_AND_": "d_and", "$_OR_": "d_or", "$_XOR_": "d_xor"}

# flip-flops: clock edge, reset or set, and the level that asserts it
FLOPS = {
    "$_DFF_P_": (None, None),
    "$_DFF_PN0_": ("reset", 0),
    "$_DFF_PP0_": ("reset", 1),
    "$_DFF_PN1_": ("set", 0),
    "$_DFF_PP1_": ("set", 1),
}

MODELS = """\
* Gate and flip-flop delays stand for the kit's cells, about 50 ps a gate and 100 ps clock to Q.
.model ctrl_gate_and d_and(rise_delay=50p fall_delay=50p input_load=1f)
.model ctrl_gate_or d_or(rise_delay=50p fall_delay=50p input_load=1f)
.model ctrl_gate_xor d_xor(rise_delay=50p fall_delay=50p input_load=1f)
.model ctrl_gate_not d_inverter(rise_delay=30p fall_delay=30p input_load=1f)
.model ctrl_gate_buf d_buffer(rise_delay=30p fall_delay=30p input_load=1f)
* Every flip-flop starts at 0, the state that the power-on reset leaves. A reset held from time zero acts at
* once, because XSPICE resets and sets are levels.
.model ctrl_flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p ic=0 data_load=1f clk_load=1f
+ set_load=1f reset_load=1f)
.model ctrl_tie_hi d_pullup(load=1f)
.model ctrl_tie_lo d_pulldown(load=1f)
"""


def synthesise(source, json_path):
    script = YOSYS_SCRIPT.format(source=source, top=TOP, json=json_path)
    env = dict(os.environ, TMPDIR="/tmp")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, env=env)
    if run.returncode != 0:
        raise RuntimeError(f"yosys failed:\n{run.stdout}{run.stderr}")


def netlist(module):
    """The XSPICE subcircuit text of one Yosys module."""
    ports = module["ports"]
    inputs = [name for name, port in ports.items() if port["direction"] == "input"]
    outputs = [name for name, port in ports.items() if port["direction"] == "output"]
    if any(port["direction"] not in ("input", "output") for port in ports.values()):
        raise RuntimeError("only input and output ports are supported")

    # name each bit: input ports by their port name, other bits by number
    names = {}
    for name in inputs:
        bits = ports[name]["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}{index}"

    def node(bit):
        if bit in ("0", "1"):
            return "tie_" + ("hi" if bit == "1" else "lo")
        if isinstance(bit, str):
            raise RuntimeError(f"bit {bit!r} is undefined")
        return names.get(bit, f"n{bit}")

    lines, count = [], 0

    def place(text):
        nonlocal count
        count += 1
        lines.append(f"a{count} {text}")

    # drive each output port from its bit, through a buffer so that aliased ports stay separate nodes
    port_nodes = []
    for name in outputs:
        bits = ports[name]["bits"]
        for index, bit in enumerate(bits):
            pin = name if len(bits) == 1 else f"{name}{index}"
            port_nodes.append(pin)
            place(f"{node(bit)} {pin}_q ctrl_gate_buf")
    inputs_flat = []
    for name in inputs:
        bits = ports[name]["bits"]
        inputs_flat += [name if len(bits) == 1 else f"{name}{index}" for index in range(len(bits))]

    for cell in module["cells"].values():
        kind, pins = cell["type"], cell["connections"]
        if kind in GATES:
            place(f"[{node(pins['A'][0])} {node(pins['B'][0])}] {node(pins['Y'][0])} ctrl_gate_{GATES[kind][2:]}")
        elif kind == "$_NOT_":
            place(f"{node(pins['A'][0])} {node(pins['Y'][0])} ctrl_gate_not")
        elif kind == "$_MUX_":
            # Y = S ? B : A
            select, a, b, y = (node(pins[key][0]) for key in ("S", "A", "B", "Y"))
            count_here = count + 1
            place(f"{select} mux{count_here}_sn ctrl_gate_not")
            place(f"[{b} {select}] mux{count_here}_b ctrl_gate_and")
            place(f"[{a} mux{count_here}_sn] mux{count_here}_a ctrl_gate_and")
            place(f"[mux{count_here}_a mux{count_here}_b] {y} ctrl_gate_or")
        elif kind in FLOPS:
            which, level = FLOPS[kind]
            control = "NULL"
            if which:
                control = node(pins["R" if which == "reset" else "S"][0])
                if level == 0:
                    place(f"{control} {control}_inv ctrl_gate_not")
                    control = f"{control}_inv"
            set_pin = control if which == "set" else "NULL"
            reset_pin = control if which == "reset" else "NULL"
            place(f"{node(pins['D'][0])} {node(pins['C'][0])} {set_pin} {reset_pin} {node(pins['Q'][0])} "
                  f"NULL ctrl_flop")
        else:
            raise RuntimeError(f"cell type {kind} has no XSPICE mapping")

    ties = {bit for cell in module["cells"].values() for bits in cell["connections"].values()
            for bit in bits if bit in ("0", "1")}
    ties |= {bit for name in outputs for bit in ports[name]["bits"] if bit in ("0", "1")}
    for bit in sorted(ties):
        place(f"tie_{'hi' if bit == '1' else 'lo'} ctrl_tie_{'hi' if bit == '1' else 'lo'}")

    # inverted controls are shared: keep one inverter per control node
    seen, unique = set(), []
    for line in lines:
        body = line.split(" ", 1)[1]
        if body.endswith("ctrl_gate_not") and body.split()[1].endswith("_inv"):
            if body in seen:
                continue
            seen.add(body)
        unique.append(line)

    if sorted(inputs_flat) != sorted(INPUTS) or sorted(port_nodes) != sorted(OUTPUTS):
        raise RuntimeError(f"the module's pins {inputs_flat} {port_nodes} differ from {INPUTS} {OUTPUTS}")
    header = [f".subckt {TOP}_gates " + " ".join(INPUTS) + " " + " ".join(f"{pin}_q" for pin in OUTPUTS)]
    return "\n".join(header + unique + [f".ends {TOP}_gates", ""]), len(unique)


def main(argv):
    if len(argv) != 3:
        print("usage: ctrl_xspice.py RTL_SOURCE OUTPUT_SPICE", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    print(f"ctrl_xspice: synthesising {source}", flush=True)
    try:
        with tempfile.TemporaryDirectory() as scratch:
            json_path = os.path.join(scratch, "ctrl.json")
            synthesise(source, json_path)
            with open(json_path) as handle:
                design = json.load(handle)
        module = design["modules"].get(TOP)
        if module is None:
            raise RuntimeError(f"no module {TOP} in the synthesised design")
        text, count = netlist(module)
    except (RuntimeError, OSError, KeyError, ValueError) as error:
        print(f"ctrl_xspice: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* burin controller gates, written by tools/ctrl_xspice.py from {source}\n")
        handle.write(MODELS)
        handle.write(text)
    print(f"ctrl_xspice: wrote {target}, {count} XSPICE instances", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
