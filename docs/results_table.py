"""results_table: the README's table of every row, from a signoff run's values.

    python3 docs/results_table.py [RUN]     RUN: a signoff output folder (build/signoff/naksar)

Reads RUN/spec/values.csv (signoff writes it: row, where, value, unit, netlist) and the rows of
signoff/naksar.toml and the locked signoff/naksar.limits.toml (their limits, stretch and about),
and prints one markdown line a row: its name, its figure, its limit, and its value at each corner
(several values at a corner, as for a sampled row or a statistic's two ends: their range and
count). A row with no value prints "not run". It
adds nothing: every figure is as signoff wrote it.
"""
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def rows():
    out = []
    for name in ("signoff/naksar.limits.toml", "signoff/naksar.toml"):
        with open(os.path.join(ROOT, name), "rb") as f:
            out += tomllib.load(f).get("spec", [])
    return out


def limit(r):
    lo, hi = r.get("min"), r.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    return f"<= {hi:g}"


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "naksar")
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.exists(path):
        sys.exit(f"results_table: {path} is missing")
    values = {}
    with open(path) as f:
        for rec in csv.DictReader(f):
            values.setdefault(rec["row"], []).append(rec)
    print("| row | figure | limit | unit | " + " | ".join(CORNERS) + " | other |")
    print("|---|---|---|---|" + "---|" * (len(CORNERS) + 1))
    for r in rows():
        recs = values.get(r["name"], [])
        cells, other, unit = {}, [], r.get("unit", "")
        per = {}
        for rec in recs:
            where = rec["where"]
            unit = unit or rec.get("unit", "")
            corner = next((c for c in CORNERS if where == c or where.startswith(c + " ") or where.startswith(c + ",")), None)
            if corner:
                per.setdefault(corner, []).append((where, float(rec["value"])))
            else:
                other.append(f"{rec['value']} ({where})")
        for corner, vals in per.items():
            if len(vals) == 1 and vals[0][0] == corner:
                cells[corner] = f"{vals[0][1]:.4g}"
            else:
                # several values at a corner (samples, points of `at`, a statistic's two ends):
                # their range and how many, as signoff wrote them
                v = [x for _, x in vals]
                cells[corner] = f"{min(v):.4g} to {max(v):.4g} ({len(v)} values)"
        name = r["name"] + (" (stretch)" if r.get("stretch") else "")
        line = [name, r["figure"], limit(r), unit] + [cells.get(c, "") for c in CORNERS] + ["; ".join(other)]
        if not recs:
            line[-1] = "not run"
        print("| " + " | ".join(line) + " |")


if __name__ == "__main__":
    main()
