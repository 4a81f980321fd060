"""naksar's plots for the docs, each made from the project's own build output.

    python docs/plots.py [--runs DIR] WHAT...

    layout      docs/layout.png: the analog core as assembled (the pair of sampling switches, the two
                DAC sides and the comparator, with the routes between them), from the GDS that
                `make layout` writes (build/gds/naksar_analog.gds), every layer of the kit's KLayout
                layer table
    weightmap   docs/cdac_map.png: the weight map of one DAC side as layout/naksar_cdac.tcl drew it, one
                square a unit, coloured by weight, the dummy ring grey, from the map that script
                writes beside its GDS (build/gds/naksar_cdac.map), with each weight's centroid
                offset from the array's centre in unit pitches
    logic       docs/logic_layout.png: the logic block as the OpenROAD flow placed and routed it, from
                the flow bench's final GDS under DIR/spec/flow/tt/ (6_final.gds)
    offset      docs/offset_hist.png: the comparator's input offset of the 40 mismatch seeds at tt,
                read from each comp_offset run's log (offset_mv) under DIR/spec/comp_offset/
    dnl         docs/model_dnl.png: the model's static transfer of one draw (tt, sample 1: code against
                input) and the DNL and INL of each code over the 20 draws at tt (each draw's curve,
                the worst of all drawn bold), from each model_dnl run's model_dnl_out.txt and
                model_dnl_transfer.txt under DIR/spec/model_dnl/tt_sample_*/
    fft         docs/model_fft.png: the spectrum of the model's -1 dBFS sine at tt, sample 1, from
                model_sndr's model_sndr_spectrum.txt, with the run's sndr_db and sfdr_db from its
                command.log
    decision    docs/decision_time.png: the comparator's decision time against overdrive at the four
                corners (comp_decide as the model benches run it, each corner's sample 1), from
                model_sndr's model_decision_time.txt
    redundancy  prints the datasheet's table of each decision's correction range, from the weight
                table in rtl/naksar_pkg.sv: the formula, and an ideal search with that decision
                forced wrong over the whole input range (no simulation of the circuit)

DIR is a signoff output folder, build/signoff/naksar by default (that of `signoff run
signoff/naksar.toml`); the datasheet's captions name the run whose folder made each picture.
The Python is one with the klayout module and matplotlib: `make plots` makes it (build/plotenv, a
venv over $PYTHON_EXE's packages with matplotlib added).
"""
import argparse
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
DRAWN = ["naksar_analog"]


def layout_png(out=os.path.join(ROOT, "docs", "layout.png"), width=1100):
    """The drawn cells in one view, 5 um apart: now the one assembled analog core, which holds every
    other drawn cell as placed."""
    import klayout.db as db
    core = db.Layout()
    top = core.create_cell("naksar_drawn")
    x = 0
    for name in DRAWN:
        gds = os.path.join(ROOT, "build", "gds", name + ".gds")
        if not os.path.exists(gds):
            sys.exit(f"plots: {gds} is missing (make layout)")
        part = db.Layout()
        part.read(gds)
        src = part.cell(name)
        if src is None:
            sys.exit(f"plots: {gds} holds no cell {name}")
        if core.dbu != part.dbu:
            sys.exit(f"plots: {gds} has a database unit of {part.dbu}, not {core.dbu}")
        cell = core.create_cell(name)
        cell.copy_tree(src)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(5 / core.dbu)
    save_view(core, top, out, width, 1.15, 40)
    print(f"plots: wrote {out}")


