"""Linearity record of the rowsensebuffer from its model (make linearity; outside CI).

For each corner in CORNERS the model bench runs under signoff (`signoff sim signoff/rsb.toml
model --corner C --out build/linearity/C`): its block runs give the model's parameters at that
corner (rsb_core extracted, the other blocks schematic) and its own transistor runs give THD at
10 MHz, 0.4 Vppd. One more transistor run at each corner (single-line, 100 MHz, 0.4 Vppd)
checks the model's frequency trend. The model then sweeps THD over the differential output
amplitude and the tone's frequency for the balanced and the single-line drive, and this
script writes doc/linearity.md (tables, the points above -40 dBc) and doc/linearity.png.

    python3 review/linearity.py [--runs DIR]

--runs DIR reads the bench runs already in DIR/CORNER (each made by the signoff command above)
instead of running them (and the transistor checks, if they are there). The record also shows
review/thd_check.toml (`make thd-check`), the thd bench against the transient it replaced.
Exits non-zero if a run or a figure fails.
"""

from __future__ import annotations

import argparse
import datetime as dt
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from rsb import bench as B  # noqa: E402
from rsb import model as M  # noqa: E402
from rsb.measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold")  # typical, and the corner of the worst single-line THD in the last whole run
AMPLITUDES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)  # V, differential peak-to-peak output
FREQS = (1e6, 2e6, 5e6, 10e6, 20e6, 50e6, 100e6, 200e6)  # Hz
LIMIT = -40.0  # dBc, the locked THD row (10 MHz, 0.4 Vppd)
CHECK_F = 100e6  # Hz, a transistor run of the single-line drive, 0.4 Vppd, beside the model's
DRIVES = {"bal": "balanced", "se": "single-line (whole EMF on inp)"}
OUT_MD = os.path.join(ROOT, "doc", "linearity.md")
OUT_PNG = os.path.join(ROOT, "doc", "linearity.png")
CONFIG = "signoff/rsb.toml"
THD_CHECK = os.path.join(ROOT, "review", "thd_check.toml")


class LinearityError(RuntimeError):
    pass


def run_dir(base, corner):
    return os.path.join(base, corner, "spec", "model", corner)


def run_corners(base):
    """The model bench at each corner, two at a time (each is one ngspice run at a time)."""
    procs = {}
    for c in CORNERS:
        out = os.path.join(base, c)
        cmd = ["signoff", "sim", CONFIG, "model", "--corner", c, "--out", out]
        log = open(os.path.join(base, f"{c}.log"), "w")
        procs[c] = (subprocess.Popen(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log)
    bad = []
    for c, (p, log) in procs.items():
        rc = p.wait()
        log.close()
        if rc != 0:
            bad.append(f"{c} (exit {rc}, see {log.name})")
    if bad:
        raise LinearityError("the model bench failed at " + ", ".join(bad))


def check_name(f0):
    return f"lin_tr_{f0 / 1e6:g}mhz"


def run_checks(base):
    """The whole circuit (transistors) with the whole EMF on inp at CHECK_F, 0.4 Vppd, at each
    corner, in the bench run's folder with its header, cells and ngspice start-up file; the two
    corners at once (one ngspice run each)."""
    procs = {}
    for c in CORNERS:
        d = run_dir(base, c)
        init = os.path.join(base, c, "spice")
        for path in (os.path.join(d, "header.spice"), os.path.join(d, "cells.spice"), os.path.join(init, ".spiceinit")):
            if not os.path.isfile(path):
                raise LinearityError(f"{path} is missing (run the model bench first)")
        name = check_name(CHECK_F)
        deck = B.tr_thd_deck(os.path.join(d, "header.spice"), os.path.join(d, "cells.spice"),
                             os.path.join(ROOT, "ip", "rsb_top.sp"), f0=CHECK_F, drives=("se",), name=name)
        with open(os.path.join(d, name + ".sp"), "w") as fh:
            fh.write(deck)
        log = open(os.path.join(d, name + ".log"), "w")
        env = dict(os.environ, SPICE_USERINIT_DIR=init)
        procs[c] = (subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=d, stdout=log,
                                     stderr=subprocess.STDOUT, env=env), log)
    bad = []
    for c, (p, log) in procs.items():
        rc = p.wait()
        log.close()
        done = os.path.join(run_dir(base, c), check_name(CHECK_F) + ".done")
        if rc != 0 or not os.path.isfile(done):
            bad.append(f"{c} (exit {rc}, see {log.name})")
    if bad:
        raise LinearityError("the transistor check failed at " + ", ".join(bad))


