"""Mismatch records outside CI, written to doc/mismatch.md.

    python3 review/mismatch.py CORNER SAMPLES [CROSSING_SAMPLES]
"""

import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

LIMITS = Path("signoff/rsb.limits.toml")
SIGNOFF = Path("signoff/rsb.toml")
CROSSINGS = Path("review/crossings.toml")
OUT = Path("build/mismatch")
DOC = Path("doc/mismatch.md")
WORKERS = 6

# worst crossings for the output common mode and single-line THD (design review U1)
WORST_CROSSINGS = ["ss_bcs_lv_cold", "ff_wcs_hv_hot", "ff_bcs_lv_hot"]

# figure: (bench, locked row whose limits it takes)
CROSSING_FIGURES = {"vocm_v": ("cmrr", "output_common_mode"), "thd_se_dbc": ("thd", "thd_10mhz")}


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


def simulate(config, bench, corner, samples, out):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(samples),
               "-j", str(WORKERS), "--out", str(out)]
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


def crossing_section(samples, runs, failures):
    limits = locked_rows()
    lines = ["## Output common mode and single-line THD at the worst crossings", "",
             f"Fixed seeds 1 to {samples} at each crossing of review/crossings.toml. The output common mode is "
             "the cmrr bench's operating point and the THD is the thd bench's single-line drive (the whole EMF "
             "on inp, inn quiet).", "",
             "| crossing | figure | limit | worst | median | sigma | outside the limit |", "|---|---|---|---|---|---|---|"]
    missed = []
    for corner in WORST_CROSSINGS:
        for name, (bench, row) in CROSSING_FIGURES.items():
            command, done = runs[(corner, bench)]
            if done.returncode != 0:
                failures.append((f"{corner} {bench}", f"signoff sim exited with {done.returncode}"))
            values, lost = collect(OUT / bench / corner, bench, corner, samples, (name,))
            failures += lost
            low, high = limits[row].get("min"), limits[row].get("max")
            limit = " to ".join(f"{v:g}" for v in (low, high) if v is not None)
            if not values[name]:
                lines.append(f"| {corner} | {name} | {limit} | no sample | | | |")
                continue
            _, _, median, sigma = statistics(values[name])
            worst = min(values[name], key=lambda seed: margin(values[name][seed], low, high))
            outside = misses(values[name], low, high)
            missed += [(corner, name, seed, v) for seed, v in sorted(outside.items())]
            lines.append(f"| {corner} | {name} | {limit} | {values[name][worst]:.4g} (sample {worst}) | "
                         f"{median:.4g} | {sigma:.3g} | {len(outside)} of {len(values[name])} |")
    lines += ["", "### Samples outside a limit", ""]
    if missed:
        lines += ["| crossing | figure | sample (seed) | value |", "|---|---|---|---|"]
        lines += [f"| {c} | {n} | {s} | {v:.4g} |" for c, n, s, v in missed]
    else:
        lines.append("None.")
    return lines + [""], missed


def main(argv):
    if len(argv) not in (3, 4) or not all(a.isdigit() for a in argv[2:]):
        raise SystemExit(__doc__)
    corner, samples = argv[1], int(argv[2])
    crossing_samples = int(argv[3]) if len(argv) == 4 else 30
    failures = []

    command, done = simulate(SIGNOFF, "cmrr", corner, samples, OUT / "tail")
    runs = {}
    for crossing in WORST_CROSSINGS:
        for bench in sorted({b for b, _ in CROSSING_FIGURES.values()}):
            runs[(crossing, bench)] = simulate(CROSSINGS, bench, crossing, crossing_samples, OUT / bench / crossing)

    now = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    lines = ["# Mismatch records", "",
             f"Generated by `python3 review/mismatch.py {' '.join(argv[1:])}` (`make mismatch`) on {now}, "
             "with the gain core extracted from its drawn layout and the other blocks schematic; do not edit.", ""]
    tail, read = tail_section(corner, samples, command, done, failures)
    crossing, missed = crossing_section(crossing_samples, runs, failures)
    lines += tail + crossing + ["## Runs without a whole result", ""]
    if failures:
        lines += ["Each counts as a failure.", "", "| run | what was seen |", "|---|---|"]
        lines += [f"| {where} | {what} |" for where, what in failures]
    else:
        lines.append("None.")
    DOC.write_text("\n".join(lines) + "\n")
    print(f"wrote {DOC}: {len(failures)} runs without a whole result, {len(missed)} samples outside a limit")
    return 1 if failures or missed or not read else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
