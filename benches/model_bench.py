"""model_bench: the command benches of naksar's real-number model (model/naksar_model.sv).

    python3 benches/model_bench.py sndr | dnl | match | redundancy

signoff starts it in the project's root once for each corner and sample of its rows, with
$SIGNOFF_HEADER (models, corner, temperature, seed; mismatch on for a sampled row) and
$SIGNOFF_NETLIST (the leaf cells the bench lists in `cell`), and $SIGNOFF_DIR, where it works.

1. The blocks. The block benches' own decks are run in $SIGNOFF_DIR through that header and netlist,
   so each sample is that draw's mismatch at that corner: each deck's first line, then the header
   and the netlist, then the rest of the deck with its `.include $ROOT/...` levels written in (as
   signoff runs a deck). A deck's resolution is set only through the `set` lines it names for that
   purpose (BLOCKS below); its circuit is the block bench's own, and so are its measures but those
   that MEASURES below takes another way, each with its reason:
     dac_cap      every weight of both DAC sides (two instances, each its own draw), AC at 1 kHz
     top_plate    each side's top-plate parasitic at the common modes 0.9, 0.99 and 1.125 V
     sample_qv    each side's top-plate charge Q(Vd) after sampling (the forcing voltage is v0)
     comp_decide  the trip point by comp_offset's bisection (the offset), then the decision time at
                  each overdrive of a list, both polarities
     preamp_noise the preamp's integrated input-referred noise (.noise: an estimate)
   Their figures go to model_params.txt (the model's only source of figures) and the decision times
   to model_decision_time.txt (overdrive in mV, rise and fall in ns).
2. The model: rtl/ and model/ compiled by Icarus Verilog into $SIGNOFF_DIR and run on a list of
   inputs, one conversion each, at the clock of the specification (8 MHz), with a seed from
   $SIGNOFF_SEED.
3. The figures, printed as `name = number`:
   sndr        a coherent sine of -1 dBFS (full scale +-1.1 V differential) at 2047/4096 of the
               sample rate (249.88 kHz at 500 kS/s), 4096 conversions: sndr_db, sfdr_db,
               enob_bits; codes and spectrum in model_sndr_codes.txt and model_sndr_spectrum.txt
   dnl         a slow ramp over +-1.1 V, RAMP_PER_CODE conversions per nominal code: the
               histogram's dnl_abs_max_lsb, inl_abs_max_lsb (end-point) and missing_codes, over
               the codes strictly between the lowest and highest reached; per code in
               model_dnl_transfer.txt
   match       benches/model_match.sp (the transistor converter, naksar_top through d_cosim, with
               adc_dc's circuit and timing) and the model on the same inputs in the same order, the
               model with sndr's block settings and its noise off (the transistor run has none):
               code_diff_max_lsb over adc_dc's six inputs and adc_range's -1.1 and +1.1 V, raw
               codes, none of them a point of the model's Q(Vd); each converter's gain, the
               least-squares line through its eight codes (transistor_ and model_gain_codes_per_v)
   redundancy  the model and a copy patched with tests/faults/model_flip_decision3.patch (decision
               3 flipped whenever its overdrive is below 10 mV), both on sndr's sine with the same
               figures and seed: code_diff_max_lsb and flipped_decisions (the rows'), and the same
               with the noise off in both (..._noise_off)
   Every bench also prints the figures the model took (comp_offset_mv, comp_noise_est_mv, ...).
A failed simulation, a missing figure or a model that stops exits non-zero (a crash): no figure is
printed from a run that did not happen.
"""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
TCLK_NS = 125.0            # the specification's 8 MHz clock
CYCLES = 16                # a conversion: two sampling cycles and fourteen decisions (sar_ctrl)
FULL_SCALE_V = 1.1         # the specification's full scale, +-1.1 V differential
SINE_N, SINE_J = 4096, 2047  # coherent: J odd, so every one of the N samples is a distinct phase
RAMP_PER_CODE = 12         # conversions per nominal code of the ramp
# model_match's inputs: adc_dc's six and adc_range's -1.1 and +1.1 V, none a point of sndr's Q(Vd)
MATCH_INPUTS = [-1.1, -1.0, -0.6, -0.2, 0.2, 0.6, 1.0, 1.1]
OVERDRIVES = "( 0.1m 1m 10m )"