def check_figures(d):
    """THD, HD2, HD3 (dBc) of the transistor check in d."""
    r = B.tr_thd_figures(d, name=check_name(CHECK_F), drives=("se",))["se"]
    return r.thd_dbc, 20 * math.log10(r.harmonics[2] / r.fundamental), 20 * math.log10(r.harmonics[3] / r.fundamental)


def bench_figures(d):
    """The bench's printed figures (name = number) from its command.log."""
    path = os.path.join(d, "command.log")
    if not os.path.isfile(path):
        raise LinearityError(f"{path} is missing")
    out = {}
    for line in open(path):
        mm = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if mm:
            out[mm.group(1)] = float(mm.group(2))
    for need in ("bw_err_pct", "tr_thd_bal_dbc", "tr_thd_se_dbc", "model_thd_bal_dbc", "model_thd_se_dbc"):
        if need not in out:
            raise LinearityError(f"{path}: no {need}")
    return out


def load(d):
    path = os.path.join(d, "model_params.json")
    if not os.path.isfile(path):
        raise LinearityError(f"{path} is missing")
    with open(path) as fh:
        return M.Params.from_json(fh.read())


def sweep(p):
    """THD (dBc) over AMPLITUDES x FREQS for each drive: {drive: array[amp, freq]}."""
    out = {}
    for drive in DRIVES:
        a = np.empty((len(AMPLITUDES), len(FREQS)))
        for i, vpp in enumerate(AMPLITUDES):
            for j, f0 in enumerate(FREQS):
                thd = M.distortion(p, f0, vpp, drive)[0]
                if not math.isfinite(thd):
                    raise LinearityError(f"THD not finite at {vpp} Vppd, {f0:g} Hz, {drive}")
                a[i, j] = thd
        out[drive] = a
    return out


def fmt_f(f):
    return f"{f / 1e6:g} MHz"


