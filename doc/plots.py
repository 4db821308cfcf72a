"""The datasheet's PNG plots, drawn from one run folder of signoff/rsb.toml.

usage: python3 doc/plots.py [RUN] --label "CI run of <commit>" [--model] [--out doc]
"""

from __future__ import annotations

import argparse
import csv
import io
import math
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from rsb import measure as m  # noqa: E402
from rsb.wrdata import InputError, read_params, read_wrdata  # noqa: E402

LIMITS_TOML = ROOT / "signoff" / "rsb.limits.toml"
CONFIG_TOML = ROOT / "signoff" / "rsb.toml"
LAYOUT_PNG = "rsb_core_layout.png"
MAX_PNG_BYTES = 120_000
CODES = (0, 1, 2, 3)
OUT_VEC = "v(outp,outn)"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIG_SIZE = (7.0, 4.3)
DPI = 100


class PlotError(Exception):
    """An input is missing, cut or garbled, or a figure cannot be drawn from it."""


# run folder


def point_folder(where: str) -> str:
    """Folder name of a run point as signoff writes it: 'ff_hot vdd=1.08' -> 'ff_hot_vdd_1.08'."""
    return re.sub(r"[^\w.+-]", "_", where)


def load_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except FileNotFoundError as exc:
        raise PlotError(f"{path}: missing") from exc
    except tomllib.TOMLDecodeError as exc:
        raise PlotError(f"{path}: not TOML ({exc})") from exc


def corner_names(limits: dict | None = None) -> list[str]:
    """The locked corners, in the limits file's order."""
    limits = load_toml(LIMITS_TOML) if limits is None else limits
    names = [c["name"] for c in limits.get("corner", [])]
    if not names:
        raise PlotError(f"{LIMITS_TOML}: no [[corner]]")
    return names


def rows_of(limits: dict, config: dict) -> list[dict]:
    """Every [[spec]] row: the locked ones, then the project's own; each tagged 'locked'."""
    out = [dict(r, locked=True) for r in limits.get("spec", [])]
    out += [dict(r, locked=False) for r in config.get("spec", [])]
    if not out:
        raise PlotError("no [[spec]] rows in the limits file or the configuration")
    for r in out:
        for key in ("name", "figure"):
            if key not in r:
                raise PlotError(f"a [[spec]] row has no {key}: {r}")
    return out


def read_values(run: Path) -> dict[str, list[tuple[str, float, str]]]:
    """spec/values.csv of a run: row name -> [(where, value, unit), ...] in file order."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    out: dict[str, list[tuple[str, float, str]]] = {}
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise PlotError(f"{path}: header {header}, expected {VALUES_HEADER}")
        for lineno, rec in enumerate(reader, start=2):
            if len(rec) != len(VALUES_HEADER):
                raise PlotError(f"{path}:{lineno}: {len(rec)} fields, expected {len(VALUES_HEADER)}")
            row, where, val, unit, _ = rec
            try:
                num = float(val)
            except ValueError as exc:
                raise PlotError(f"{path}:{lineno}: value {val!r} is not a number") from exc
            if not math.isfinite(num):
                raise PlotError(f"{path}:{lineno}: value {val!r} is not finite")
            out.setdefault(row, []).append((where, num, unit))
    if not out:
        raise PlotError(f"{path}: no values")
    return out


_CELL_EXTRACTED = re.compile(r"^\* (\w+), extracted by (.+?)\s*$", re.MULTILINE)
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)


def netlist_kind(folder: Path, cells: list[str]) -> str:
    """What a bench run simulated, from its cells.spice: 'extracted core, other blocks
    schematic', 'schematic', or the extracted cells named."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: missing (no record of the netlist that ran)")
    text = path.read_text(errors="replace")
    defined = {s.lower() for s in _SUBCKT.findall(text)}
    extracted = {c for c, _ in _CELL_EXTRACTED.findall(text)}
    missing = [c for c in cells if c.lower() not in defined]
    if missing:
        raise PlotError(f"{path}: no subcircuit for {', '.join(missing)}")
    ex = [c for c in cells if c in extracted]
    if not ex:
        return "schematic"
    if len(ex) == len(cells):
        return "extracted core" if ex == ["rsb_core"] else "all blocks extracted"
    if ex == ["rsb_core"]:
        return "extracted core, other blocks schematic"
    return f"extracted {', '.join(ex)}, other blocks schematic"