def save_view(layout, top, out, width, stretch, margin):
    """A PNG of cell top of layout, every layer of the kit's KLayout layer table, on white: width
    pixels wide, the cell's aspect times stretch plus margin pixels high."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    box = top.bbox()
    view.save_image(out, width, int(width * box.height() / box.width() * stretch) + margin)


def weightmap_png(out=os.path.join(ROOT, "docs", "cdac_map.png")):
    """The DAC side's weight map: a square a unit (30 x 40 and the dummy ring), coloured by weight
    index k, with a legend of each weight's units and its centroid's offset from the centre."""
    import numpy as np
    path = os.path.join(ROOT, "build", "gds", "naksar_cdac.map")
    if not os.path.exists(path):
        sys.exit(f"plots: {path} is missing (make layout)")
    rows = table(path, 3)
    cols = [int(c) for c, _, _ in rows]
    rws = [int(r) for _, r, _ in rows]
    c0, r0 = min(cols), min(rws)
    grid = np.full((max(rws) - r0 + 1, max(cols) - c0 + 1), np.nan)
    for c, r, k in rows:
        grid[int(r) - r0, int(c) - c0] = int(k)
    weights = [450, 281, 176, 110, 69, 43, 27, 17, 10, 7, 4, 3, 2, 1]
    active = grid[1:-1, 1:-1]
    ny, nx = active.shape
    cy, cx = (ny - 1) / 2, (nx - 1) / 2
    pyplot = plt()
    cmap = pyplot.get_cmap("tab20", 14)
    img = np.ma.masked_where(grid < 0, grid)
    fig, ax = pyplot.subplots(figsize=(7.6, 5.4))
    ax.imshow(np.where(grid < 0, 1, np.nan), cmap="Greys", vmin=0, vmax=4, origin="lower",
              extent=(c0 - 0.5, c0 + grid.shape[1] - 0.5, r0 - 0.5, r0 + grid.shape[0] - 0.5))
    ax.imshow(img, cmap=cmap, vmin=-0.5, vmax=13.5, origin="lower",
              extent=(c0 - 0.5, c0 + grid.shape[1] - 0.5, r0 - 0.5, r0 + grid.shape[0] - 0.5))
    handles = []
    for k, w in enumerate(weights):
        ys, xs = np.nonzero(active == k)
        if len(xs) != w:
            sys.exit(f"plots: {path}: weight {k} has {len(xs)} units, not {w}")
        dx, dy = xs.mean() - cx, ys.mean() - cy
        handles.append(pyplot.Rectangle((0, 0), 1, 1, color=cmap(k),
                                        label=f"{w:3d} (k={k}): centroid {dx:+.3f}, {dy:+.3f}"))
    ax.set_aspect(3.6 / 5.5)   # the units' pitch: 5.5 um across a row, 3.6 um up a column
    ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7,
              title="units: centroid off the centre\n(columns, rows)", title_fontsize=7)
    ax.set_xlabel("column (dummy ring at -1 and 30)")
    ax.set_ylabel("row (dummy ring at -1 and 40)")
    ax.set_title("naksar_cdac: weight map of one side (layout/naksar_cdac.tcl)")
    fig.savefig(out, bbox_inches="tight")    # the legend stands outside the axes
    print(f"plots: wrote {out}")


def logic_png(runs, out=os.path.join(ROOT, "docs", "logic_layout.png"), width=700):
    """The placed and routed logic block, every layer of the kit's KLayout layer table."""
    import klayout.db as db
    gds = os.path.join(runs, "spec", "flow", "tt", "results", "sky130hd", "naksar_logic", "base", "6_final.gds")
    if not os.path.exists(gds):
        sys.exit(f"plots: {gds} is missing (the flow bench's run)")
    block = db.Layout()
    block.read(gds)
    top = block.top_cell()
    box, dbu = top.bbox(), block.dbu      # read first: the view takes the layout and frees it
    save_view(block, top, out, width, 1.1, 30)
    print(f"plots: wrote {out} ({box.width() * dbu:.1f} x {box.height() * dbu:.1f} um)")


NUMBER = r"([-+0-9.eE]+|nan|inf)"


def figures(log, name):
    """Every value printed as `name = number` in a run's log; a line that names the figure and
    does not parse stops the script."""
    values = []
    with open(log) as f:
        for line in f:
            if re.match(rf"\s*{name}\s*=", line):
                m = re.match(rf"\s*{name}\s*=\s*{NUMBER}\s*$", line)
                if not m:
                    sys.exit(f"plots: {log}: cannot read: {line.strip()}")
                values.append(float(m.group(1)))
    return values


def run_folders(runs, bench, pattern):
    folders = sorted(glob.glob(os.path.join(runs, "spec", bench, pattern)))
    if not folders:
        sys.exit(f"plots: no run folder {os.path.join(runs, 'spec', bench, pattern)}")
    return folders


def plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "figure.dpi": 100})
    return pyplot


def offset_png(runs, out=os.path.join(ROOT, "docs", "offset_hist.png")):
    """The 40 seeds' offsets at tt: a histogram, the mean and mean +- 3 sigma, the +-6 mV limit."""
    import numpy as np
    vals = []
    for d in run_folders(runs, "comp_offset", "tt_sample_*"):
        v = figures(os.path.join(d, "run.log"), "offset_mv")
        if len(v) != 1:
            sys.exit(f"plots: {d}/run.log: {len(v)} values of offset_mv, expected 1")
        vals += v
    if len(vals) != 40:
        sys.exit(f"plots: {len(vals)} comp_offset seeds at tt, expected 40")
    v = np.array(vals)
    m, sd = v.mean(), v.std(ddof=1)
    p = plt()
    fig, ax = p.subplots(figsize=(5.0, 3.0))
    ax.hist(v, bins=np.arange(-6.5, 6.6, 0.5), color="#4a7ab5", edgecolor="white")
    for x, style in ((m, "-"), (m - 3 * sd, "--"), (m + 3 * sd, "--")):
        ax.axvline(x, color="black", linestyle=style, linewidth=1)
    for x in (-6, 6):
        ax.axvline(x, color="#c03030", linewidth=1.5)
    ax.set_xlabel("comparator input offset (mV)")
    ax.set_ylabel("seeds")
    ax.set_title(f"40 mismatch seeds at tt: mean {m:+.2f} mV, sigma {sd:.2f} mV\n"
                 f"mean +- 3 sigma {m - 3 * sd:+.2f} to {m + 3 * sd:+.2f} mV (limit +-6, red)")
    fig.tight_layout()
    fig.savefig(out)
    print(f"plots: wrote {out} (mean {m:+.3f} mV, sigma {sd:.3f} mV, n = {len(v)})")