def table(a):
    head = "| Vppd \\ f | " + " | ".join(fmt_f(f) for f in FREQS) + " |"
    rule = "|---" * (len(FREQS) + 1) + "|"
    rows = [head, rule]
    for i, vpp in enumerate(AMPLITUDES):
        cells = []
        for j in range(len(FREQS)):
            x = a[i, j]
            cells.append(f"**{x:.1f}**" if x > LIMIT else f"{x:.1f}")
        rows.append(f"| {vpp:.1f} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def plot(results):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=80)
    styles = {("tt", "bal"): "b-", ("tt", "se"): "b--", ("ss_cold", "bal"): "r-", ("ss_cold", "se"): "r--"}
    j10 = FREQS.index(10e6)
    i04 = AMPLITUDES.index(0.4)
    for (corner, drive), st in styles.items():
        if corner not in results:
            continue
        a = results[corner]["thd"][drive]
        lab = f"{corner}, {'balanced' if drive == 'bal' else 'single-line'}"
        ax1.plot(AMPLITUDES, a[:, j10], st, label=lab)
        ax2.semilogx(np.array(FREQS) / 1e6, a[i04, :], st, label=lab)
    for ax in (ax1, ax2):
        ax.axhline(LIMIT, color="k", lw=0.8)
        ax.grid(True, lw=0.3)
        ax.set_ylabel("THD (dBc), model")
    ax1.set_xlabel("output (V peak-to-peak differential), 10 MHz")
    ax2.set_xlabel("frequency (MHz), 0.4 Vppd")
    ax1.legend(fontsize=7)
    fig.suptitle("rowsensebuffer, code 3: model THD (DC-transfer polynomial, linear poles, gate and output charge)", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT_PNG, dpi=80)
    plt.close(fig)
    size = os.path.getsize(OUT_PNG)
    if size > 100_000:
        raise LinearityError(f"{OUT_PNG} is {size} bytes, over 100 kB")


def write_md(results, base, when, cmdline, check):
    lines = [
        "# Linearity (model)",
        "",
        f"Made {when} by `{cmdline}`. Parameters from the model bench's block",
        "runs at each corner (`signoff sim signoff/rsb.toml model --corner CORNER --out",
        f"{os.path.relpath(base, ROOT)}/CORNER`): rsb_core extracted from its layout, the other blocks",
        "schematic. Code 3, THD of v(outp,outn) from harmonics 2 to 7, the EMF set from the model's",
        "linear gain at each frequency for the stated output (as the thd bench sets it from the AC",
        f"gain). Bold: above {LIMIT:g} dBc (before rounding).",
        "",
        "The model: a polynomial (degree 9, 2-D in the two gate voltages) fitted to one half's DC",
        "transfer over the region the drive reaches, driven by the gate voltages of the linear input",
        "network (coupling capacitors, bias resistors, gate damping, the gates' Miller capacitance at",
        "the half's gain), with two charge terms from port runs at DC offsets of each gate: the",
        "gates' capacitance against their level in the coupling dividers, and outp's capacitance",
        "against the gates' levels, whose current is taken through the output conductance; each",
        "harmonic then passes the linear output pole. It leaves out: whatever charge-storage",
        "distortion those small-signal capacitances do not give (at 10 MHz the transistors'",
        "single-line HD2 is larger than the model's, table below), the mismatch of the two halves",
        "(so balanced drive has no even harmonics), the replica loop's and the bias nodes' response",
        "to the signal, and the bias resistors' share of the dividers in the nonlinear charge below",
        "a few MHz (the linear network keeps them). Above 10 MHz one transistor run (below) checks",
        "the frequency columns.",
        "",
        "Model against transistors at 10 MHz, 0.4 Vppd (the same bench run's thd deck, whole circuit):",
        "",
        "| corner | drive | model THD | transistors THD | model HD2 / HD3 | transistors HD2 / HD3 |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        fg = results[corner]["figs"]
        for drive in DRIVES:
            mh2 = fg.get(f"model_hd2_{drive}_dbc")
            mh2 = "cancels" if mh2 is None else f"{mh2:.1f}"
            lines.append(
                f"| {corner} | {DRIVES[drive]} | {fg[f'model_thd_{drive}_dbc']:.1f} dBc |"
                f" {fg[f'tr_thd_{drive}_dbc']:.1f} dBc | {mh2} / {fg.get(f'model_hd3_{drive}_dbc', float('nan')):.1f} |"
                f" {fg.get(f'tr_hd2_{drive}_dbc', float('nan')):.1f} / {fg.get(f'tr_hd3_{drive}_dbc', float('nan')):.1f} |"
            )
    lines += [
        "",
        f"And at {CHECK_F / 1e6:g} MHz, single-line, 0.4 Vppd (a transistor run of the whole circuit made by this",
        f"script in the bench run's folder, the EMF from the AC gain there, {B.THD_PERIODS} periods after"
        f" {B.THD_START * 1e6:g} us):",
        "",
        "| corner | model THD | transistors THD | model HD2 / HD3 | transistors HD2 / HD3 |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        thd, h2, h3 = results[corner]["check"]
        mthd, mh2, mh3 = results[corner]["check_model"]
        lines.append(f"| {corner} | {mthd:.1f} dBc | {thd:.1f} dBc | {mh2:.1f} / {mh3:.1f} | {h2:.1f} / {h3:.1f} |")
    gap10 = [results[c]["figs"]["tr_thd_se_dbc"] - results[c]["figs"]["model_thd_se_dbc"] for c in CORNERS]
    gap_hf = [results[c]["check"][0] - results[c]["check_model"][0] for c in CORNERS]
    lines += [
        "",
        f"With the whole EMF on one line the model's THD is {min(gap10):.1f} to {max(gap10):.1f} dB lower (better)",
        f"than the transistors' at 10 MHz and {min(gap_hf):.1f} to {max(gap_hf):.1f} dB lower at {CHECK_F / 1e6:g} MHz: the",
        "transistors' distortion grows with frequency with the load's current, C_L*dv/dt, which flows",
        "through the half's stack and modulates its current (about 60 uA peak at 100 MHz into 1 pF for",
        "0.1 V a side, against about 490 uA a half); the model's transfer is taken at no output current",
        "and does not hold it. A review run (`signoff sim review/review.toml thd_hf --corner tt`,",
        "schematic core, 100 MHz, 0.4 Vppd, 2026-12-25) gave -27.5 dBc single-line and -45.0 dBc",
        "balanced with 1 pF a side, -39.5 and -54.5 dBc with 0.1 pF (`--at cl=0.1p`). So the model's",
        "columns above 10 MHz, both drives, are no prediction of the circuit (they were lower than the",
        "transistors' wherever a run checked them). The thd bench is the record for the locked row (10 MHz).",
        "",
        "![THD against output and frequency](linearity.png)",
        "",
    ]
    over_all = []
    for corner in CORNERS:
        p = results[corner]["params"]
        lines += [f"## {corner} ({p.vdd:g} V, {p.temp_c:g} C)", ""]
        for drive, name in DRIVES.items():
            a = results[corner]["thd"][drive]
            lines += [f"THD (dBc), {name}:", "", table(a), ""]
            for i, vpp in enumerate(AMPLITUDES):
                js = [j for j in range(len(FREQS)) if a[i, j] > LIMIT]
                if js:
                    worst = max(a[i, j] for j in js)
                    fs = ", ".join(f"{FREQS[j] / 1e6:g}" for j in js)
                    over_all.append(f"{corner}, {name}, {vpp:.1f} Vppd: {fs} MHz (up to {worst:.1f} dBc)")
        lines.append("")
    lines += ["## Points above -40 dBc", ""]
    lines += [f"- {x}" for x in over_all] if over_all else ["None."]
    lines += [""] + check
    with open(OUT_MD, "w") as fh:
        fh.write("\n".join(lines))


def thd_check_section():
    """The thd bench against the transient it replaced, from review/thd_check.toml."""
    try:
        with open(THD_CHECK, "rb") as fh:
            record = tomllib.load(fh)
        before = record["before"]
        runs = {(r["bench"], r["corner"]): r for r in record["run"]}
        corners = list(dict.fromkeys(r["corner"] for r in record["run"]))
        old = f"thd_{before}"
        rows, worst = [], 0.0
        for corner in corners:
            for drive, name in (("bal", "balanced"), ("se", "single-line")):
                a, b = runs[(old, corner)][f"thd_{drive}_dbc"], runs[("thd", corner)][f"thd_{drive}_dbc"]
                se = f"{runs[('thd_se', corner)]['thd_se_dbc']:.2f}" if drive == "se" else ""
                worst = max(worst, abs(b - a))
                rows.append(f"| {corner} | {name} | {a:.2f} | {b:.2f} | {se} | {b - a:+.2f} |")
        cpu = {bench: [runs[(bench, c)]["cpu_s"] for c in corners] for bench in (old, "thd", "thd_se")}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as exc:
        raise LinearityError(f"{THD_CHECK}: {exc} (make thd-check writes it)") from exc
    step_ns = B.THD_STEP / M.F_REF * 1e9
    stop_us = (B.THD_START + B.THD_PERIODS / M.F_REF) * 1e6
    lines = [
        "## The thd bench's transient",
        "",
        "The thd and thd_se benches start the tone early by the top coupling path's lead at 10 MHz",
        "(about 3 degrees, read from each run's AC), so that the operating point already holds the",
        f"coupling paths' steady state. They run {stop_us:g} us at steps of {step_ns:g} ns and take the",
        f"spectrum over the {B.THD_PERIODS} periods after {B.THD_START * 1e6:g} us. The thd deck of {before} started",
        "the tone at phase 0, which leaves a droop of about 5% of the amplitude that decays with",
        "Rb*Cc = 300 ns, and ran 3.2 us at 0.1 ns with the spectrum over 21 periods after 1.1 us.",
        f"Both on the same circuit, by `make thd-check` at {record['commit']} on {record['date']}, each",
        f"run `{record['command']}` on one core. THD in dBc:",
        "",
        f"| corner | drive | thd of {before} | thd | thd_se | thd less {before} (dB) |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
        f"The largest difference is {worst:.2f} dB. CPU time of one run (two transients for thd, one for",
        f"thd_se): {min(cpu[old]):.0f} to {max(cpu[old]):.0f} s for the deck of {before},",
        f"{min(cpu['thd']):.0f} to {max(cpu['thd']):.0f} s for thd, {min(cpu['thd_se']):.0f} to"
        f" {max(cpu['thd_se']):.0f} s for thd_se.",
        "",
    ]
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--runs", help="read the model bench runs in RUNS/CORNER instead of running them")
    args = ap.parse_args(argv)
    cmdline = f"python3 review/linearity.py --runs {args.runs}" if args.runs else "make linearity"
    try:
        check = thd_check_section()
        if args.runs:
            base = os.path.abspath(args.runs)
        else:
            base = os.path.join(ROOT, "build", "linearity")
            os.makedirs(base, exist_ok=True)
            run_corners(base)
        if not args.runs or not all(
            os.path.isfile(os.path.join(run_dir(base, c), check_name(CHECK_F) + ".done")) for c in CORNERS
        ):
            run_checks(base)
        results = {}
        for c in CORNERS:
            d = run_dir(base, c)
            p = load(d)
            results[c] = {"params": p, "figs": bench_figures(d), "thd": sweep(p), "check": check_figures(d),
                          "check_model": M.distortion(p, CHECK_F, M.OUT_VPP, "se")}
        plot(results)
        when = dt.datetime.now(dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        write_md(results, base, when, cmdline, check)
    except (LinearityError, M.ModelError, MeasureError, OSError, ValueError) as exc:
        print(f"linearity: {exc}", file=sys.stderr)
        return 1
    print(f"linearity: wrote {os.path.relpath(OUT_MD, ROOT)} and {os.path.relpath(OUT_PNG, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