# The block decks and the resolution each is run at (the deck's `set` lines, replaced). The rows'
# own runs of these decks keep the decks' values; the model's runs take these, each compared with
# the deck's own where it was chosen (docs/failures.md: what a coarser step changed, and why these).
# Q(Vd) on 3 points (-1.2, 0, 1.2 V) at 1 ns: its charge taken as the trapezoid over the simulator's
# own steps (MEASURES below) is the 0.1 ns deck's to 1e-5 (docs/failures.md); the trip point by 10
# halvings (a bracket of 0.04 mV) and the decisions at one step, 0.4 ns. Every bench of the model
# takes the same settings, so that model_match tests the model that makes the other rows.
BLOCKS = {
    "sndr": {
        "dac_cap": {},
        "top_plate": {},
        "sample_qv": {"qv_points": "3", "qv_step": "1n"},
        "comp_decide": {"halvings": "10", "bisect_step": "0.4n", "decide_step": "0.4n",
                        "overdrives": OVERDRIVES},
        "preamp_noise": {},
    },
}
BLOCKS["dnl"] = BLOCKS["sndr"]
BLOCKS["match"] = BLOCKS["sndr"]
BLOCKS["redundancy"] = BLOCKS["sndr"]

# Measures that the model's copies take another way (a deck's line, replaced by lines that give the
# same figure). sample_qv's charge: ngspice's `meas ... integ` sums by Simpson's rules wherever
# neighbouring time steps are equal, so at a coarse step it is not the charge that the transient
# moved; at 1 ns it read Q(Vd)'s slope 0.17% low, which put the model's gain 0.16% under the
# transistors' (docs/failures.md, "The model's gain 0.16% low"). integ() of the saved current, read
# at both ends of the window, gives the charge the transient moved at any step.
MEASURES = {
    "sample_qv": {
        f"  meas tran q{s} integ i(vcm_{s}) from=600n to=800n": [
            f"  let q{s}_t = integ(i(vcm_{s}))",
            f"  meas tran q{s}_600 find q{s}_t at=600n",
            f"  meas tran q{s}_800 find q{s}_t at=800n",
            f"  let q{s} = q{s}_800 - q{s}_600",
        ] for s in ("p", "n")
    },
}


class BenchFailed(Exception):
    pass


def say(text):
    print(text, flush=True)


def figures(*pairs):
    """Prints each (name, value) as a figure of the bench, `name = value`."""
    for name, value in pairs:
        say(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


# ---- running a deck as signoff does -----------------------------------------------------------
def inline(path):
    """A SPICE file's lines with its `.include $ROOT/...` lines written in. A file that d_cosim
    loads ($ROOT/build/....vvp) is linked into the run folder and named there, as signoff does."""
    out = []
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.I)
        if m:
            out += inline(ROOT / m.group(1))
            continue
        for rel in re.findall(r"\$ROOT/(\S+?\.vvp)", line):
            link = RUN / Path(rel).name
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(ROOT / rel)
            line = line.replace(f"$ROOT/{rel}", f"./{link.name}")
        out.append(line.replace("$ROOT", str(ROOT)))
    return out