def corner_ticks(limits: dict) -> dict[str, str]:
    """Tick label of each locked corner: its name over its supply and temperature."""
    return {c["name"]: f"{c['name']}\n{c['vdd']:g} V, {c['temp']:g} C" for c in limits.get("corner", [])}


def library_cells(config: dict | None = None) -> list[str]:
    config = load_toml(CONFIG_TOML) if config is None else config
    cells = config.get("library", {}).get("cells", [])
    if not cells:
        raise PlotError(f"{CONFIG_TOML}: no [library] cells")
    return list(cells)


def bench_folder(run: Path, bench: str, where: str) -> Path:
    folder = run / "spec" / bench / point_folder(where)
    if not folder.is_dir():
        raise PlotError(f"{folder}: missing (bench {bench} at {where})")
    return folder


_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")


def printed_figures(path: Path, names) -> dict[str, float]:
    """Figures printed as 'name = number' in a run's post.log or run.log; each name in
    `names` must be there, and a name printed twice with two values is an error."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    found: dict[str, float] = {}
    for line in path.read_text(errors="replace").splitlines():
        mt = _FIGURE_LINE.match(line)
        if not mt or mt.group(1) not in names:
            continue
        try:
            val = float(mt.group(2))
        except ValueError as exc:
            raise PlotError(f"{path}: {line.strip()!r} is not a number") from exc
        if not math.isfinite(val):
            raise PlotError(f"{path}: {line.strip()!r} is not finite")
        if mt.group(1) in found and found[mt.group(1)] != val:
            raise PlotError(f"{path}: {mt.group(1)} printed twice with two values")
        found[mt.group(1)] = val
    missing = [n for n in names if n not in found]
    if missing:
        raise PlotError(f"{path}: no line for {', '.join(missing)}")
    return found


def worst_where(values, key: str) -> tuple[str, float]:
    """(where, value) of the largest (key 'max') or smallest ('min') value."""
    if not values:
        raise PlotError("no values to pick a worst from")
    pick = max if key == "max" else min
    where, val, _ = pick(values, key=lambda x: x[1])
    return where, val


def row_values(values, name: str):
    if name not in values:
        raise PlotError(f"row {name} has no values in this run (spec/values.csv)")
    return values[name]


# drawing helpers


def _plt():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8.5, "axes.titlesize": 9.5, "legend.fontsize": 7.5})
    return plt


def _footnote(fig, text):
    """The run and the netlist under the axes, wrapped to the figure's width; returns the
    bottom margin (figure fraction) the caller leaves for it in tight_layout."""
    width = int(fig.get_figwidth() * 19)  # characters of 7 pt text per line
    lines = textwrap.wrap(text, width)
    fig.text(0.01, 0.008, "\n".join(lines), fontsize=7, color="0.3", ha="left", va="bottom")
    return 0.012 + 0.14 / fig.get_figheight() * len(lines)


def _save(fig, path: Path):
    """PNG at DPI, reduced to a 256-colour palette (the plots use a handful of colours and
    their antialiasing), no timestamp; error if over MAX_PNG_BYTES."""
    from PIL import Image

    plt = _plt()
    buf = io.BytesIO()
    fig.savefig(buf, dpi=DPI, format="png")
    plt.close(fig)
    buf.seek(0)
    img = Image.open(buf).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    img.save(path, format="PNG", optimize=True)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise PlotError(f"{path.name}: {size} bytes, over the {MAX_PNG_BYTES} allowed")
    return size


CORNER_STYLE = {
    "tt": ("-", 1.6),
    "ss_cold": ("--", 1.0),
    "ss_hot": (":", 1.2),
    "ff_cold": ("-.", 1.0),
    "ff_hot": ((0, (5, 1, 1, 1, 1, 1)), 1.0),
}
CODE_COLOR = ["tab:blue", "tab:orange", "tab:green", "tab:red"]


# plots


def plot_gain(run: Path, ctx, out: Path):
    """Differential gain over frequency, codes 0..3, every locked corner."""
    plt = _plt()
    fig, ax = plt.subplots(figsize=FIG_SIZE)
    kinds = set()
    for corner in ctx["corners"]:
        folder = bench_folder(run, "ac", corner)
        kinds.add(netlist_kind(folder, ctx["cells"]))
        ls, lw = CORNER_STYLE.get(corner, ("-", 1.0))
        for c in CODES:
            d = read_wrdata(str(folder / f"ac_c{c}.txt"), "frequency", [OUT_VEC], complex_values=True)
            mag = np.abs(d[OUT_VEC])
            if np.any(mag <= 0):
                raise PlotError(f"{folder}/ac_c{c}.txt: |gain| is zero somewhere")
            ax.semilogx(d.scale, 20 * np.log10(mag), color=CODE_COLOR[c], ls=ls, lw=lw)
    for c in CODES:
        ax.plot([], [], color=CODE_COLOR[c], lw=1.6, label=f"code {c} ({20 * math.log10(1 + c / 3):.2f} dB)")
    for corner in ctx["corners"]:
        ls, lw = CORNER_STYLE.get(corner, ("-", 1.0))
        ax.plot([], [], color="0.3", ls=ls, lw=lw, label=corner)
    ax.axvline(10e6, color="0.6", lw=0.6)
    ax.set_ylim(-9, 9)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain, EMF to v(outp,outn) (dB)")
    ax.grid(True, which="both", lw=0.3, alpha=0.6)
    ax.legend(ncol=2, loc="lower center")
    ax.set_title("Differential gain, codes 0 to 3, five corners, 1 pF per side")
    bottom = _footnote(fig, f"{ctx['label']}; bench ac; {' / '.join(sorted(kinds))}")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    return _save(fig, out)


def plot_bandwidth(run: Path, ctx, out: Path):
    """Code-3 bandwidth per corner against the 350 MHz row and the 500 MHz stretch."""
    vals = dict((w, v) for w, v, _ in row_values(ctx["values"], "bandwidth_code3"))
    lim = ctx["rows"]["bandwidth_code3"]["min"]
    stretch = ctx["rows"].get("bandwidth_code3_stretch", {}).get("min")
    corners = ctx["corners"]
    missing = [c for c in corners if c not in vals]
    if missing:
        raise PlotError(f"bandwidth_code3 has no value at {', '.join(missing)}")
    kinds = {netlist_kind(bench_folder(run, "ac", c), ctx["cells"]) for c in corners}
    plt = _plt()
    fig, ax = plt.subplots(figsize=FIG_SIZE)
    y = [vals[c] for c in corners]
    colors = ["tab:blue" if (stretch is None or v >= stretch) else "tab:orange" for v in y]
    bars = ax.bar(range(len(corners)), y, color=colors, width=0.6)
    ax.set_xticks(range(len(corners)), [ctx["ticks"][c] for c in corners])
    for b, v in zip(bars, y):
        ax.text(b.get_x() + b.get_width() / 2, v + 8, f"{v:.1f}", ha="center", va="bottom")
    ax.axhline(lim, color="tab:red", lw=1.2, label=f"limit {lim:g} MHz")
    if stretch is not None:
        ax.axhline(stretch, color="tab:red", lw=1.0, ls="--", label=f"stretch {stretch:g} MHz")
    ax.set_ylim(0, max(max(y), stretch or 0) * 1.18)
    ax.set_ylabel("code-3 -3 dB bandwidth (MHz)")
    ax.legend(loc="upper left")
    ax.set_title("Bandwidth at code 3 against the 10 MHz gain, 1 pF per side")
    bottom = _footnote(fig, f"{ctx['label']}; bench ac; {' / '.join(sorted(kinds))}; orange: under the stretch")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    return _save(fig, out)


def cmrr_samples(run: Path, corner: str) -> list[tuple[int, float, float]]:
    """(sample, cmrr_db, offset_mv) of each mismatch sample at a corner, from its post.log."""
    base = run / "spec" / "cmrr"
    if not base.is_dir():
        raise PlotError(f"{base}: missing")
    pat = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    out = []
    for d in sorted(base.iterdir()):
        mt = pat.match(d.name)
        if not mt:
            continue
        figs = printed_figures(d / "post.log", ["cmrr_db", "offset_mv"])
        out.append((int(mt.group(1)), figs["cmrr_db"], figs["offset_mv"]))
    if not out:
        raise PlotError(f"{base}: no {corner}_sample_N folder")
    return sorted(out)


def plot_cmrr(run: Path, ctx, out: Path):
    """CMRR of every mismatch sample per corner, against 34 dB and the 40 dB stretch."""
    lim = ctx["rows"]["cmrr_10mhz"]["min"]
    stretch = ctx["rows"].get("cmrr_10mhz_stretch", {}).get("min")
    plt = _plt()
    fig, ax = plt.subplots(figsize=FIG_SIZE)
    rng = np.random.default_rng(1)  # fixed jitter, so the picture does not change between runs
    kinds = set()
    lo = math.inf
    counts = []
    for i, corner in enumerate(ctx["corners"]):
        s = cmrr_samples(run, corner)
        kinds.add(netlist_kind(run / "spec" / "cmrr" / f"{corner}_sample_{s[0][0]}", ctx["cells"]))
        y = np.array([x[1] for x in s])
        x = i + rng.uniform(-0.18, 0.18, len(y))
        ax.scatter(x, y, s=9, color="tab:blue", alpha=0.8)
        k = int(np.argmin(y))
        ax.scatter([x[k]], [y[k]], s=40, facecolor="none", edgecolor="tab:red")
        ax.text(i + 0.22, y[k], f"{y[k]:.1f} (#{s[k][0]})", va="center", fontsize=7)
        counts.append(len(y))
        lo = min(lo, float(y.min()))
    ax.axhline(lim, color="tab:red", lw=1.2, label=f"limit {lim:g} dB")
    if stretch is not None:
        ax.axhline(stretch, color="tab:red", lw=1.0, ls="--", label=f"stretch {stretch:g} dB")
    ax.set_xticks(
        range(len(ctx["corners"])),
        [f"{ctx['ticks'][c]}\n{n} samples" for c, n in zip(ctx["corners"], counts)],
    )
    ax.set_xlim(-0.5, len(ctx["corners"]) - 0.2)
    ax.set_ylim(min(lim, lo) - 6, None)
    ax.set_ylabel("CMRR at 10 MHz, code 3 (dB)")
    ax.legend(loc="upper right")
    ax.set_title("CMRR under mismatch: every fixed-seed sample, worst circled")
    bottom = _footnote(fig, f"{ctx['label']}; bench cmrr; {' / '.join(sorted(kinds))}")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    return _save(fig, out)


def plot_thd(run: Path, ctx, out: Path):
    """Spectrum of the single-line drive at the corner where its THD is worst."""
    five = [x for x in row_values(ctx["values"], "thd_10mhz_single_line") if x[0] in ctx["corners"]]
    where, thd_row = worst_where(five, "max")
    folder = bench_folder(run, "thd", where)
    kind = netlist_kind(folder, ctx["cells"])
    par = read_params(str(folder / "thd_params.txt"), ["f0", "t_start"])
    d = read_wrdata(str(folder / "thd_se.txt"), "time", [OUT_VEC])
    t, v = d.scale, d[OUT_VEC]
    f0 = par["f0"]
    try:
        res = m.thd_dbc(t, v, f0, par["t_start"])
        n = res.periods
        y = m.resample(t, v, res.t0, res.t1, n * 256)  # the same window and samples as thd_dbc
    except m.MeasureError as exc:
        raise PlotError(f"{folder}/thd_se.txt: {exc}") from exc
    if abs(res.thd_dbc - thd_row) > 0.05:
        raise PlotError(
            f"{folder}: THD recomputed {res.thd_dbc:.2f} dBc, the run's row {thd_row:.2f} dBc"
        )
    amp = 2.0 * np.abs(np.fft.rfft(y)) / len(y)
    freq = np.arange(len(amp)) * f0 / n
    rel = 20 * np.log10(np.maximum(amp, 1e-300) / res.fundamental)
    top = 10 * f0
    keep = (freq > 0) & (freq <= top)
    plt = _plt()
    fig, ax = plt.subplots(figsize=FIG_SIZE)
    ax.plot(freq[keep] / 1e6, np.maximum(rel[keep], -160), color="0.55", lw=0.7, label="every DFT bin")
    hk = list(range(1, 8))
    hv = [0.0] + [20 * math.log10(max(res.harmonics[k], 1e-300) / res.fundamental) for k in hk[1:]]
    ax.vlines([k * f0 / 1e6 for k in hk], -160, hv, color="tab:blue", lw=2)
    ax.plot([k * f0 / 1e6 for k in hk], hv, "o", color="tab:blue", ms=4, label="harmonics 1 to 7")
    for k, h in zip(hk[1:], hv[1:]):
        ax.text(k * f0 / 1e6, h + 3, f"{h:.1f}", ha="center", fontsize=7)
    ax.axhline(-40, color="tab:red", lw=1.0, ls="--", label="THD limit -40 dBc (all harmonics together)")
    ax.set_ylim(-140, 10)
    ax.set_xlim(0, top / 1e6)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("amplitude over the fundamental (dBc)")
    ax.legend(loc="upper right")
    ax.set_title(
        f"Single-line drive (whole EMF on inp0, inn0 quiet), 10 MHz, code 3, {where}: "
        f"THD {res.thd_dbc:.1f} dBc, {res.vpp:.3f} Vppd",
        fontsize=8.5,
    )
    bottom = _footnote(
        fig,
        f"{ctx['label']}; bench thd, {where} (worst corner of the single-line row); {kind}; "
        f"{n} whole periods from {res.t0 * 1e6:.2f} us, rectangular window",
    )
    fig.tight_layout(rect=(0, bottom, 1, 1))
    return _save(fig, out)


def plot_step(run: Path, ctx, out: Path):
    """The 10 nH step at the corner where the ringing row is worst, and the residue of the
    worst code after the fitted droop."""
    five = [x for x in row_values(ctx["values"], "ringing_10nh") if x[0] in ctx["corners"]]
    where, ring_row = worst_where(five, "max")
    folder = bench_folder(run, "lstep", where)
    kind = netlist_kind(folder, ctx["cells"])
    par = read_params(str(folder / "lstep_params.txt"), ["t_step", "step_v"] + [f"a10_c{c}" for c in CODES])
    ts = par["t_step"]
    traces, rings = {}, {}
    for c in CODES:
        d = read_wrdata(str(folder / f"lstep_c{c}.txt"), "time", [OUT_VEC])
        traces[c] = (d.scale, d[OUT_VEC])
        try:
            rings[c] = m.step_ringing(d.scale, d[OUT_VEC], ts, par["step_v"] * par[f"a10_c{c}"])
        except m.MeasureError as exc:
            raise PlotError(f"{folder}/lstep_c{c}.txt: {exc}") from exc
    worst = max(CODES, key=lambda c: rings[c].ringing_pct)
    if abs(rings[worst].ringing_pct - ring_row) > 1e-3 * max(abs(ring_row), 1e-6) + 1e-9:
        raise PlotError(
            f"{folder}: ringing recomputed {rings[worst].ringing_pct:.5g} %, the run's row {ring_row:.5g} %"
        )
    plt = _plt()
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.6, 4.3))
    for c in CODES:
        t, v = traces[c]
        w = (t >= ts - 20e-9) & (t <= ts + 100e-9)
        a1.plot((t[w] - ts) * 1e9, v[w] * 1e3, color=CODE_COLOR[c], lw=1.0, label=f"code {c}")
    a1.set_xlabel("time from the step (ns)")
    a1.set_ylabel("v(outp,outn) (mV)")
    a1.set_title("20 mV differential EMF step, 10 nH at each input", fontsize=8.5)
    a1.grid(True, lw=0.3, alpha=0.6)
    a1.legend(loc="lower right")
    r = rings[worst]
    t, v = traces[worst]
    w = (t >= ts + 20e-9) & (t <= ts + 1.2e-6)
    s = t[w] - ts
    model = sum(a * np.exp(-s / tau) for a, tau in zip(r.amplitudes, r.taus))
    res = (v[w] - r.base - model) / abs(r.step) * 100
    a2.plot(s * 1e9, res, color=CODE_COLOR[worst], lw=0.8)
    a2.axhline(0, color="0.5", lw=0.5)
    a2.set_xscale("log")
    a2.set_xlabel("time from the step (ns)")
    a2.set_ylabel("residue over the fitted droop (% of the step)")
    a2.set_title(f"code {worst}: largest residue {r.ringing_pct:.4f} % (limit 1 %)", fontsize=8.5)
    a2.grid(True, which="both", lw=0.3, alpha=0.6)
    fig.suptitle(f"Step with 10 nH at {where}, the worst corner of the ringing row", fontsize=9.5)
    bottom = _footnote(
        fig,
        f"{ctx['label']}; bench lstep, {where}; {kind}; droop fitted over 20 ns to 1.2 us "
        f"({len(r.taus)} exponential{'s' if len(r.taus) > 1 else ''}), as the ringing row",
    )
    fig.tight_layout(rect=(0, bottom, 1, 0.95))
    return _save(fig, out)


def read_model_ac(path: Path):
    """model_ac.txt: columns f_hz, transistor dB, model dB; one optional header line of names
    before the data and lines starting with '#' are skipped. Anything else must be three finite numbers."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise PlotError(f"{path}: cut (the last line has no newline)")
    rows = []
    header = False
    for lineno, line in enumerate(text.splitlines(), start=1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        fields = s.replace(",", " ").split()
        try:
            nums = [float(x) for x in fields]
        except ValueError:
            if not rows and not header:
                header = True
                continue  # one header of names, before the data
            raise PlotError(f"{path}:{lineno}: {s!r} is not three numbers") from None
        if len(nums) != 3 or not all(math.isfinite(x) for x in nums):
            raise PlotError(f"{path}:{lineno}: {s!r} is not three finite numbers")
        rows.append(nums)
    if len(rows) < 10:
        raise PlotError(f"{path}: {len(rows)} data lines, at least 10 needed")
    a = np.array(rows)
    if a[0, 0] <= 0 or np.any(np.diff(a[:, 0]) <= 0):
        raise PlotError(f"{path}: f_hz not positive and increasing")
    return a


def plot_model(run: Path, ctx, out: Path):
    """The model against the transistors at each corner the model bench ran."""
    base = run / "spec" / "model"
    if not base.is_dir():
        raise PlotError(f"{base}: missing (no model bench in this run)")
    folders = sorted(d for d in base.iterdir() if d.is_dir())
    if not folders:
        raise PlotError(f"{base}: no run folder")
    errs = {w: v for w, v, _ in ctx["values"].get("model_bandwidth", [])}
    plt = _plt()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7.0, 5.2), sharex=True, gridspec_kw={"height_ratios": [3, 1.3]})
    colors = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown"]
    kinds = set()
    for i, d in enumerate(folders):
        a = read_model_ac(d / "model_ac.txt")
        kinds.add(netlist_kind(d, ctx["cells"]))
        col = colors[i % len(colors)]
        name = d.name
        err = next((v for w, v in errs.items() if point_folder(w) == name), None)
        lab = name + (f" (bandwidth error {err:.1f} %)" if err is not None else "")
        a1.semilogx(a[:, 0], a[:, 1], color=col, lw=1.4, label=lab)
        a1.semilogx(a[:, 0], a[:, 2], color=col, lw=1.0, ls="--")
        a2.semilogx(a[:, 0], a[:, 2] - a[:, 1], color=col, lw=1.0)
    a1.plot([], [], color="0.3", lw=1.4, label="transistors (solid)")
    a1.plot([], [], color="0.3", lw=1.0, ls="--", label="model (dashed)")
    a1.set_ylabel("gain, code 3 (dB)")
    a1.grid(True, which="both", lw=0.3, alpha=0.6)
    a1.legend(loc="lower left", ncol=2)
    a1.set_title("The model against the transistors")
    a2.set_ylabel("model - transistors (dB)")
    a2.set_xlabel("frequency (Hz)")
    a2.grid(True, which="both", lw=0.3, alpha=0.6)
    bottom = _footnote(fig, f"{ctx['label']}; bench model; transistors: {' / '.join(sorted(kinds))}")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    return _save(fig, out)


