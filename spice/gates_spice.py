"""gates_spice: the synthesized logic as SPICE of the kit's standard cells.

    python3 spice/gates_spice.py [NETLIST.v [OUT.spice]]
        default: build/synth/naksar_logic.v -> build/synth/naksar_logic.spice (`make gates-spice`)

Reads the gate netlist that Yosys writes (flow/synth.tcl, `make synth`: write_verilog -noattr
-noexpr, one flat module of sky130_fd_sc_hd cells) and writes one .subckt of the same name whose
ports are the module's port bits, most significant bit first (as d_cosim maps its vectors), then
vdd and vss:

    .subckt naksar_logic in_vec[3] .. in_vec[0] out_vec[41] .. out_vec[0] vdd vss

Each cell becomes one instance of the kit's own subcircuit, its nodes in the order of that cell's
.subckt line in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, with the
power pins VGND and VNB on vss, VPB and VPWR on vdd. An output pin that the netlist leaves out (the
tie cell's unused LO), or leaves empty, gets a node of its own, named nc_<instance>_<pin>. Pin directions come from
the kit's black-box Verilog (verilog/sky130_fd_sc_hd__blackbox.v).

It stops with a message, and writes nothing, on anything that it cannot map one to one: a cell the
kit's SPICE does not define, a pin the cell does not have, an input pin left out, an assign, a
constant or a concatenation on a pin, a net that is not declared, a port bit that no cell drives,
more than one module, a statement it does not know, or two names that would meet in one node.
The output holds the instances only; the deck that uses it includes the kit's cell file.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd")
KIT_SPICE = os.path.join(KIT, "spice/sky130_fd_sc_hd.spice")
KIT_BLACKBOX = os.path.join(KIT, "verilog/sky130_fd_sc_hd__blackbox.v")
POWER = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}


class MapError(Exception):
    pass


def kit_subckts(path):
    """Each cell's pin order from the kit's .subckt lines (continuation lines joined)."""
    cells = {}
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            pins = [w for w in words[2:] if "=" not in w]
            cells[words[1]] = pins
        i += 1
    if not cells:
        raise MapError(f"no .subckt lines in {path}")
    return cells


def kit_directions(path):
    """Each cell's pin directions from the kit's black-box Verilog."""
    dirs = {}
    cell = None
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*module\s+(\w+)", line)
            if m:
                cell = m.group(1)
                dirs[cell] = {}
                continue
            m = re.match(r"\s*(input|output|inout)\s+(\w+)\s*;", line)
            if m and cell:
                dirs[cell][m.group(2)] = m.group(1)
            if re.match(r"\s*endmodule", line):
                cell = None
    return dirs


# A net as write_verilog -noexpr prints it: a name (plain or escaped), then an optional [bit].
NET = re.compile(r"^(\\\S+|[A-Za-z_][\w$]*)\s*(\[\s*(\d+)\s*\])?$")


def split_statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    out, cur = [], []
    for word in re.split(r"(;|\bendmodule\b)", text):
        if word == ";":
            out.append("".join(cur).strip())
            cur = []
        elif word == "endmodule":
            if "".join(cur).strip():
                raise MapError(f"text before endmodule without ';': {''.join(cur).strip()[:80]}")
            out.append("endmodule")
            cur = []
        else:
            cur.append(word)
    if "".join(cur).strip():
        raise MapError(f"text after the last statement: {''.join(cur).strip()[:80]}")
    return [s for s in out if s]


def parse_netlist(path):
    with open(path) as f:
        stmts = split_statements(f.read())
    module, ports, decl, cells = None, [], {}, []
    ended = False
    for s in stmts:
        flat = " ".join(s.split())
        if ended:
            raise MapError(f"more than one module (after endmodule: {flat[:80]})")
        m = re.match(r"^module\s+(\w+)\s*\((.*)\)$", flat)
        if m:
            if module:
                raise MapError("a module inside a module")
            module = m.group(1)
            ports = [p.strip() for p in m.group(2).split(",") if p.strip()]
            continue
        if module is None:
            raise MapError(f"a statement before the module: {flat[:80]}")
        if flat == "endmodule":
            ended = True
            continue
        m = re.match(r"^(input|output|inout|wire)\s+(\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\\\S+|\w+)$", flat)
        if m:
            kind, name = m.group(1), m.group(5)
            if m.group(2):
                hi, lo = int(m.group(3)), int(m.group(4))
                bits = list(range(hi, lo - 1, -1)) if hi >= lo else list(range(hi, lo + 1))
            else:
                bits = None
            if kind == "inout":
                raise MapError(f"inout port {name}: not mapped")
            d = decl.setdefault(name, {"bits": bits, "dir": None})
            if d["bits"] != bits:
                raise MapError(f"{name} declared twice with different widths")
            if kind in ("input", "output"):
                d["dir"] = kind
            continue
        if flat.startswith("assign"):
            raise MapError(f"an assign is not a cell: {flat[:80]}")
        m = re.match(r"^(\w+)\s+(\\\S+|\w+)\s*\((.*)\)$", flat)
        if m:
            ctype, inst, body = m.group(1), m.group(2), m.group(3).strip()
            conns = {}
            if body:
                for part in re.split(r",\s*(?=\.)", body):
                    pm = re.match(r"^\.(\w+)\s*\((.*)\)$", part.strip())
                    if not pm:
                        raise MapError(f"{inst}: a connection not by name: {part.strip()[:60]}")
                    pin, net = pm.group(1), pm.group(2).strip()
                    if pin in conns:
                        raise MapError(f"{inst}: pin {pin} connected twice")
                    conns[pin] = net
            cells.append((ctype, inst, conns))
            continue
        raise MapError(f"a statement not known: {flat[:80]}")
    if module is None or not ended:
        raise MapError("no complete module")
    for p in ports:
        if p not in decl or decl[p]["dir"] is None:
            raise MapError(f"port {p} has no direction")
    return module, ports, decl, cells


class Nodes:
    """Verilog nets to SPICE node names, one to one."""

    def __init__(self, decl):
        self.decl = decl
        self.seen = {}

    def base(self, name):
        if name.startswith("\\"):
            name = name[1:]
        return re.sub(r"[^A-Za-z0-9_]", "_", name)

    def node(self, net, where):
        if net == "":
            raise MapError(f"{where}: an empty connection")
        if re.search(r"['{}]|^\d", net):
            raise MapError(f"{where}: a constant or concatenation is not a node: {net}")
        m = NET.match(net)
        if not m:
            raise MapError(f"{where}: a net expression not mapped: {net}")
        name, bit = m.group(1), m.group(3)
        key = name.rstrip()
        if key not in self.decl:
            raise MapError(f"{where}: net {net} is not declared")
        bits = self.decl[key]["bits"]
        if bits is None and bit is not None:
            raise MapError(f"{where}: {net} indexes a scalar")
        if bits is not None:
            if bit is None:
                raise MapError(f"{where}: the whole bus {key} on one pin")
            if int(bit) not in bits:
                raise MapError(f"{where}: {net} is outside {key}'s range")
        spice = self.base(key) + (f"[{int(bit)}]" if bit is not None else "")
        ident = (key, None if bit is None else int(bit))
        if self.seen.setdefault(spice.lower(), ident) != ident:
            raise MapError(f"{where}: {net} and {self.seen[spice.lower()]} would meet in node {spice}")
        if spice.lower() in ("vdd", "vss", "0", "gnd"):
            raise MapError(f"{where}: net {net} would meet the supply node {spice}")
        return spice


def generate(netlist, out):
    kit = kit_subckts(KIT_SPICE)
    dirs = kit_directions(KIT_BLACKBOX)
    module, ports, decl, cells = parse_netlist(netlist)
    nodes = Nodes(decl)
    if not cells:
        raise MapError("no cells")

    port_nodes = []
    for p in ports:
        bits = decl[p]["bits"]
        for b in (bits if bits is not None else [None]):
            port_nodes.append(nodes.node(p if b is None else f"{p}[{b}]", f"port {p}"))
    out_ports = set()
    for p in ports:
        if decl[p]["dir"] == "output":
            bits = decl[p]["bits"]
            for b in (bits if bits is not None else [None]):
                out_ports.add(nodes.node(p if b is None else f"{p}[{b}]", f"port {p}"))

    lines, driven, counts = [], {}, {}
    for ctype, inst, conns in cells:
        if ctype not in kit:
            raise MapError(f"{inst}: cell {ctype} is not in the kit's SPICE ({KIT_SPICE})")
        if ctype not in dirs:
            raise MapError(f"{inst}: cell {ctype} has no pin directions in {KIT_BLACKBOX}")
        iname = "x" + nodes.base(inst)
        for pin in conns:
            if pin not in kit[ctype] or pin in POWER:
                raise MapError(f"{inst}: pin {pin} is not a signal pin of {ctype}")
        row = []
        for pin in kit[ctype]:
            if pin in POWER:
                row.append(POWER[pin])
            elif pin in conns and conns[pin] != "":
                n = nodes.node(conns[pin], f"{inst}.{pin}")
                if dirs[ctype].get(pin) == "output":
                    if n in driven:
                        raise MapError(f"{inst}.{pin}: node {n} is also driven by {driven[n]}")
                    driven[n] = f"{inst}.{pin}"
                row.append(n)
            elif dirs[ctype].get(pin) == "output":
                row.append(f"nc_{nodes.base(inst)}_{pin}")
            else:
                raise MapError(f"{inst}: input pin {pin} of {ctype} is not connected")
        counts[ctype] = counts.get(ctype, 0) + 1
        lines.append(" ".join([iname] + row + [ctype]))
    for n in sorted(out_ports):
        if n not in driven:
            raise MapError(f"output port bit {n} is driven by no cell")

    rel = os.path.relpath(os.path.abspath(netlist), ROOT)
    head = [
        f"* {module}: generated by spice/gates_spice.py from {rel} (Yosys, flow/synth.tcl); do not edit.",
        f"* {len(cells)} cells of sky130_fd_sc_hd as the kit's own subcircuits (the deck includes",
        "* $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice); nodes in the order of each",
        "* cell's .subckt line; VGND and VNB on vss, VPB and VPWR on vdd. Cells used:",
    ]
    for c in sorted(counts):
        head.append(f"*   {counts[c]:4d} {c}")
    text = "\n".join(head) + "\n\n"
    words = [".subckt", module] + port_nodes + ["vdd", "vss"]
    text += wrap(words) + "\n"
    text += "\n".join(lines) + "\n"
    text += f".ends {module}\n"
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, out)
    return len(cells)


def wrap(words, width=100):
    out, line = [], ""
    for w in words:
        if line and len(line) + 1 + len(w) > width:
            out.append(line)
            line = "+ " + w
        else:
            line = (line + " " + w) if line else w
    out.append(line)
    return "\n".join(out)


def main():
    netlist = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/synth/naksar_logic.v")
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "build/synth/naksar_logic.spice")
    try:
        n = generate(netlist, out)
    except (MapError, OSError) as e:
        print(f"gates_spice: not mapped: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"gates_spice: {n} cells -> {os.path.relpath(out, os.getcwd())}")


if __name__ == "__main__":
    main()