def make_deck(bench, knobs):
    """benches/BENCH.sp through this run's header and netlist, its `set` lines given knobs."""
    lines = inline(ROOT / "benches" / f"{bench}.sp")
    for name, value in knobs.items():
        hits = [i for i, l in enumerate(lines) if re.match(rf"\s*set\s+{name}\s*=", l)]
        if len(hits) != 1:
            raise BenchFailed(f"{bench}.sp has {len(hits)} lines 'set {name} = ...', not one")
        lines[hits[0]] = re.sub(r"=.*", f"= {value}", lines[hits[0]])
    for line, instead in MEASURES.get(bench, {}).items():
        hits = [i for i, l in enumerate(lines) if l == line]
        if len(hits) != 1:
            raise BenchFailed(f"{bench}.sp has {len(hits)} lines '{line.strip()}', not one")
        lines[hits[0]:hits[0] + 1] = instead
    lines = drop_netlist_cells(lines, os.environ["SIGNOFF_NETLIST"])
    return "\n".join([lines[0], f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}"] + lines[1:]) + "\n"


def drop_netlist_cells(lines, netlist):
    """The deck's lines without its own copy of any subcircuit that the run's netlist defines (a
    drawn cell's extraction, such as naksar_comparator's), as signoff drops a deck's copies of the
    cells it supplies."""
    cells = {m.group(1).lower() for m in
             re.finditer(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.I | re.M)}
    out, skip = [], None
    for line in lines:
        m = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if skip is None and m and m.group(1).lower() in cells:
            skip = m.group(1).lower()
            continue
        if skip is not None:
            if re.match(r"\s*\.ends\b", line, re.I):
                skip = None
            continue
        out.append(line)
    return out


def run_deck(name, text):
    """Runs a deck in RUN; returns its output. Any ngspice error, a failed measure or a non-zero
    exit fails the bench."""
    deck = RUN / f"{name}.sp"
    log = RUN / f"{name}.log"
    deck.write_text(text)
    t0 = time.time()
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    out = log.read_text()
    errors = [l for l in out.splitlines()
              if re.match(r"\s*error\b", l, re.I) or "out of interval" in l or "failed!" in l]
    if rc != 0 or errors:
        raise BenchFailed(f"ngspice on {name}.sp: exit {rc}; " + "; ".join(errors[:3])
                          + f" (see {log})")
    say(f"block {name}: {time.time() - t0:.1f} s of simulation")
    return out


def figure(out, name, deck):
    m = re.findall(rf"^{name}\s*=\s*(\S+)", out, re.M)
    if not m:
        raise BenchFailed(f"{deck} printed no {name}")
    return float(m[-1])


def rows(out, pattern, deck, least):
    """The lines of a deck's output that match pattern, as tuples of numbers sorted by the first."""
    found = sorted(tuple(float(x) for x in m) for m in re.findall(pattern, out, re.M))
    if len(found) < least:
        raise BenchFailed(f"{deck} printed {len(found)} lines like '{pattern}', fewer than {least}")
    return found


def spiceinit():
    # ngspice's start-up file for this run's decks (the settings signoff gives its own decks):
    # one thread, the kit's behaviour, full digits
    (RUN / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                    "set numdgt=10\nset ngbehavior=hsa\n")


# ---- the block stage -------------------------------------------------------------------------
def blocks(kind):
    knobs = BLOCKS[kind]
    fig = {}

    out = run_deck("dac_cap", make_deck("dac_cap", knobs["dac_cap"]))
    w = rows(out, r"^weight (\S+): p (\S+) fF, n (\S+) fF", "dac_cap", 14)
    if [int(k) for k, _, _ in w] != list(range(14)):
        raise BenchFailed("dac_cap printed not every weight 0..13")
    fig["weights_p_f"] = [p * 1e-15 for _, p, _ in w]
    fig["weights_n_f"] = [n * 1e-15 for _, _, n in w]

    out = run_deck("top_plate", make_deck("top_plate", knobs["top_plate"]))
    cp = rows(out, r"^cm (\S+): cp_p (\S+) fF, cp_n (\S+) fF", "top_plate", 1)
    fig["cp_cm_v"] = [c for c, _, _ in cp]
    fig["cp_p_f"] = [p * 1e-15 for _, p, _ in cp]
    fig["cp_n_f"] = [n * 1e-15 for _, _, n in cp]

    qv_deck = make_deck("sample_qv", knobs["sample_qv"])
    m = re.search(r"^vcm_p\s+\S+\s+0\s+(\S+)\s*$", qv_deck, re.M)
    if not m:
        raise BenchFailed("sample_qv.sp: no forcing source vcm_p")
    fig["v0_v"] = [float(m.group(1))]
    out = run_deck("sample_qv", qv_deck)
    qv = rows(out, r"^qv_point \S+: vd (\S+) V, qp (\S+) C, qn (\S+) C", "sample_qv", 2)
    fig["qv_vd_v"] = [v for v, _, _ in qv]
    fig["qv_p_c"] = [p for _, p, _ in qv]
    fig["qv_n_c"] = [n for _, _, n in qv]

    out = run_deck("comp_decide", make_deck("comp_decide", knobs["comp_decide"]))
    fig["offset_v"] = [figure(out, "trip_mv", "comp_decide") * 1e-3]
    dec = rows(out, r"^decide (\S+): t_rise_ns (\S+), t_fall_ns (\S+), sr_low_ok (\S+)",
               "comp_decide", 2)
    if any(ok != 1 for *_, ok in dec):
        raise BenchFailed("comp_decide: the SR output was not low before a decision that must raise it")
    fig["od_v"] = [o for o, _, _, _ in dec]
    fig["t_rise_ns"] = [r for _, r, _, _ in dec]
    fig["t_fall_ns"] = [f for _, _, f, _ in dec]

    out = run_deck("preamp_noise", make_deck("preamp_noise", knobs["preamp_noise"]))
    fig["noise_v"] = [figure(out, "vn_in_mv", "preamp_noise") * 1e-3]

    fig["vref_v"] = [float(os.environ["SIGNOFF_VREF"])]
    fig["temp_c"] = [float(os.environ["SIGNOFF_TEMP"])]
    return fig


def write_params(fig, path):
    lines = [f"# naksar_model's figures, written by benches/model_bench.py from the block decks run in",
             f"# this folder (corner {os.environ.get('SIGNOFF_CORNER')}, seed "
             f"{os.environ.get('SIGNOFF_SEED', 'none')}); units in each name's suffix"]
    for name, values in fig.items():
        lines.append(f"{name} {len(values)} " + " ".join(f"{v:.10g}" for v in values))
    path.write_text("\n".join(lines) + "\n")


def write_decision_times(fig):
    rows = ["# comp_decide at each overdrive, this run: overdrive (mV), rise (ns), fall (ns)"]
    for od, tr, tf in zip(fig["od_v"], fig["t_rise_ns"], fig["t_fall_ns"]):
        rows.append(f"{od * 1e3:.6g} {tr:.6g} {tf:.6g}")
    (RUN / "model_decision_time.txt").write_text("\n".join(rows) + "\n")


def print_used(fig):
    """The figures the model took, as figures of this bench (the parasitic at v0)."""
    c_p = sum(fig["weights_p_f"]) + fig["cp_p_f"][0]
    c_n = sum(fig["weights_n_f"]) + fig["cp_n_f"][0]
    k_t = 1.380649e-23 * (fig["temp_c"][0] + 273.15)
    figures(("comp_offset_mv", fig["offset_v"][0] * 1e3),
            ("comp_noise_est_mv", fig["noise_v"][0] * 1e3),
            ("ktc_noise_uv", math.sqrt(k_t / c_p + k_t / c_n) * 1e6),
            ("array_p_ff", sum(fig["weights_p_f"]) * 1e15),
            ("array_n_ff", sum(fig["weights_n_f"]) * 1e15),
            ("top_plate_p_ff", fig["cp_p_f"][0] * 1e15),
            ("top_plate_n_ff", fig["cp_n_f"][0] * 1e15),
            ("t_decide_0p1mv_ns", max(fig["t_rise_ns"][0], fig["t_fall_ns"][0])))


# ---- the model -------------------------------------------------------------------------------
def compile_model(model_dir, name):
    srcs = [ROOT / "rtl" / f for f in ("naksar_pkg.sv", "weight_acc.sv", "sar_ctrl.sv",
                                       "naksar_logic.sv")]
    srcs += [model_dir / "naksar_model.sv", model_dir / "tb_naksar_model.sv"]
    vvp = RUN / f"{name}.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-s", "tb_naksar_model", "-o", str(vvp)]
                       + [str(s) for s in srcs], capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchFailed(f"iverilog on {name}: {r.stdout}{r.stderr}")
    return vvp


