"""dac_charge_patterns: prints the bit lines (vbp0..vbp13, vbn0..vbn13) of benches/dac_charge.sp.

    python3 benches/dac_charge_patterns.py UNIT_FF CP_FF

The plan's search on an ideal charge model of the two DAC sides, for dac_charge's seven inputs
vd = 0.0, -1.0, -0.6, -0.2, 0.2, 0.6, 1.0 V (one conversion every 2 us): each side's top plate
samples 0.9 V +- vd/2 with its bottom plates at the start levels (the up set {450, 110, 27, 10, 3} at
0 V, the rest at vref = 1.2 V), then decision k (k = 0..12, at 375 + 125 k ns into the conversion)
compares the tops and moves one side's weight k, as rtl/sar_ctrl.sv does (the P side when
UP_SET[k] xor dec): a bottom plate's step moves its top by vref x C_k / (sum of C + CP). Weight k is
w_k x UNIT; CP is what else hangs on each top plate. Decision 13 moves nothing (its result is the
code's last unit), so bp13 and bn13 stay at vref. Edges take 0.2 ns; each conversion starts by
putting every moved plate back to its start level at its 2 us boundary.

The lines go into dac_charge.sp as they are (the deck's header names the UNIT and CP used);
stderr gets each conversion's ideal end residue, which dac_charge's row resid_max_mv checks on the
circuit. The deck's lines before the drawn DAC were this script's output for 9.245 330.
"""
import sys

WEIGHTS = [450, 281, 176, 110, 69, 43, 27, 17, 10, 7, 4, 3, 2, 1]
UP_SET = {0, 3, 6, 8, 11}
VREF = 1.2
INPUTS = (0.0, -1.0, -0.6, -0.2, 0.2, 0.6, 1.0)


def search(caps, cp):
    """Each bit line's edges [(t_ns, level)] and each conversion's end residue (V)."""
    ct = sum(caps) + cp
    start = [0 if k in UP_SET else 1 for k in range(14)]
    edges = {(s, k): [] for s in "pn" for k in range(14)}
    residues = []
    for i, vd in enumerate(INPUTS):
        t0 = 2000 * i
        bits = {"p": start[:], "n": start[:]}
        top = {"p": 0.9 + vd / 2, "n": 0.9 - vd / 2}
        for k in range(13):
            dec = 1 if top["p"] - top["n"] > 0 else 0
            s = "p" if (k in UP_SET) ^ dec else "n"
            bits[s][k] ^= 1
            top[s] += (1 if bits[s][k] else -1) * VREF * caps[k] / ct
            edges[(s, k)].append((t0 + 375 + 125 * k, bits[s][k]))
        residues.append(top["p"] - top["n"])
        if i < len(INPUTS) - 1:
            for s in "pn":
                for k in range(14):
                    if bits[s][k] != start[k]:
                        edges[(s, k)].append((t0 + 2000, start[k]))
    return start, edges, residues


def lines(start, edges):
    level = lambda b: "{vdd}" if b else "0"
    out = []
    for s in "pn":
        for k in range(14):
            cur = start[k]
            pts = [f"0n {level(cur)}"]
            for t, b in edges[(s, k)]:
                pts += [f"{t}n {level(cur)}", f"{t}.2n {level(b)}"]
                cur = b
            out.append(f"vb{s}{k} b{s}{k} 0 pwl({' '.join(pts)})")
    return out


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.split("\n\n")[1])
    unit, cp = float(sys.argv[1]) * 1e-15, float(sys.argv[2]) * 1e-15
    start, edges, residues = search([w * unit for w in WEIGHTS], cp)
    print("\n".join(lines(start, edges)))
    print("ideal end residues (mV): " + ", ".join(f"{r * 1e3:.3f}" for r in residues), file=sys.stderr)