def table(path, ncol):
    """The rows of a whitespace table with # comments; every row must hold ncol numbers."""
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            parts = line.split()
            if len(parts) != ncol:
                sys.exit(f"plots: {path}:{n}: {len(parts)} columns, expected {ncol}")
            try:
                rows.append([float(x) for x in parts])
            except ValueError:
                sys.exit(f"plots: {path}:{n}: cannot read: {line}")
    if not rows:
        sys.exit(f"plots: {path} holds no rows")
    return rows


def dnl_png(runs, out=os.path.join(ROOT, "docs", "model_dnl.png")):
    import numpy as np
    folders = run_folders(runs, "model_dnl", "tt_sample_*")
    if len(folders) != 20:
        sys.exit(f"plots: {len(folders)} model_dnl draws at tt, expected 20")
    first = os.path.join(runs, "spec", "model_dnl", "tt_sample_1")
    ramp = np.array(table(os.path.join(first, "model_dnl_out.txt"), 2))
    p = plt()
    fig, ax = p.subplots(3, 1, figsize=(6.0, 6.6))
    ax[0].plot(ramp[:, 0], ramp[:, 1], color="#4a7ab5", linewidth=1)
    ax[0].set_xlabel("differential input (V)")
    ax[0].set_ylabel("code")
    ax[0].set_title("model: static transfer, tt, draw 1 (a ramp over +-1.1 V)")
    worst = (0.0, 0.0, None)
    for d in folders:
        t = np.array(table(os.path.join(d, "model_dnl_transfer.txt"), 4))
        ax[1].plot(t[:, 0], t[:, 2], color="#b0b0b0", linewidth=0.5)
        ax[2].plot(t[:, 0], t[:, 3], color="#b0b0b0", linewidth=0.5)
        dmax, imax = np.abs(t[:, 2]).max(), np.abs(t[:, 3]).max()
        if dmax > worst[0]:
            worst = (dmax, imax, t, os.path.basename(d))
    t = worst[2]
    ax[1].plot(t[:, 0], t[:, 2], color="#c03030", linewidth=0.8)
    ax[2].plot(t[:, 0], t[:, 3], color="#c03030", linewidth=0.8)
    for a in (ax[1], ax[2]):
        a.axhline(0, color="black", linewidth=0.5)
        a.set_xlabel("code")
    for y in (-0.9, 0.9):
        ax[1].axhline(y, color="#c03030", linestyle="--", linewidth=0.8)
    ax[1].set_ylabel("DNL (LSB)")
    ax[2].set_ylabel("INL (LSB)")
    ax[1].set_title(f"DNL, 20 draws at tt (grey); the worst, {worst[3]}, red: {worst[0]:.2f} LSB\n(limit +-0.9, dashed)")
    ax[2].set_title("INL (end-point), the same draws")
    fig.tight_layout()
    fig.savefig(out)
    print(f"plots: wrote {out} (worst DNL {worst[0]:.3f} LSB in {worst[3]})")


def fft_png(runs, out=os.path.join(ROOT, "docs", "model_fft.png")):
    import numpy as np
    d = os.path.join(runs, "spec", "model_sndr", "tt_sample_1")
    sp = np.array(table(os.path.join(d, "model_sndr_spectrum.txt"), 3))
    log = os.path.join(d, "command.log")
    sndr, sfdr, fin = (figures(log, n) for n in ("sndr_db", "sfdr_db", "f_in_khz"))
    if len(sndr) != 1 or len(sfdr) != 1 or len(fin) != 1:
        sys.exit(f"plots: {log}: expected one sndr_db, sfdr_db and f_in_khz")
    p = plt()
    fig, ax = p.subplots(figsize=(6.0, 3.2))
    ax.plot(sp[1:, 1] / 1e3, sp[1:, 2], color="#4a7ab5", linewidth=0.6)
    ax.set_xlim(0, 250)
    ax.set_ylim(-140, 5)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dB against full scale")
    ax.set_title(f"model, tt, draw 1: {len(sp) * 2 - 2} conversions of a {fin[0]:.2f} kHz sine at -1 dBFS\n"
                 f"SNDR {sndr[0]:.1f} dB, SFDR {sfdr[0]:.1f} dB (kT/C and comparator noise, mismatch)")
    fig.tight_layout()
    fig.savefig(out)
    print(f"plots: wrote {out} (sndr {sndr[0]:.2f} dB)")