def run_model(vvp, params, inputs, name, seed, extra=()):
    """Converts each input once; returns the codes in the order of the inputs, the model's log
    and its count of unresolved decisions."""
    inp = RUN / f"{name}_inputs.txt"
    codes = RUN / f"{name}_out.txt"
    inp.write_text("".join(f"{v:.9f}\n" for v in inputs))
    t0 = time.time()
    r = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+seed={seed}",
                        f"+tclk_ns={TCLK_NS}", f"+inputs={inp}", f"+codes={codes}", *extra],
                       cwd=RUN, capture_output=True, text=True)
    (RUN / f"{name}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "FATAL" in r.stdout + r.stderr or not codes.exists():
        raise BenchFailed(f"the model {name} stopped: {(r.stdout + r.stderr).strip()[-400:]}")
    data = np.loadtxt(codes, ndmin=2)
    if len(data) != len(inputs):
        raise BenchFailed(f"the model {name} gave {len(data)} codes for {len(inputs)} inputs")
    if not np.allclose(data[:, 0], np.round(np.asarray(inputs), 9), atol=2e-9):
        raise BenchFailed(f"the model {name} wrote its codes against other inputs")
    m = re.search(r"(\d+) decisions unresolved", r.stdout)
    if not m:
        raise BenchFailed(f"the model {name} did not report its unresolved decisions")
    say(f"model {name}: {len(inputs)} conversions in {time.time() - t0:.1f} s")
    return data[:, 1].astype(int), r.stdout, int(m.group(1))


def model_seed():
    return 1 + int(os.environ.get("SIGNOFF_SEED") or 0)


def sine_inputs():
    amp = FULL_SCALE_V * 10 ** (-1 / 20)
    return [amp * math.sin(2 * math.pi * SINE_J * n / SINE_N) for n in range(SINE_N)]


# ---- the benches -----------------------------------------------------------------------------
def bench_sndr(fig, params):
    vvp = compile_model(ROOT / "model", "model")
    codes, _, unresolved = run_model(vvp, params, sine_inputs(), "model_sndr", model_seed())
    x = codes - codes.mean()
    power = np.abs(np.fft.rfft(x)) ** 2
    sig = power[SINE_J]
    rest = np.delete(power[1:], SINE_J - 1)      # every bin but DC and the signal's
    sndr = 10 * math.log10(sig / rest.sum())
    sfdr = 10 * math.log10(sig / rest.max())
    fs = 1e9 / (CYCLES * TCLK_NS)
    full = (600.0 * SINE_N / 2) ** 2             # the power of a sine of 600 codes peak
    with open(RUN / "model_sndr_codes.txt", "w") as f:
        f.write(f"# model_sndr, corner {os.environ.get('SIGNOFF_CORNER')}, seed "
                f"{os.environ.get('SIGNOFF_SEED', 'none')}: conversion, input (V), code\n")
        for n, (v, c) in enumerate(zip(sine_inputs(), codes)):
            f.write(f"{n} {v:.9f} {c}\n")
    with open(RUN / "model_sndr_spectrum.txt", "w") as f:
        f.write("# model_sndr: bin, frequency (Hz), power (dB against a sine of 600 codes peak)\n")
        for k, p in enumerate(power):
            f.write(f"{k} {k * fs / SINE_N:.6g} {10 * math.log10(max(p, 1e-30) / full):.4f}\n")
    figures(("signal_codes_peak", math.sqrt(sig) * 2 / SINE_N),
            ("f_in_khz", SINE_J * fs / SINE_N / 1e3),
            ("unresolved_decisions", unresolved),
            ("sfdr_db", sfdr),
            ("enob_bits", (sndr - 1.76) / 6.02),
            ("sndr_db", sndr))


def bench_dnl(fig, params):
    vvp = compile_model(ROOT / "model", "model")
    n = int(round(2 * FULL_SCALE_V / (fig["vref_v"][0] / 600) * RAMP_PER_CODE))
    ramp = [-FULL_SCALE_V + 2 * FULL_SCALE_V * (i + 0.5) / n for i in range(n)]
    codes, _, unresolved = run_model(vvp, params, ramp, "model_dnl", model_seed())
    lo, hi = codes.min(), codes.max()
    hits = np.bincount(codes - lo, minlength=hi - lo + 1)
    inner = hits[1:-1]                           # the end codes are cut by the ramp's ends
    if len(inner) < 100:
        raise BenchFailed(f"the ramp reached only codes {lo}..{hi}")
    width = inner / inner.mean()
    dnl = width - 1
    inl = np.cumsum(dnl) - dnl / 2               # at each code's middle
    inl -= np.linspace(inl[0], inl[-1], len(inl))  # end-point line removed
    missing = int((inner == 0).sum())
    with open(RUN / "model_dnl_transfer.txt", "w") as f:
        f.write(f"# model_dnl, corner {os.environ.get('SIGNOFF_CORNER')}, seed "
                f"{os.environ.get('SIGNOFF_SEED', 'none')}: a ramp of {n} conversions over "
                f"+-{FULL_SCALE_V} V; code, hits, dnl (LSB), inl (LSB, end-point)\n")
        for c, h, d, i in zip(range(lo + 1, hi), inner, dnl, inl):
            f.write(f"{c} {h} {d:.5f} {i:.5f}\n")
    figures(("code_lowest", int(lo)),
            ("code_highest", int(hi)),
            ("hits_per_code", float(inner.mean())),
            ("unresolved_decisions", unresolved),
            ("inl_abs_max_lsb", float(np.abs(inl).max())),
            ("missing_codes", missing),
            ("dnl_abs_max_lsb", float(np.abs(dnl).max())))


def bench_match(fig, params):
    # the transistor converter: benches/model_match.sp (adc_dc's circuit, source and timing on the
    # eight inputs), run as signoff runs a deck, in this folder
    out = run_deck("model_match_transistors", make_deck("model_match", {}))
    conv = rows(out, r"^conversion (\S+): vd (\S+) V, code (\S+)", "model_match.sp", 9)
    numbers = [int(k) for k, _, _ in conv]
    if numbers != list(range(1, 10)):
        raise BenchFailed(f"model_match.sp printed conversions {numbers}, not 1..9")
    inputs = [round(v, 6) for _, v, _ in conv]
    tran = [int(round(c)) for _, _, c in conv]
    if inputs != MATCH_INPUTS + [0.0]:
        raise BenchFailed(f"model_match.sp's inputs read as {inputs}, not {MATCH_INPUTS} and 0 V")
    # the model on the same inputs in the same order, after the same first conversion at 0 V
    vvp = compile_model(ROOT / "model", "model")
    codes, _, unresolved = run_model(vvp, params, [0.0] + inputs, "model_match", model_seed(),
                                     extra=["+noise_off"])
    model = [int(c) for c in codes[1:]]
    n = len(MATCH_INPUTS)
    diff = [abs(a - b) for a, b in zip(model[:n], tran[:n])]
    # gain: the least-squares line through the eight codes against the inputs, each converter
    gain_model = float(np.polyfit(MATCH_INPUTS, model[:n], 1)[0])
    gain_tran = float(np.polyfit(MATCH_INPUTS, tran[:n], 1)[0])
    with open(RUN / "model_match_codes.txt", "w") as f:
        f.write(f"# model_match, corner {os.environ.get('SIGNOFF_CORNER')}: input (V), transistor "
                f"code (benches/model_match.sp), model code (noise off, model_sndr's settings)\n")
        for v, a, b in zip(inputs, tran, model):
            f.write(f"{v:.3f} {a} {b}\n")
    for i, (v, a, b) in enumerate(zip(MATCH_INPUTS, tran, model), 1):
        figures((f"vd_{i}_v", v), (f"transistor_code_{i}", a), (f"model_code_{i}", b))
    figures(("transistor_code_zero", tran[n]),
            ("model_code_zero", model[n]),
            ("transistor_gain_codes_per_v", gain_tran),
            ("model_gain_codes_per_v", gain_model),
            ("unresolved_decisions", unresolved),
            ("code_diff_max_lsb", max(diff)))


def bench_redundancy(fig, params):
    vvp = compile_model(ROOT / "model", "model")
    flip = RUN / "flipped"
    if flip.exists():
        shutil.rmtree(flip)
    (flip / "model").mkdir(parents=True)
    for f in ("naksar_model.sv", "tb_naksar_model.sv"):
        shutil.copy(ROOT / "model" / f, flip / "model" / f)
    patch = ROOT / "tests" / "faults" / "model_flip_decision3.patch"
    r = subprocess.run(["patch", "-p1", "-d", str(flip), "-i", str(patch)],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchFailed(f"patch {patch.name}: {r.stdout}{r.stderr}")
    vvp_flip = compile_model(flip / "model", "model_flipped")
    seed = model_seed()
    result = {}
    for quiet in (True, False):   # noise off, then on (the row's)
        extra = ["+noise_off"] if quiet else []
        tag = "_noise_off" if quiet else ""
        codes, _, _ = run_model(vvp, params, sine_inputs(), "model_plain" + tag, seed, extra)
        codes_f, log, _ = run_model(vvp_flip, params, sine_inputs(), "model_flipped" + tag, seed,
                                    extra)
        m = re.search(r"flipped_decisions (\d+)", log)
        if not m:
            raise BenchFailed("the patched model did not report its flipped decisions")
        diff = np.abs(codes - codes_f)
        result[tag] = (int((diff > 0).sum()), int(m.group(1)), int(diff.max()))
    # with noise off the wrong decision alone is seen; with noise the two copies' later decisions
    # meet the same noise at other residues, which may end a code near a transition one apart
    changed, flipped, worst = result["_noise_off"]
    figures(("codes_changed_noise_off", changed),
            ("flipped_decisions_noise_off", flipped),
            ("code_diff_max_noise_off_lsb", worst))
    changed, flipped, worst = result[""]
    figures(("codes_changed", changed),
            ("flipped_decisions", flipped),
            ("code_diff_max_lsb", worst))


def main():
    kind = sys.argv[1] if len(sys.argv) == 2 else ""
    if kind not in BLOCKS:
        raise SystemExit("usage: model_bench.py sndr | dnl | match | redundancy")
    for var in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VREF", "SIGNOFF_TEMP"):
        if not os.environ.get(var):
            raise SystemExit(f"model_bench: {var} is not set (run it through signoff)")
    t0 = time.time()
    try:
        spiceinit()
        fig = blocks(kind)
        params = RUN / "model_params.txt"
        write_params(fig, params)
        write_decision_times(fig)
        say(f"blocks: {time.time() - t0:.1f} s")
        print_used(fig)
        {"sndr": bench_sndr, "dnl": bench_dnl, "match": bench_match,
         "redundancy": bench_redundancy}[kind](fig, params)
    except BenchFailed as e:
        say(f"model_bench {kind} stopped: {e}")
        sys.exit(1)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    mine = resource.getrusage(resource.RUSAGE_SELF)
    say(f"whole bench: {time.time() - t0:.1f} s, of which cpu {kids.ru_utime + kids.ru_stime:.1f} s "
        f"in ngspice and the model, {mine.ru_utime + mine.ru_stime:.1f} s in this script")


if __name__ == "__main__":
    main()
