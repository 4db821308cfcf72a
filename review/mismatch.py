"""Mismatch records at the crossings (make mismatch).

    python3 review/mismatch.py [--tail-corner C] [--tail N] [--samples N] [--crossings "A B"] [--jobs N]
"""

import argparse
import datetime
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

LIMITS = Path("signoff/rsb.limits.toml")
SIGNOFF = Path("signoff/rsb.toml")
CROSSINGS_CONFIG = Path("review/crossings.toml")
OUT = Path("build/mismatch")
DOC = Path("doc/mismatch.md")
TRIAL_DOC = OUT / "mismatch.md"
TAIL_CORNER = "ss_cold"
TAIL_SAMPLES = 300
SAMPLES = 30

# every cold crossing (design review V1), then the hot low-supply bcs ones (design review U1, T5)
CROSSINGS = ["ss_cold", "ss_bcs_lv_cold", "ss_wcs_hv_cold", "ss_bcs_hv_cold",
             "ff_cold", "ff_bcs_lv_cold", "ff_wcs_hv_cold", "ff_wcs_lv_cold",
             "sf_lv_cold", "sf_hv_cold", "fs_lv_cold", "fs_hv_cold",
             "ff_bcs_lv_hot", "ss_bcs_lv_hot"]

# figure: (bench, locked row whose limits it takes)
CROSSING_FIGURES = {"vocm_v": ("cmrr", "output_common_mode"), "thd_se_dbc": ("thd_se", "thd_10mhz")}


def read_figures(folder, names):
    """({name: value}, [faults]) from one sample's run.log (the deck's lines) and post.log."""
    figures, faults = {}, []
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].exists():
        return {}, ["no run.log: the deck was not run"]
    for log in logs:
        if not log.exists():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if not match or match[1] not in names:
                continue
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                faults.append(f"{match[1]} printed as '{match[2]}'")
    for name in names:
        if name not in figures:
            faults.append(f"{name} missing")
        elif not np.isfinite(figures[name]):
            faults.append(f"{name} is {figures[name]}")
            del figures[name]
    return figures, faults


def sample_folder(out, bench, corner, seed):
    return out / "spec" / bench / re.sub(r"[^\w.+-]", "_", f"{corner} sample {seed}")


def simulate(config, bench, corner, samples, out, jobs):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(done.stdout, end="", flush=True)
    return command, done


def collect(out, bench, corner, samples, names):
    """Per-seed figures and the seeds that gave no whole result."""
    values, failures = {name: {} for name in names}, []
    for seed in range(1, samples + 1):
        figures, faults = read_figures(sample_folder(out, bench, corner, seed), names)
        if faults:
            failures.append((f"{corner} {bench} {seed}", "; ".join(faults)))
        for name, value in figures.items():
            values[name][seed] = value
    return values, failures


def statistics(values):
    """(worst low seed, worst high seed, median, sigma) of {seed: value}."""
    array = np.array(list(values.values()))
    low, high = min(values, key=values.get), max(values, key=values.get)
    sigma = float(np.std(array, ddof=1)) if len(array) > 1 else float("nan")
    return low, high, float(np.median(array)), sigma


def margin(value, low, high):
    """Distance to the nearer limit, negative outside; a missing limit is open."""
    return min(value - low if low is not None else np.inf, high - value if high is not None else np.inf)


def misses(values, low, high):
    """Seeds outside [low, high], each with its value; a missing limit is open."""
    return {seed: v for seed, v in values.items()
            if (low is not None and v < low) or (high is not None and v > high)}


def locked_rows():
    return {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}


def tail_section(corner, samples, command, done, failures):
    rows = [r for r in tomllib.loads(LIMITS.read_text())["spec"] if r["figure"] == "cmrr.cmrr_db"]
    binding = min(r["min"] for r in rows if not r.get("stretch"))
    stretch = max(r["min"] for r in rows if r.get("stretch"))
    values, lost = collect(OUT / "tail", "cmrr", corner, samples, ("cmrr_db", "offset_mv"))
    failures += lost
    if done.returncode != 0:
        failures.append((f"{corner} cmrr", f"signoff sim exited with {done.returncode}"))
    lines = ["## CMRR tail", "",
             f"Command: `{' '.join(command)}`, fixed seeds 1 to {samples}.", "",
             "| quantity | value |", "|---|---|",
             f"| corner | {corner} |",
             f"| samples asked, read whole | {samples}, {len(values['cmrr_db'].keys() & values['offset_mv'].keys())} |"]
    cmrr, offset = values["cmrr_db"], values["offset_mv"]
    if cmrr:
        worst, _, median, _ = statistics(cmrr)
        array = np.array(list(cmrr.values()))
        lines += [f"| worst CMRR at 10 MHz | {cmrr[worst]:.2f} dB (sample {worst}) |",
                  f"| median CMRR | {median:.2f} dB |",
                  f"| samples under {binding:g} dB (binding) | {int(np.sum(array < binding))} of {len(array)} |",
                  f"| samples under {stretch:g} dB (stretch) | {int(np.sum(array < stretch))} of {len(array)} |"]
    if len(offset) > 1:
        array = np.array(list(offset.values()))
        lines += [f"| untrimmed output offset, sigma | {np.std(array, ddof=1):.3f} mV (mean {np.mean(array):+.3f} mV) |",
                  f"| untrimmed output offset, largest | {array[np.argmax(np.abs(array))]:+.3f} mV |"]
    return lines + [""], bool(cmrr)