def decision_png(runs, out=os.path.join(ROOT, "docs", "decision_time.png")):
    import numpy as np
    p = plt()
    fig, ax = p.subplots(figsize=(5.0, 3.2))
    for corner, color in (("tt", "#202020"), ("ss_cold", "#4a7ab5"), ("ss_hot", "#c03030"), ("ff_hot", "#30a030")):
        d = os.path.join(runs, "spec", "model_sndr", f"{corner}_sample_1")
        t = np.array(table(os.path.join(d, "model_decision_time.txt"), 3))
        ax.semilogx(t[:, 0], t[:, 1], "o-", color=color, label=f"{corner}, rising")
        ax.semilogx(t[:, 0], t[:, 2], "s--", color=color, label=f"{corner}, falling")
    ax.set_xlabel("overdrive beyond the trip point (mV)")
    ax.set_ylabel("decision time (ns)")
    ax.set_title("comparator, extracted core:\nlatch clock edge to SR output at vdd/2")
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out)
    print(f"plots: wrote {out}")


def read_weights():
    """The weight table of rtl/naksar_pkg.sv, k = 0 (decided first) to 13."""
    text = open(os.path.join(ROOT, "rtl", "naksar_pkg.sv")).read()
    m = re.search(r"WEIGHTS\s*=\s*\{(.*?)\};", text, re.S)
    if not m:
        sys.exit("plots: no WEIGHTS in rtl/naksar_pkg.sv")
    w = [int(x) for x in re.findall(r"11'd(\d+)", m.group(1))]
    if len(w) != 14:
        sys.exit(f"plots: {len(w)} weights in rtl/naksar_pkg.sv, expected 14")
    return w[::-1]          # written k = 13 first


def redundancy_table():
    """Each decision's correction range: r_k = (S_k - w_k + 1) / 2 code units (S_k the sum of the
    later weights), and the smallest residue at decision k for which an ideal search with decision
    k forced the wrong way ends more than 1 unit from the right code (inputs every 0.01 unit)."""
    import numpy as np
    w = read_weights()

    def convert(x, flip=None):
        level, code = 0.0, 0                 # the DAC level relative to mid-scale, in code units
        for k, wk in enumerate(w):
            above = x > level
            res = x - level
            if k == flip:
                above = not above
                seen = res
            if k == len(w) - 1:
                code += wk if above else 0
                break
            level += wk / 2 if above else -wk / 2
            code += wk if above else 0
        return code, (seen if flip is not None else None)

    xs = np.arange(-599.995, 600, 0.01)
    print("| k | weight | set | later sum S_k | r_k = (S_k - w_k + 1)/2 (codes) | r_k at tt (mV) | forced wrong: code off by > 1 from a residue of (codes) |")
    print("|---|---|---|---|---|---|---|")
    up = {0, 3, 6, 8, 11}
    for k, wk in enumerate(w):
        later = sum(w[k + 1:])
        r = (later - wk + 1) / 2
        bad = [abs(res) for x in xs for c0 in [convert(x)[0]] for c1, res in [convert(x, k)] if abs(c1 - c0) > 1]
        worst = f"{min(bad):.2f}" if bad else "never"
        print(f"| {k} | {wk} | {'up' if k in up else 'down'} | {later} | {r:g} | {r / 0.506:.1f} | {worst} |")
    print("(mV at tt: one code unit is 1/506 V, adc_dc's gain at tt in the CI run of 40eb589)")


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description="naksar's plots for the docs")
    ap.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff", "naksar"))
    ap.add_argument("what", nargs="*", default=["layout"])
    a = ap.parse_args()
    for w in a.what:
        if w == "layout":
            layout_png()
        elif w == "logic":
            logic_png(a.runs)
        elif w == "weightmap":
            weightmap_png()
        elif w == "dnl":
            dnl_png(a.runs)
        elif w == "fft":
            fft_png(a.runs)
        elif w == "decision":
            decision_png(a.runs)
        elif w == "offset":
            offset_png(a.runs)
        elif w == "redundancy":
            redundancy_table()
        else:
            sys.exit(f"plots: no plot named {w}")
