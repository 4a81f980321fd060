"""preamp_noise's post script: the load resistors' share of the preamp's output noise.

Extraction renumbers devices, so the loads are found in the run's own netlist (cells.spice): the
res_high_po instances that are 0.69 um wide (the loads' segments; RDLY is 0.35 um; the dummy
strips, both ends on vss, are left out), in naksar_comparator where its extraction is one flat
netlist (the drawn comparator), else in naksar_preamp (a hierarchical comparator, as --schematic
runs it). ngspice names their noise sources r.x1.<instance>.x0.rbody and .rhead in the flat
comparator, r.x1.xpre.<instance>[.x0].rbody in the preamp (.x0 when the netlist calls the kit's
fixed-width wrapper, as Magic's does). Reads what the deck wrote: noise_total.txt (each source's integrated
output noise, V rms) and noise_1k.txt (each source's output density at 1 kHz, V/rtHz). Prints
rload_segments, the number of load segments found (16); rload_frac_pct, the loads' share of the
output noise power in percent; and rload_nv, one load's output density at 1 kHz in nV/rtHz (both
loads' summed power, halved)."""
import math
import os
import re

run = os.environ.get("SIGNOFF_DIR", ".")


def values(name):
    out = {}
    for line in open(os.path.join(run, name)):
        m = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def segments(cell, prefix):
    """Vector stems of the load segments among the instances of subcircuit cell"""
    stems, inside = [], False
    for line in open(os.path.join(run, "cells.spice")):
        low = line.lower()
        if low.startswith(f".subckt {cell} "):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif inside and "res_high_po" in low:
            name, a, b = low.split()[:3]
            if a == b:
                continue  # a dummy strip, both ends on vss
            model = next(w for w in low.split() if "res_high_po" in w)
            if model.endswith("_0p69"):
                stems.append(f"{prefix}{name}.x0")
            elif re.search(r"\bw\s*=\s*0\.69\b", low):
                stems.append(f"{prefix}{name}")
    return stems


def loads():
    """Vector stems of the load segments, e.g. r.x1.x12.x0 (flat comparator) or r.x1.xpre.x12.x0"""
    for cell, prefix in (("naksar_comparator", "r.x1."), ("naksar_preamp", "r.x1.xpre.")):
        stems = segments(cell, prefix)
        if stems:
            return stems
    return []


stems = loads()
total, at1k = values("noise_total.txt"), values("noise_1k.txt")
if not stems or "onoise_total" not in total:
    raise SystemExit("preamp_noise_parts: no load segments or no total output noise found")
def source(table, key):
    """One noise source's value; a name that the run did not write stops the script."""
    if key not in table:
        raise SystemExit(f"preamp_noise_parts: the run wrote no {key}")
    return table[key]


power = sum(source(total, f"onoise_total_{s}.{part}_thermal") ** 2
            for s in stems for part in ("rbody", "rhead"))
body_1k = sum(source(at1k, f"onoise_{s}.rbody_thermal") ** 2 for s in stems)
print(f"rload_segments = {len(stems)}")
print(f"rload_frac_pct = {100 * power / total['onoise_total'] ** 2:.4g}")
print(f"rload_nv = {math.sqrt(body_1k / 2) * 1e9:.4g}")