def crossing_section(crossings, samples, runs, failures):
    limits = locked_rows()
    lines = ["## Output common mode and single-line THD at the crossings", "",
             f"Fixed seeds 1 to {samples} at each crossing of review/crossings.toml. The output common mode is "
             "the cmrr bench's operating point and the THD is the thd_se bench's (the whole EMF on inp, inn "
             "quiet). The margin is the worst sample's distance to the limit, negative outside it.", "",
             "| crossing | figure | limit | worst | margin | median | sigma | outside the limit |",
             "|---|---|---|---|---|---|---|---|"]
    missed = []
    for corner in crossings:
        for name, (bench, row) in CROSSING_FIGURES.items():
            command, done = runs[(corner, bench)]
            if done.returncode != 0:
                failures.append((f"{corner} {bench}", f"signoff sim exited with {done.returncode}"))
            values, lost = collect(OUT / bench / corner, bench, corner, samples, (name,))
            failures += lost
            low, high = limits[row].get("min"), limits[row].get("max")
            limit = " to ".join(f"{v:g}" for v in (low, high) if v is not None)
            if low is None or high is None:
                limit = ("<= " if low is None else ">= ") + limit
            if not values[name]:
                lines.append(f"| {corner} | {name} | {limit} | no sample | | | | |")
                continue
            _, _, median, sigma = statistics(values[name])
            worst = min(values[name], key=lambda seed: margin(values[name][seed], low, high))
            outside = misses(values[name], low, high)
            missed += [(corner, name, seed, v) for seed, v in sorted(outside.items())]
            lines.append(f"| {corner} | {name} | {limit} | {values[name][worst]:.4g} (sample {worst}) | "
                         f"{margin(values[name][worst], low, high):+.3g} | {median:.4g} | {sigma:.3g} | "
                         f"{len(outside)} of {len(values[name])} |")
    lines += ["", "### Samples outside a limit", ""]
    if missed:
        lines += ["| crossing | figure | sample (seed) | value |", "|---|---|---|---|"]
        lines += [f"| {c} | {n} | {s} | {v:.4g} |" for c, n, s, v in missed]
    else:
        lines.append("None.")
    return lines + [""], missed


def arguments(argv):
    parser = argparse.ArgumentParser(description="Mismatch records outside CI.")
    parser.add_argument("--tail-corner", default=TAIL_CORNER)
    parser.add_argument("--tail", type=int, default=TAIL_SAMPLES, help="samples of the CMRR tail")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples at each crossing")
    parser.add_argument("--crossings", default="", help="names with spaces between them; empty: the record's list")
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args(argv[1:])
    args.crossings = args.crossings.split() or CROSSINGS
    known = [c["name"] for c in tomllib.loads(CROSSINGS_CONFIG.read_text())["corner"]]
    if bad := [c for c in [args.tail_corner, *args.crossings] if c not in known]:
        raise SystemExit(f"mismatch.py: {bad} not in {CROSSINGS_CONFIG}")
    if min(args.tail, args.samples, args.jobs) < 1:
        raise SystemExit("mismatch.py: samples and jobs must be 1 or more")
    return args


def main(argv):
    args = arguments(argv)
    trial = (args.tail < TAIL_SAMPLES or args.samples < SAMPLES or args.tail_corner != TAIL_CORNER
             or not set(CROSSINGS) <= set(args.crossings))
    doc = TRIAL_DOC if trial else DOC
    failures = []

    command, done = simulate(SIGNOFF, "cmrr", args.tail_corner, args.tail, OUT / "tail", args.jobs)
    runs = {}
    for crossing in args.crossings:
        for bench in sorted({b for b, _ in CROSSING_FIGURES.values()}):
            runs[(crossing, bench)] = simulate(CROSSINGS_CONFIG, bench, crossing, args.samples,
                                               OUT / bench / crossing, args.jobs)

    now = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    lines = ["# Mismatch records", ""]
    if trial:
        lines += ["**TRIAL RUN: a test of the runner with fewer samples or crossings, not the record.**", ""]
    lines += [f"Generated by `python3 review/mismatch.py {shlex.join(argv[1:])}` (`make mismatch`) on {now}, "
              "with the gain core extracted from its drawn layout and the other blocks schematic; do not edit.", ""]
    tail, read = tail_section(args.tail_corner, args.tail, command, done, failures)
    crossing, missed = crossing_section(args.crossings, args.samples, runs, failures)
    lines += tail + crossing + ["## Runs without a whole result", ""]
    if failures:
        lines += ["Each counts as a failure.", "", "| run | what was seen |", "|---|---|"]
        lines += [f"| {where} | {what} |" for where, what in failures]
    else:
        lines.append("None.")
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text("\n".join(lines) + "\n")
    print(f"wrote {doc}: {len(failures)} runs without a whole result, {len(missed)} samples outside a limit")
    return 1 if failures or missed or not read else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
