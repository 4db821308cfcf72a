"""Writes the decoder's SPICE subcircuit (ip/rsb_ctrl.sp) from the flow's routed netlist.

    python3 flow/rsb_ctrl_sp.py OUT.sp [--netlist build/flow/results/ihp-sg13g2/rsb_ctrl/base/6_final.v]

(make ctrl-sp writes build/ctrl/rsb_ctrl.sp; after `make flow`, `python3 flow/rsb_ctrl_sp.py
ip/rsb_ctrl.sp` renews the committed one.) The transistor benches then simulate the cells that
the flow placed and routed: every logic and buffer cell of 6_final.v, each as the kit's
transistor subcircuit, with the pin order of the kit's SPICE library. Physical-only cells (fill,
decap, tap) are dropped; any other construct (an assign, a cell that the kit's SPICE library
lacks, a port set other than the decoder's) stops the script. The output holds no date and no
absolute path, so the same netlist gives the same file.
"""
import argparse
import os
import re
import sys

NETLIST = "build/flow/results/ihp-sg13g2/rsb_ctrl/base/6_final.v"
SDC = "flow/rsb_ctrl.sdc"
PORTS = ["en", "g1", "g0", "s1", "s1b", "s2", "s2b", "pd", "pdb", "vdd", "vss"]
if not os.environ.get("PDK_ROOT"):
    sys.exit("rsb_ctrl_sp: PDK_ROOT is not set (the kit's cell library is read from it)")
KIT_SPICE = os.path.join(os.environ["PDK_ROOT"],
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
PHYSICAL = re.compile(r"^sg13g2_(fill|decap|tap|filler)")
# who inserted a cell, from the instance names that yosys and OpenROAD give
ORIGIN = [(re.compile(r"^_\d+_$"), "synthesis (yosys, abc)"),
          (re.compile(r"^input\d+$"), "input buffer (buffer_ports)"),
          (re.compile(r"^output\d+$"), "output buffer (buffer_ports)"),
          (re.compile(r"^place\d+$"), "buffer from the timing-driven global placement's repair_design"),
          (re.compile(r"^(rebuffer|split|wire|max_length|max_cap|max_slew|hold|load_slew|fanout)\d+$"),
           "buffer added by the resizer (repair_design, repair_timing)")]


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
    # every statement must have been read: module header, declarations, instances
    stmts = [s.strip() for s in body.split(";") if s.strip()]
    n_decl = sum(1 for s in stmts if re.match(r"(module|input|output|inout|wire)\b", s))
    if n_decl + len(insts) != len(stmts):
        fail(f"{path}: {len(stmts) - n_decl - len(insts)} statements not understood")
    return dirs, insts


def sdc_budget(path):
    m = re.search(r"^set budget_ns\s+([\d.]+)\s*$", open(path).read(), re.M)
    if not m:
        fail(f"no 'set budget_ns' in {path}")
    return m.group(1)


def sdc_loads(path):
    loads = {}
    for m in re.finditer(r"^set_load\s+([\d.]+)\s+\[get_ports\s+\{?([^}\]]+)\}?\]", open(path).read(), re.M):
        for p in m.group(2).split():
            loads[p] = float(m.group(1)) * 1000.0
    return loads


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
    loads = sdc_loads(SDC)
    budget = sdc_budget(SDC)
    logic = []
    dropped = 0
    for inst, cell, pins in insts:
        if PHYSICAL.match(cell):
            dropped += 1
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
    # the cell that drives each output, for the header's drive-strength notes
    drivers = {}
    for inst, cell, nets in logic:
        drivers.setdefault(nets[0], (inst, cell))
    counts = {}
    for _, cell, _ in logic:
        counts[cell] = counts.get(cell, 0) + 1

    o = []
    o.append("* rsb_ctrl: gain-code and enable decoder, the kit's sg13g2 standard cells (logic)")
    o.append("*")
    o.append("* GENERATED by `python3 flow/rsb_ctrl_sp.py ip/rsb_ctrl.sp` from the routed netlist of the")
    o.append("* kit's stock OpenROAD flow (`make flow`: rtl/rsb_ctrl.sv, flow/config.mk, flow/rsb_ctrl.sdc),")
    o.append(f"* {NETLIST}.")
    o.append("* Do not edit: change the RTL or the flow and regenerate. Sign-off compares this file with")
    o.append("* build/ctrl/rsb_ctrl.sp, which `make ctrl-sp` writes from the same netlist.")
    o.append("*")
    o.append("*   s1 = en & g0    s1b = !s1      (seg1 on its half's bus / on vbb)")
    o.append("*   s2 = en & g1    s2b = !s2      (seg2 on its half's bus / on vbb)")
    o.append("*   pd = !en        pdb = en       (power-down of the bias and the OTA)")
    o.append("* Disabled (en low) every segment sits on vbb and pd is high, whatever g1 g0 are.")
    o.append("*")
    o.append("* Drive strength is the flow's: each pin gets an input buffer and each output an output")
    o.append("* buffer (buffer_ports), and the resizer sizes the drivers for the loads that the SDC sets")
    o.append(f"* from the switch gates' charge, within the {budget} ns budget from pin to output at the slow")
    o.append("* corner (1.08 V, 125 C) with a 5% derate. Output drivers and their SDC loads:")
    for p in PORTS[3:9]:
        if p not in drivers:
            fail(f"output {p} is driven by no cell")
        inst, cell = drivers[p]
        load = f"{loads[p]:.0f} fF" if p in loads else "no load in the SDC"
        o.append(f"*   {p:<4} {cell} ({inst}), {load}")
    o.append("* Cells: " + ", ".join(f"{counts[c]} {c}" for c in sorted(counts)) + ".")
    o.append(f"* Physical-only cells left out: {dropped} (the flow writes 6_final.v without its fillers).")
    o.append(".subckt rsb_ctrl " + " ".join(PORTS))
    for inst, cell, nets in logic:
        origin = next((why for rx, why in ORIGIN if rx.match(inst)), "added by the flow")
        o.append(f"* {inst}: {origin}")
        o.append(f"X{re.sub(r'[^A-Za-z0-9_]', '_', inst)} {' '.join(nets)} {cell}")
    o.append(".ends rsb_ctrl")
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as f:
        f.write("\n".join(o) + "\n")


if __name__ == "__main__":
    main()
