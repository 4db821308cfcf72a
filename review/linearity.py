"""Linearity record of the rowsensebuffer from its model (make linearity; outside CI).

For each corner in CORNERS the model bench runs under signoff (`signoff sim signoff/rsb.toml
model --corner C --out build/linearity/C`): its block runs give the model's parameters at that
corner (rsb_core extracted, the other blocks schematic) and its own transistor runs give THD at
10 MHz, 0.4 Vppd. Transistor runs of the thd deck at CHECK_F (both drives, 0.4 Vppd) check the
model's frequency trend. The model then sweeps THD over the differential output amplitude and
the tone's frequency for the balanced and the single-line drive, and this script writes
doc/linearity.md and doc/linearity.png.

    python3 review/linearity.py [--runs DIR] [--corners C,C] [--doc DIR]

--runs DIR reads the bench runs already in DIR/CORNER (each made by the signoff command above)
instead of running them (and the transistor checks, if they are there). --corners takes some of
CORNERS, and --doc writes the record elsewhere than doc/, so that a check of the script leaves
the committed record alone. The record also shows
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
F_CHECK_10 = M.F_REF  # Hz, the bench's own transistor THD
CHECK_F = (30e6, 100e6)  # Hz, transistor runs of both drives, 0.4 Vppd, beside the model's
HOLD_DB = 3.0  # the single-line THD's largest difference from the transistors' for the model to hold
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


def run_checks(base, jobs=2):
    """The whole circuit (transistors) at each of CHECK_F, 0.4 Vppd, both drives, at each
    corner, in the bench run's folder with its header, cells and ngspice start-up file; jobs
    runs at a time (one ngspice run each)."""
    todo = []
    for c in CORNERS:
        d = run_dir(base, c)
        init = os.path.join(base, c, "spice")
        for path in (os.path.join(d, "header.spice"), os.path.join(d, "cells.spice"), os.path.join(init, ".spiceinit")):
            if not os.path.isfile(path):
                raise LinearityError(f"{path} is missing (run the model bench first)")
        for f0 in CHECK_F:
            name = check_name(f0)
            deck = B.tr_thd_deck(os.path.join(d, "header.spice"), os.path.join(d, "cells.spice"),
                                 os.path.join(ROOT, "ip", "rsb_top.sp"), f0=f0, name=name)
            with open(os.path.join(d, name + ".sp"), "w") as fh:
                fh.write(deck)
            todo.append((c, d, init, name))
    bad = []
    while todo:
        procs = []
        for c, d, init, name in todo[:jobs]:
            log = open(os.path.join(d, name + ".log"), "w")
            env = dict(os.environ, SPICE_USERINIT_DIR=init)
            procs.append((c, d, name, log, subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=d, stdout=log,
                                                            stderr=subprocess.STDOUT, env=env)))
        todo = todo[jobs:]
        for c, d, name, log, proc in procs:
            rc = proc.wait()
            log.close()
            if rc != 0 or not os.path.isfile(os.path.join(d, name + ".done")):
                bad.append(f"{c} {name} (exit {rc}, see {log.name})")
    if bad:
        raise LinearityError("the transistor check failed at " + ", ".join(bad))


def check_figures(d, f0):
    """{drive: (THD, HD2, HD3)} in dBc of the transistor check at f0 in d."""
    out = {}
    for drive, r in B.tr_thd_figures(d, name=check_name(f0)).items():
        out[drive] = (r.thd_dbc, 20 * math.log10(r.harmonics[2] / r.fundamental),
                      20 * math.log10(r.harmonics[3] / r.fundamental))
    return out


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
    need_all = ["bw_err_pct", "model_thd_bal_dbc", "model_thd_se_dbc"]
    need_all += [f"tr_{x}_{drive}_dbc" for x in ("thd", "hd2", "hd3") for drive in DRIVES]
    for need in need_all:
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
    """THD (dBc) over AMPLITUDES x FREQS for each drive: {drive: array[amp, freq]}, NaN where
    the drive leaves what the model's port runs hold (the DC sweeps, the C-V offsets or the
    output current's levels), and {drive: {(i, j): reason}} for those points."""
    out, why = {}, {}
    for drive in DRIVES:
        a = np.full((len(AMPLITUDES), len(FREQS)), np.nan)
        why[drive] = {}
        for i, vpp in enumerate(AMPLITUDES):
            for j, f0 in enumerate(FREQS):
                try:
                    thd = M.distortion(p, f0, vpp, drive)[0]
                except M.ModelError as exc:
                    why[drive][(i, j)] = str(exc)
                    continue
                if not math.isfinite(thd):
                    raise LinearityError(f"THD not finite at {vpp} Vppd, {f0:g} Hz, {drive}")
                a[i, j] = thd
        out[drive] = a
    return out, why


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
            cells.append("-" if not math.isfinite(x) else f"**{x:.1f}**" if x > LIMIT else f"{x:.1f}")
        rows.append(f"| {vpp:.1f} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def plot(results):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=80)
    colours = {"tt": "b", "ss_cold": "r"}
    lines = {"bal": "-", "se": "--"}
    marks = {"bal": "s", "se": "o"}
    j10 = FREQS.index(F_CHECK_10)
    i04 = AMPLITUDES.index(M.OUT_VPP)
    for corner in CORNERS:
        if corner not in results:
            continue
        res = results[corner]
        for drive in DRIVES:
            a = res["thd"][drive]
            lab = f"{corner}, {'balanced' if drive == 'bal' else 'single-line'}"
            ax1.plot(AMPLITUDES, a[:, j10], colours[corner] + lines[drive], label=f"model, {lab}")
            ax2.semilogx(np.array(FREQS) / 1e6, a[i04, :], colours[corner] + lines[drive])
            fs = sorted(res["checks"])
            pts = [res["checks"][f][drive][0] for f in fs]
            ax1.plot([M.OUT_VPP], [res["checks"][F_CHECK_10][drive][0]], colours[corner] + marks[drive],
                     mfc="none", label=f"transistors, {lab}")
            ax2.plot(np.array(fs) / 1e6, pts, colours[corner] + marks[drive], mfc="none")
    for ax in (ax1, ax2):
        ax.axhline(LIMIT, color="k", lw=0.8)
        ax.grid(True, lw=0.3)
        ax.set_ylabel("THD (dBc)")
    ax1.set_xlabel("output (V peak-to-peak differential), 10 MHz")
    ax2.set_xlabel("frequency (MHz), 0.4 Vppd")
    ax1.legend(fontsize=6)
    fig.suptitle("rowsensebuffer, code 3: THD, model (lines) and whole-circuit transistor runs (points)", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT_PNG, dpi=80)
    plt.close(fig)
    size = os.path.getsize(OUT_PNG)
    if size > 100_000:
        raise LinearityError(f"{OUT_PNG} is {size} bytes, over 100 kB")


def agreement(results):
    """Rows (corner, drive, f0, model, transistors) of (THD, HD2, HD3) at every checked point."""
    rows = []
    for corner in CORNERS:
        res = results[corner]
        for drive in DRIVES:
            for f0 in sorted(res["checks"]):
                rows.append((corner, drive, f0, res["models"][f0][drive], res["checks"][f0][drive]))
    return rows


def write_md(results, base, when, cmdline, check):
    rows = agreement(results)
    se = [r for r in rows if r[1] == "se"]
    held = {(c, f0): abs(m[0] - t[0]) <= HOLD_DB for c, _, f0, m, t in se}
    checked = ", ".join(f"{f / 1e6:g}" for f in sorted({r[2] for r in rows}))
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
        "The model drives one half's DC transfer with the gate voltages of the linear input network",
        "(coupling capacitors, bias resistors, gate damping, the gates' Miller capacitance at the",
        "half's gain), corrected by the gates' capacitance against their level. Each half's output is",
        "then solved over one period with the current into outp: the load's C_L*dv/dt, outp's own",
        "capacitance and its change with the gates' levels, and the gates' feed-forward, whose bus",
        "part is the bus's Cgd and the delay of its transconductance (the bottom devices' own and the",
        "switched segments' behind their switches, which dominates at the slow corners). That",
        "current flows through the half's stack, whose output resistance grows several times as the",
        "bottom's current falls in the single-line drive's trough, so it makes second harmonic at any",
        "frequency: the half's transfer is swept with a current into outp as well. All of these come",
        "from port runs of the circuit at the corner, fitted over the region the drive reaches. The",
        "model leaves out the mismatch of the two halves (so balanced drive has no even harmonics) and",
        "the bias nodes' response to the signal.",
        "",
        f"Model against transistors at 0.4 Vppd, single-line (whole EMF on inp), at {checked} MHz. The",
        "10 MHz runs are the bench's thd deck; the others are that deck at the tone's frequency, run by",
        f"this script in the bench run's folder ({B.THD_PERIODS} periods after {B.THD_START * 1e6:g} us). The model holds where",
        f"its THD is within {HOLD_DB:g} dB of the transistors':",
        "",
        "| corner | f | model THD | transistors THD | model less transistors | model HD2 / HD3 | transistors HD2 / HD3 | holds |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for c, _, f0, mo, tr in se:
        lines.append(f"| {c} | {fmt_f(f0)} | {mo[0]:.1f} dBc | {tr[0]:.1f} dBc | {mo[0] - tr[0]:+.1f} dB |"
                     f" {mo[1]:.1f} / {mo[2]:.1f} | {tr[1]:.1f} / {tr[2]:.1f} | {'yes' if held[(c, f0)] else 'no'} |")
    lines += [
        "",
        "Balanced drive at the same points:",
        "",
        "| corner | f | model THD | transistors THD | model less transistors | model HD3 | transistors HD2 / HD3 |",
        "|---|---|---|---|---|---|---|",
    ]
    for c, drive, f0, mo, tr in rows:
        if drive == "bal":
            lines.append(f"| {c} | {fmt_f(f0)} | {mo[0]:.1f} dBc | {tr[0]:.1f} dBc | {mo[0] - tr[0]:+.1f} dB |"
                         f" {mo[2]:.1f} | {tr[1]:.1f} / {tr[2]:.1f} |")
    miss = [f"{c} at {fmt_f(f0)}" for (c, f0), ok in held.items() if not ok]
    lines += [""]
    if miss:
        lines += [f"The model does not hold at {', '.join(miss)}; the tables below are no prediction there."]
    else:
        lines += [f"The model holds at every checked point. Other frequencies than {checked} MHz, and other",
                  f"outputs than {M.OUT_VPP:g} Vppd, were not checked against a transistor run."]
    reasons = sorted({re.sub(r"[-+]?\d+(\.\d+)?(e[-+]?\d+)?", "N", why) for c in CORNERS
                      for d in results[c]["why"].values() for why in d.values()})
    lines += [
        "A dash in the tables marks a drive beyond what the port runs hold, where the model gives no",
        "figure. The reasons given (N a number that varies):",
        "",
    ]
    lines += [f"- {r}" for r in reasons] if reasons else ["- none"]
    lines += [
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
    global CORNERS, OUT_MD, OUT_PNG
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--runs", help="read the model bench runs in RUNS/CORNER instead of running them")
    ap.add_argument("--corners", help="a comma-separated part of " + ",".join(CORNERS))
    ap.add_argument("--doc", help="folder for linearity.md and linearity.png (default doc/)")
    args = ap.parse_args(argv)
    if args.corners:
        chosen = tuple(args.corners.split(","))
        if not chosen or any(c not in CORNERS for c in chosen):
            print(f"linearity: --corners must name some of {', '.join(CORNERS)}", file=sys.stderr)
            return 2
        CORNERS = chosen
    if args.doc:
        os.makedirs(args.doc, exist_ok=True)
        OUT_MD = os.path.join(os.path.abspath(args.doc), "linearity.md")
        OUT_PNG = os.path.join(os.path.abspath(args.doc), "linearity.png")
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
            os.path.isfile(os.path.join(run_dir(base, c), check_name(f0) + ".done")) for c in CORNERS for f0 in CHECK_F
        ):
            run_checks(base)
        results = {}
        for c in CORNERS:
            d = run_dir(base, c)
            p = load(d)
            figs = bench_figures(d)
            checks = {f0: check_figures(d, f0) for f0 in CHECK_F}
            checks[F_CHECK_10] = {drive: (figs[f"tr_thd_{drive}_dbc"], figs[f"tr_hd2_{drive}_dbc"],
                                          figs[f"tr_hd3_{drive}_dbc"]) for drive in DRIVES}
            models = {}
            for f0 in checks:
                models[f0] = {}
                for drive in DRIVES:
                    thd, hd2, hd3 = M.distortion(p, f0, M.OUT_VPP, drive)
                    models[f0][drive] = (thd, float("nan") if hd2 is None else hd2, hd3)
            thd, why = sweep(p)
            results[c] = {"params": p, "thd": thd, "why": why, "checks": checks, "models": models}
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
