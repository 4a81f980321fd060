"""results_table: docs/results.md, every row of the project with the values of one CI run.

    python3 docs/results_table.py RUN COMMIT [DRAWN_RUN] > docs/results.md
        RUN: a signoff output folder (build/signoff/naksar of `signoff run signoff/naksar.toml`)
        COMMIT: the commit that the run ran, named in the file's first lines
        DRAWN_RUN: the same run's build/signoff/drawn (`signoff run signoff/drawn.toml`), whose
            rows and cell figures follow in a table of their own

Reads RUN/spec/values.csv (signoff writes it: row, where, value, unit, netlist) and the rows of
signoff/naksar.toml and the locked signoff/naksar.limits.toml (their limits, stretch and about),
and prints a markdown file: its first line says that it is generated, and by what; then one line a
row: its name, its figure, its limit, and its value at each corner (several values at a corner, as
for a sampled row or a statistic's two ends: their range and count). A row with no value prints
"not run". With DRAWN_RUN, the rows of signoff/drawn.toml the same way, and the figures of its
report.json (each drawn cell's area and extracted wiring). Then the margins: for each row with a
limit other than zero, the least distance of any of its values from the limit, as a share of the
limit (of half the window for a row with two limits), the rows whose margin is under 10%, tightest
first, and the rows whose values sit on the limit. It adds nothing to the values: every
figure is as signoff wrote it.
"""
import csv
import json
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def rows(configs=("signoff/naksar.limits.toml", "signoff/naksar.toml")):
    out = []
    for name in configs:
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


def margin(r, vals):
    """The least margin of vals to the row's limits (None if the row has no value, or only a zero
    limit): for a row with both limits (a window), the least distance to either as a share of half
    the window; for a row with one non-zero limit, the least distance to it as a share of it. A row
    whose every value sits on a limit (a flag, a count, a code that cannot pass it) gives 0."""
    if not vals:
        return None
    lo, hi = r.get("min"), r.get("max")
    if lo is not None and hi is not None:
        if hi == lo:
            return 0.0
        return min(min(vals) - lo, hi - max(vals)) / ((hi - lo) / 2)
    if lo is not None and lo != 0:
        return (min(vals) - lo) / abs(lo)
    if hi is not None and hi != 0:
        return (hi - max(vals)) / abs(hi)
    return None


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.exists(path):
        sys.exit(f"results_table: {path} is missing")
    values = {}
    with open(path) as f:
        for rec in csv.DictReader(f):
            values.setdefault(rec["row"], []).append(rec)
    return values


def table(specs, values, margins):
    """Prints one line a row of specs with its values; appends each row's margin to margins."""
    print("| row | figure | limit | unit | " + " | ".join(CORNERS) + " | other |")
    print("|---|---|---|---|" + "---|" * (len(CORNERS) + 1))
    for r in specs:
        recs = values.get(r["name"], [])
        cells, other, unit = {}, [], r.get("unit", "")
        per = {}
        allv = []
        for rec in recs:
            where = rec["where"]
            unit = unit or rec.get("unit", "")
            allv.append(float(rec["value"]))
            corner = next((c for c in CORNERS if where == c or where.startswith(c + " ") or where.startswith(c + ",")), None)
            if corner:
                per.setdefault(corner, []).append((where, float(rec["value"])))
            else:
                other.append(f"{rec['value']} ({where})")
        for corner, vals in per.items():
            if len(vals) == 1 and vals[0][0] == corner:
                cells[corner] = f"{vals[0][1]:.4g}"
            else:
                v = [x for _, x in vals]
                cells[corner] = f"{min(v):.4g} to {max(v):.4g} ({len(v)} values)"
        name = r["name"] + (" (stretch)" if r.get("stretch") else "")
        line = [name, r["figure"], limit(r), unit] + [cells.get(c, "") for c in CORNERS] + ["; ".join(other)]
        if not recs:
            line[-1] = "not run"
        print("| " + " | ".join(line) + " |")
        m = margin(r, allv)
        if m is not None and not r.get("stretch"):
            margins.append((m, r["name"], limit(r), unit))


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    run, commit = sys.argv[1], sys.argv[2]
    drawn = sys.argv[3] if len(sys.argv) == 4 else None
    values = read_values(run)
    made = f"python3 docs/results_table.py {' '.join(sys.argv[1:])}"
    print(f"Generated by `{made}` from the values that `signoff run signoff/naksar.toml`"
          + (" and `signoff run signoff/drawn.toml`" if drawn else "")
          + f" wrote (spec/values.csv) in the CI run of commit {commit}.")
    print()
    print("# naksar: every row and its values")
    print()
    print("Every row of signoff/naksar.toml and of its locked limits, with each value as signoff wrote it. "
          "A row with several values at a corner (mismatch draws, points of `at`, a statistic's two "
          "ends) shows their range and count; stretch rows gate nothing.")
    print()
    margins = []
    table(rows(), values, margins)
    if drawn:
        print()
        print("## The drawn cells alone (signoff/drawn.toml)")
        print()
        print("The rows of signoff/drawn.toml, each on one drawn block's extraction, and the figures "
              "that signoff wrote for each drawn cell (report.json).")
        print()
        table(rows(("signoff/drawn.toml",)), read_values(drawn), margins)
        path = os.path.join(drawn, "report.json")
        if not os.path.exists(path):
            sys.exit(f"results_table: {path} is missing")
        with open(path) as f:
            figures = json.load(f).get("figures", {})
        print()
        print("| figure | value |")
        print("|---|---|")
        for k in sorted(figures):
            v = figures[k]
            print(f"| {k} | {v:.4g} |" if isinstance(v, (int, float)) else f"| {k} | {v} |")
    print()
    print("## Margins under 10%")
    print()
    print("Each row with a limit other than zero, stretch rows left out: the least distance of any of "
          "its values (every corner, draw and point) from its limit, as a share of the limit, or of "
          "half the window for a row with two limits; tightest first. Then the rows whose every value "
          "sits on the limit: flags, counts and codes that the figure cannot pass, and rows met exactly "
          "at their limit.")
    print()
    print("| row | limit | unit | margin |")
    print("|---|---|---|---|")
    on_limit = []
    for m, name, lim, unit in sorted(margins):
        if m == 0:
            on_limit.append(f"{name} ({lim})")
        elif m < 0.10:
            print(f"| {name} | {lim} | {unit} | {100 * m:.1f}% |")
    print()
    print("On the limit: " + (", ".join(on_limit) if on_limit else "none") + ".")

if __name__ == "__main__":
    main()