def plot_cmrr_frequency(run: Path, ctx, out: Path):
    """CMRR against frequency at each corner: the worst and the median of the mismatch samples."""
    plt = _plt()
    fig, ax = plt.subplots(figsize=FIG_SIZE)
    kinds = set()
    counts = set()
    for corner in ctx["corners"]:
        s = cmrr_samples(run, corner)
        curves = []
        for n, _, _ in s:
            folder = run / "spec" / "cmrr" / f"{corner}_sample_{n}"
            kinds.add(netlist_kind(folder, ctx["cells"]))
            d = read_wrdata(str(folder / "cmrr.txt"), "frequency", ["adm", "acm"], complex_values=True)
            acm = np.abs(d["acm"])
            if np.any(acm <= 0):
                raise PlotError(f"{folder}/cmrr.txt: the common-mode gain is zero somewhere")
            curves.append(20 * np.log10(np.abs(d["adm"]) / acm))
            f = d.scale
        counts.add(len(curves))
        y = np.array(curves)
        ls, lw = CORNER_STYLE.get(corner, ("-", 1.0))
        line = ax.semilogx(f, np.median(y, axis=0), ls=ls, lw=lw, label=f"{corner}, median")[0]
        ax.semilogx(f, y.min(axis=0), ls=ls, lw=lw * 0.7, color=line.get_color(), alpha=0.55)
    lim = ctx["rows"]["cmrr_10mhz"]["min"]
    ax.plot([10e6], [lim], marker="v", color="tab:red", ls="none", label=f"{lim:g} dB row at 10 MHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("CMRR, code 3 (dB)")
    ax.grid(True, which="both", lw=0.3, alpha=0.6)
    ax.legend(ncol=2, loc="lower left")
    n = "/".join(str(c) for c in sorted(counts))
    ax.set_title(f"CMRR over frequency: median (thick) and worst (thin) of {n} mismatch samples a corner")
    bottom = _footnote(fig, f"{ctx['label']}; bench cmrr; {' / '.join(sorted(kinds))}")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    return _save(fig, out)


def plot_noise(run: Path, ctx, out: Path):
    """Input-referred noise density over frequency at tt."""
    folder = bench_folder(run, "noise", "tt")
    d = read_wrdata(str(folder / "noise.txt"), "frequency", ["inoise_spectrum"])
    en = np.asarray(d["inoise_spectrum"]) * 1e9
    if np.any(en <= 0):
        raise PlotError(f"{folder}/noise.txt: a noise density is not positive")
    at10 = m.density_at(d.scale, d["inoise_spectrum"], 10e6) * 1e9
    lim = ctx["rows"]["noise_10mhz"]["max"]
    plt = _plt()
    fig, ax = plt.subplots(figsize=FIG_SIZE)
    ax.loglog(d.scale, en, color="tab:blue", lw=1.6, label="referred to the differential EMF")
    ax.plot([10e6], [at10], marker="o", color="tab:blue", ls="none")
    ax.text(10e6 * 1.1, at10 * 1.08, f"{at10:.2f} nV/rtHz at 10 MHz", fontsize=7.5)
    ax.plot([10e6], [lim], marker="v", color="tab:red", ls="none", label=f"{lim:g} nV/rtHz row at 10 MHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/rtHz)")
    ax.grid(True, which="both", lw=0.3, alpha=0.6)
    ax.legend(loc="upper right")
    ax.set_title("Input-referred noise density, code 3, tt, 1 pF per side (.noise)")
    bottom = _footnote(fig, f"{ctx['label']}; bench noise; {netlist_kind(folder, ctx['cells'])}")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    return _save(fig, out)


def plot_rail_change(run: Path, ctx, out: Path):
    """The difference after a change of rail from the run that selects the incoming rail
    throughout, every locked corner."""
    lim = ctx["rows"]["rail_change_settling"]["max"]
    plt = _plt()
    fig, ax = plt.subplots(figsize=FIG_SIZE)
    kinds = set()
    step = 1e-9
    for corner in ctx["corners"]:
        folder = bench_folder(run, "railsw", corner)
        kinds.add(netlist_kind(folder, ctx["cells"]))
        t0 = read_params(str(folder / "railsw_params.txt"), ["t_toggle"])["t_toggle"]
        a = read_wrdata(str(folder / "railsw_toggle.txt"), "time", [OUT_VEC])
        b = read_wrdata(str(folder / "railsw_ref.txt"), "time", [OUT_VEC])
        n = int((min(a.scale[-1], b.scale[-1]) - t0) / step)
        if n < 100:
            raise PlotError(f"{folder}: the runs end too soon after the change")
        diff = np.abs(m.resample(a.scale, a[OUT_VEC], t0, t0 + n * step, n)
                      - m.resample(b.scale, b[OUT_VEC], t0, t0 + n * step, n)) * 1e3
        ls, lw = CORNER_STYLE.get(corner, ("-", 1.0))
        ax.semilogy(np.arange(n) * step * 1e6, np.maximum(diff, 1e-3), color="tab:blue", ls=ls, lw=lw, label=corner)
    ax.axhline(lim, color="tab:red", lw=1.2, label=f"{lim:g} mV row")
    ax.axvline(1.0, color="0.5", lw=0.8)
    ax.set_ylim(0.01, 300)
    ax.set_xlabel("time after sel rises (us)")
    ax.set_ylabel("|difference| of v(outp,outn) (mV)")
    ax.grid(True, which="both", lw=0.3, alpha=0.6)
    ax.legend(loc="upper right")
    ax.set_title("Change of rail with both rails live, against the incoming rail selected throughout")
    bottom = _footnote(fig, f"{ctx['label']}; bench railsw; {' / '.join(sorted(kinds))}")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    return _save(fig, out)


# drawn from a CI run and from `make datasheet` alike
CURVES = [
    ("cmrr_frequency.png", plot_cmrr_frequency),
    ("noise_density.png", plot_noise),
]

PLOTS = [
    ("gain_frequency.png", plot_gain),
    ("bandwidth_code3.png", plot_bandwidth),
    ("cmrr_mismatch.png", plot_cmrr),
    ("thd_single_line.png", plot_thd),
    ("step_10nh.png", plot_step),
    ("rail_change.png", plot_rail_change),
]
MODEL_PLOT = ("model_transistors.png", plot_model)


def check_layout_png(out_dir: Path):
    """The layout picture is drawn by `make layout-png`, and only checked here."""
    path = out_dir / LAYOUT_PNG
    if not path.is_file():
        raise PlotError(f"{path}: missing (make layout-png draws it)")
    with open(path, "rb") as fh:
        if fh.read(8) != b"\x89PNG\r\n\x1a\n":
            raise PlotError(f"{path}: not a PNG")


def whole_run(run: Path) -> bool:
    """A folder of `signoff run` holds report.json; one of `make datasheet` does not."""
    return (run / "report.json").is_file()


def context(run: Path, label: str) -> dict:
    limits, config = load_toml(LIMITS_TOML), load_toml(CONFIG_TOML)
    return {
        "label": label,
        "corners": corner_names(limits),
        "ticks": corner_ticks(limits),
        "cells": library_cells(config),
        "rows": {r["name"]: r for r in rows_of(limits, config)},
        "values": read_values(run) if whole_run(run) else {},
    }


def _discard(tmp):
    for path, _ in tmp:
        path.unlink(missing_ok=True)


def main(argv=None) -> int:
    """Every PNG is drawn into a temporary file first and none is replaced unless all succeed,
    so a missing or garbled input, a figure that cannot be computed or a PNG over 120 kB leaves
    doc/ as it was and exits 1. A folder without report.json gets the CURVES alone."""
    ap = argparse.ArgumentParser(description="The datasheet's PNG plots from a run folder of signoff/rsb.toml.")
    ap.add_argument("run", nargs="?", default="build/signoff/rsb", help="run folder (default build/signoff/rsb)")
    ap.add_argument("--label", required=True, help='the run, as each plot names it, e.g. "CI run of 7eef9de"')
    ap.add_argument("--model", action="store_true", help="also draw the model against the transistors")
    ap.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNGs (default doc/)")
    args = ap.parse_args(argv)
    run, out_dir = Path(args.run), Path(args.out)
    if not args.label.strip():
        print("plots: --label is empty", file=sys.stderr)
        return 2
    whole = whole_run(run)
    plots = (PLOTS + ([MODEL_PLOT] if args.model else []) if whole else []) + CURVES
    tmp, sizes = [], {}
    try:
        if not run.is_dir():
            raise PlotError(f"{run}: no such run folder")
        check_layout_png(ROOT / "doc")
        out_dir.mkdir(parents=True, exist_ok=True)
        ctx = context(run, args.label.strip())
        for name, fn in plots:
            path = out_dir / f".{name}.tmp"
            tmp.append((path, out_dir / name))
            sizes[name] = fn(run, ctx, path)
    except (PlotError, InputError) as exc:
        _discard(tmp)
        print(f"plots: {exc}", file=sys.stderr)
        return 1
    except BaseException:
        _discard(tmp)
        raise
    for path, final in tmp:
        os.replace(path, final)
        print(f"{final}: {sizes[final.name]} bytes")
    print(f"plots: {len(tmp)} PNGs written to {out_dir}; layout: doc/{LAYOUT_PNG} (not redrawn)")
    if not whole:
        print(f"plots: {run} holds no report.json, so it is no whole CI run: only {', '.join(n for n, _ in CURVES)} were drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main())
