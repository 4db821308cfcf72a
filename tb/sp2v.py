"""python3 tb/sp2v.py ip/rsb_ctrl.sp rsb_ctrl OUT.v [MODULE]"""
import os
import re
import sys

if not os.environ.get("PDK_ROOT"):
    sys.exit("sp2v: PDK_ROOT is not set (the kit's cell library is read from it)")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell")
KIT_SPICE = os.path.join(KIT, "spice/sg13g2_stdcell.spice")
KIT_VERILOG = os.path.join(KIT, "verilog/sg13g2_stdcell.v")
SUPPLIES = ("vdd", "vss")


def logical_lines(path):
    """SPICE lines with continuations joined, comments and blank lines dropped."""
    out = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            s = line.strip()
            if not s or s.startswith("*"):
                continue
            s = s.split(";")[0].split(" $ ")[0].rstrip()
            if s.startswith("+"):
                if not out:
                    sys.exit(f"sp2v: continuation without a line in {path}")
                out[-1] += " " + s[1:].strip()
            else:
                out.append(s)
    return out


def kit_pins():
    pins = {}
    for line in logical_lines(KIT_SPICE):
        tok = line.split()
        if tok[0].lower() == ".subckt":
            pins[tok[1]] = tok[2:]
    if not pins:
        sys.exit(f"sp2v: no subcircuit read from {KIT_SPICE}")
    return pins


def kit_outputs():
    """Output pins of each cell, from the kit's Verilog models."""
    outs, module = {}, None
    with open(KIT_VERILOG) as f:
        for line in f:
            m = re.match(r"\s*module\s+(\w+)", line)
            if m:
                module = m.group(1)
                outs[module] = set()
                continue
            m = re.match(r"\s*output\s+([\w\s,]+);", line)
            if m and module:
                outs[module] |= {t.strip() for t in m.group(1).split(",")}
    if not outs:
        sys.exit(f"sp2v: no module read from {KIT_VERILOG}")
    return outs


# only the models in use are copied, because the kit's whole sg13g2_stdcell.v does not compile in Icarus
def kit_model(cell):
    """The kit's Verilog model of one cell, from its `timescale line to its `endcelldefine."""
    with open(KIT_VERILOG) as f:
        lines = f.read().split("\n")
    for i, line in enumerate(lines):
        if re.match(r"\s*module\s+" + re.escape(cell) + r"\b", line):
            start = i
            while start > 0 and not lines[start].startswith("`timescale"):
                start -= 1
            end = i
            while end < len(lines) and not lines[end].startswith("`endcelldefine"):
                end += 1
            if not lines[start].startswith("`timescale") or end == len(lines):
                break
            return "\n".join(lines[start:end + 1])
    sys.exit(f"sp2v: no model of {cell} in {KIT_VERILOG}")


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__)
    src, name, out = sys.argv[1:4]
    module = sys.argv[4] if len(sys.argv) == 5 else name + "_gl"
    pins = kit_pins()
    outs = kit_outputs()
    ports, insts, inside = None, [], False
    for line in logical_lines(src):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt" and tok[1] == name:
            ports, inside = tok[2:], True
        elif key == ".ends" and inside:
            inside = False
        elif inside:
            if key[0] != "x":
                sys.exit(f"sp2v: '{line}' is not a kit cell instance")
            if any("=" in t for t in tok):
                sys.exit(f"sp2v: parameters on '{line}' are not supported")
            cell, nets = tok[-1], tok[1:-1]
            if cell not in pins or not outs.get(cell):
                sys.exit(f"sp2v: cell {cell} is not in the kit's library")
            cp = pins[cell]
            if len(cp) != len(nets):
                sys.exit(f"sp2v: '{line}' has {len(nets)} nets, {cell} has {len(cp)} pins")
            if [p.upper() for p in cp[-2:]] != ["VDD", "VSS"] or [n.lower() for n in nets[-2:]] != list(SUPPLIES):
                sys.exit(f"sp2v: '{line}' is not supplied from vdd, vss")
            if any(n.lower() in SUPPLIES for n in nets[:-2]):
                sys.exit(f"sp2v: '{line}' uses a supply as a logic net (tie cells are expected)")
            insts.append((tok[0], cell, list(zip(cp[:-2], nets[:-2]))))
    if ports is None:
        sys.exit(f"sp2v: no subcircuit {name} in {src}")
    if inside:
        sys.exit(f"sp2v: subcircuit {name} has no .ends")
    if not insts:
        sys.exit(f"sp2v: subcircuit {name} has no cell")
    if [p.lower() for p in ports[-2:]] != list(SUPPLIES):
        sys.exit(f"sp2v: the last ports of {name} are not vdd vss")
    sig = ports[:-2]
    ident = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
    nets = sorted({n for _, _, conn in insts for _, n in conn} - set(sig))
    for n in sig + nets:
        if not ident.match(n):
            sys.exit(f"sp2v: net name {n} is not a Verilog identifier")
    lines = [f"// {module}: structural view of subcircuit {name} in {src}, written by tb/sp2v.py.",
             "// One kit cell model for each instance; supplies dropped (the kit's models have none).",
             f"module {module} ({', '.join(sig)});"]
    # port directions from output pins
    driven = {n for _, cell, conn in insts for p, n in conn if p in outs[cell]}
    for p in sig:
        lines.append(f"  {'output' if p in driven else 'input '} wire {p};")
    for n in nets:
        lines.append(f"  wire {n};")
    for inst, cell, conn in insts:
        body = ", ".join(f".{p}({n})" for p, n in conn)
        lines.append(f"  {cell} {inst} ({body});")
    lines.append("endmodule")
    lines.append("")
    for cell in sorted({cell for _, cell, _ in insts}):
        lines.append(f"// the kit's model of {cell}, from sg13g2_stdcell.v")
        lines.append(kit_model(cell))
        lines.append("")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
