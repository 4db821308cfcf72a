"""python3 flow/rsb_ctrl_sp.py OUT.sp [--netlist NETLIST]"""
import argparse
import os
import re
import sys

NETLIST = "build/flow/results/ihp-sg13g2/rsb_ctrl/base/6_final.v"
PORTS = ["en", "g1", "g0", "sel", "s1", "s1b", "s2", "s2b", "pd", "pdb", "m0", "m0b", "m1", "m1b", "vdd", "vss"]
INPUTS = 4
if not os.environ.get("PDK_ROOT"):
    sys.exit("rsb_ctrl_sp: PDK_ROOT is not set (the kit's cell library is read from it)")
KIT_SPICE = os.path.join(os.environ["PDK_ROOT"],
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
PHYSICAL = re.compile(r"^sg13g2_(fill|decap|tap|filler)")
# group labels from instance names
ORIGIN = [(re.compile(r"^_\d+_$"), "synthesised logic"),
          (re.compile(r"^input\d+$"), "input buffers"),
          (re.compile(r"^output\d+$"), "output buffers"),
          (re.compile(r"^place\d+$"), "placement buffers"),
          (re.compile(r"^(rebuffer|split|wire|max_length|max_cap|max_slew|hold|load_slew|fanout)\d+$"),
           "resizer buffers")]


def fail(msg):
    sys.exit(f"rsb_ctrl_sp: {msg}")


def kit_pins():
    pins = {}
    with open(KIT_SPICE) as f:
        for line in f:
            tok = line.split()
            if tok and tok[0].lower() == ".subckt":
                pins[tok[1]] = tok[2:]
    if not pins:
        fail(f"no subcircuit in {KIT_SPICE}")
    return pins


def read_netlist(path):
    text = open(path).read()
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    mods = re.findall(r"\bmodule\s+(\w+)", text)
    if mods != ["rsb_ctrl"]:
        fail(f"{path} holds modules {mods}, not rsb_ctrl alone")
    body = text[text.index("module"):text.index("endmodule")]
    if re.search(r"\bassign\b", body):
        fail(f"{path} has an assign (a feedthrough or a constant), which a subcircuit of cells cannot hold")
    dirs = {}
    for kind, names in re.findall(r"\b(input|output|inout)\s+([^;]+);", body):
        for n in names.split(","):
            dirs[n.strip()] = kind
    insts = []
    for cell, inst, conns in re.findall(r"\b(sg13g2_\w+)\s+(\\?\S+)\s*\(((?:[^;])*?)\)\s*;", body):
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)", conns))
        insts.append((inst.lstrip("\\"), cell, pins))
    # every statement must be read
    stmts = [s.strip() for s in body.split(";") if s.strip()]
    n_decl = sum(1 for s in stmts if re.match(r"(module|input|output|inout|wire)\b", s))
    if n_decl + len(insts) != len(stmts):
        fail(f"{path}: {len(stmts) - n_decl - len(insts)} statements not understood")
    return dirs, insts


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("out")
    ap.add_argument("--netlist", default=NETLIST)
    a = ap.parse_args()
    if not os.path.isfile(a.netlist):
        fail(f"no {a.netlist}: run the flow first (make flow)")
    kit = kit_pins()
    dirs, insts = read_netlist(a.netlist)
    if sorted(dirs) != sorted(PORTS[:-2]):
        fail(f"ports {sorted(dirs)} are not the decoder's {PORTS[:-2]}")
    logic = []
    for inst, cell, pins in insts:
        if PHYSICAL.match(cell):
            continue
        if cell not in kit:
            fail(f"cell {cell} ({inst}) is not in the kit's SPICE library")
        nets = []
        for p in kit[cell]:
            if p == "VDD":
                nets.append("vdd")
            elif p == "VSS":
                nets.append("vss")
            elif pins.get(p):
                nets.append(pins[p])
            else:
                fail(f"{inst} ({cell}): pin {p} is unconnected")
        extra = set(pins) - set(kit[cell])
        if extra:
            fail(f"{inst} ({cell}): pins {sorted(extra)} are not the kit's")
        logic.append((inst, cell, nets))
    if not logic:
        fail("no logic cell in the netlist")
    # every output driven
    driven = {nets[0] for _, _, nets in logic}
    for p in PORTS[INPUTS:-2]:
        if p not in driven:
            fail(f"output {p} is driven by no cell")

    o = []
    o.append("* rsb_ctrl: gain-code, enable and rail-select decoder in the kit's sg13g2 standard cells")
    o.append(f"* generated from the routed netlist {NETLIST} (make flow)")
    o.append("* by python3 flow/rsb_ctrl_sp.py ip/rsb_ctrl.sp, do not edit")
    o.append(".subckt rsb_ctrl " + " ".join(PORTS))
    group = None
    for inst, cell, nets in logic:
        origin = next((label for rx, label in ORIGIN if rx.match(inst)), "other flow cells")
        if origin != group:
            o.append(f"* {origin}")
            group = origin
        o.append(f"X{re.sub(r'[^A-Za-z0-9_]', '_', inst)} {' '.join(nets)} {cell}")
    o.append(".ends rsb_ctrl")
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as f:
        f.write("\n".join(o) + "\n")


if __name__ == "__main__":
    main()
