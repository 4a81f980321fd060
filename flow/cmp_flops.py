"""cmp_flops: the flip-flops that the comparator's decision reaches in a gate netlist of naksar_logic.

    python3 flow/cmp_flops.py NETLIST.v

The design review's D4: cmp (in_vec[0]) must be taken by one flip-flop only, and every use of the
decision must read that one (rtl/sar_ctrl.sv). This script reads a flat gate netlist of
sky130_fd_sc_hd cells (Yosys's, build/synth/naksar_logic.v, or the OpenROAD flow's routed one) and
follows cmp forward through every combinational cell, from each input pin to the cell's outputs,
until it meets a sequential cell (one whose Liberty has an ff or latch group). It prints each
sequential cell so reached, with the pin, and then the figure

    cmp_flops = N

(the row logic_cmp_flops wants 1). Pin directions come from the kit's black-box Verilog, the
sequential cells from its typical Liberty. It stops, printing no figure and exiting 1, on a cell
that the kit does not define, a pin it does not know, or a netlist in which no cell reads cmp.
"""
import os
import re
import sys

# the kit's pin directions, read as the gate netlist's SPICE writer reads them
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice"))
from gates_spice import kit_directions  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd")
KIT_BLACKBOX = os.path.join(KIT, "verilog/sky130_fd_sc_hd__blackbox.v")
KIT_LIBERTY = os.path.join(KIT, "lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
CMP = ("in_vec", 0)                        # naksar_logic's in_vec = {en, clk, start, cmp}


class Refused(Exception):
    pass


def kit_sequential():
    """The cells whose Liberty holds an ff, latch or statetable group."""
    text = open(KIT_LIBERTY).read()
    seq = set()
    starts = [(m.start(), m.group(1)) for m in re.finditer(r'\bcell\s*\(\s*"?(\w+)"?\s*\)', text)]
    for i, (at, name) in enumerate(starts):
        body = text[at:starts[i + 1][0] if i + 1 < len(starts) else len(text)]
        if re.search(r"\b(ff|ff_bank|latch|latch_bank|statetable)\s*\(", body):
            seq.add(name)
    if not seq:
        raise Refused(f"no sequential cell found in {KIT_LIBERTY}")
    return seq


def net_key(text):
    """A connection as (name, bit): in_vec[0], \\in_vec[0] (escaped), _12_, ..."""
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:].strip()
    m = re.match(r"^([A-Za-z_][\w$.]*)\s*(?:\[\s*(\d+)\s*\])?$", text)
    if not m:
        return None                        # a constant, a concatenation: no net to follow
    return (m.group(1), int(m.group(2)) if m.group(2) is not None else None)


def cells_of(path):
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    cells = []
    for stmt in text.split(";"):
        flat = " ".join(stmt.split())
        m = re.match(r"^(sky130_\w+)\s+(\\\S+|\w+)\s*\((.*)\)$", flat)
        if not m:
            continue
        conns = {}
        for pm in re.finditer(r"\.(\w+)\s*\(([^()]*)\)", m.group(3)):
            conns[pm.group(1)] = pm.group(2)
        cells.append((m.group(1), m.group(2), conns))
    if not cells:
        raise Refused(f"{path}: no sky130 cell instances")
    return cells


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: cmp_flops.py NETLIST.v")
    path = sys.argv[1]
    dirs, seq = kit_directions(KIT_BLACKBOX), kit_sequential()
    readers = {}                           # net -> [(cell type, instance, pin)]
    drives = {}                            # instance -> its output nets
    for ctype, inst, conns in cells_of(path):
        if ctype not in dirs:
            raise Refused(f"{inst}: cell {ctype} is not in the kit's black-box Verilog")
        for pin, net in conns.items():
            if pin not in dirs[ctype]:
                raise Refused(f"{inst}: {ctype} has no pin {pin}")
            key = net_key(net)
            if key is None:
                continue
            if dirs[ctype][pin] == "output":
                drives.setdefault(inst, []).append(key)
            else:
                readers.setdefault(key, []).append((ctype, inst, pin))
    if CMP not in readers:
        raise Refused(f"{path}: no cell reads in_vec[0] (cmp)")
    reached, seen, todo = [], {CMP}, [CMP]
    while todo:
        net = todo.pop()
        for ctype, inst, pin in readers.get(net, []):
            if ctype in seq:
                reached.append((inst, ctype, pin))
                continue
            for out in drives.get(inst, []):
                if out not in seen:
                    seen.add(out)
                    todo.append(out)
    flops = sorted({inst for inst, _, _ in reached})
    for inst, ctype, pin in sorted(reached):
        print(f"cmp reaches {ctype} {inst} at pin {pin}")
    print(f"cmp_flops = {len(flops)}")


if __name__ == "__main__":
    try:
        main()
    except Refused as e:
        print(f"cmp_flops stopped: {e}")
        sys.exit(1)
