"""Runs the datasheet's benches that no row of signoff/rsb.toml names, and writes doc/integrator.toml.

usage: python3 doc/integrator.py {run,collect} [--out build/datasheet] [--jobs 3] [--benches ...]
"""

from __future__ import annotations

import argparse
import concurrent.futures
import math
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plots import (  # noqa: E402
    ROOT,
    PlotError,
    corner_names,
    library_cells,
    netlist_kind,
    printed_figures,
)

CONFIG = "signoff/rsb.toml"
DATA = ROOT / "doc" / "integrator.toml"
SAMPLES = 30
THD_LIMIT = -40.0  # dBc, the specification's THD figure, here as the edge of the input range
RANGE_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
DRIVES = {"single": 1, "balanced": 0}
RANGE_START = 0.4  # Vppd, where the THD row holds
RANGE_TOP = 3.2  # Vppd, the largest amplitude tried
RANGE_RUNS = 10  # runs a case at most
RANGE_TOL = 0.01  # bracket closed when hi/lo is under 1 + this

# datasheet benches by kind of run
NOMINAL = ("pins", "iref_iv", "disabled", "psrr")
SAMPLED = ("psrr", "cmrr")
CI_BENCHES = ("startup", "main", "iref", "noise", "power")
TYPICAL_ONLY = ("noise", "power")

PSRR_FIGS = [f"psrr_{k}_{f}mhz_db" for k in ("dm", "in", "cm") for f in (1, 10, 100)]
PINS_FIGS = ["vil_v", "vih_v", "pdb_at_0p65_v"]
IREF_FIGS = ["viref_v", "headroom_v", "rpin_kohm", "viref_40_v", "viref_60_v", "vocm_40_mv", "vocm_60_mv"]
DISABLED_FIGS = ["idd_ua", "idd_net_ua", "outp_v", "outn_v", "op_shift_mv", "top_gates_mv", "vbt_mv", "zout_dc_kohm",
                 "zout_10mhz_kohm", "zin_1mhz_ohm", "zin_10mhz_ohm"]


class RunError(PlotError):
    """A simulation failed or its figures are not there."""


def sim(out: Path, name: str, bench: str, corner: str, samples: int | None = None, at=()) -> Path:
    """One signoff sim into OUT/runs/NAME; its folder."""
    folder = out / "runs" / name
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    if samples is not None:
        cmd += ["--samples", str(samples)]
    for a in at:
        cmd += ["--at", a]
    log = out / "runs" / f"{name}.log"
    with open(log, "w") as fh:
        fh.write(" ".join(cmd) + "\n")
        fh.flush()
        done = subprocess.run(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RunError(f"{' '.join(cmd)} failed (exit {done.returncode}); see {log}")
    return folder


def range_case(out: Path, corner: str, drive: str) -> dict:
    """Largest output amplitude at which THD stays at or under THD_LIMIT, by bracketing and
    bisection in log amplitude with a linear interpolation of THD in dB."""
    tried: dict[float, float] = {}

    def thd(vppd: float) -> float:
        if len(tried) >= RANGE_RUNS:
            raise RunError(f"input range at {corner}, {drive}: no bracket within {RANGE_RUNS} runs ({tried})")
        name = f"thd_range_{corner}_{drive}_{len(tried)}"
        folder = sim(out, name, "thd_range", corner, at=[f"vppd={vppd:.5g}", f"drive={DRIVES[drive]}"])
        made = [p for p in (folder / "spec" / "thd_range").iterdir() if p.is_dir()]
        if len(made) != 1:
            raise RunError(f"{folder}: {len(made)} run points, one expected")
        figs = printed_figures(made[0] / "post.log", ["thd_dbc"])
        tried[vppd] = figs["thd_dbc"]
        return tried[vppd]

    lo = RANGE_START
    if thd(lo) > THD_LIMIT:
        raise RunError(f"input range at {corner}, {drive}: THD is already above {THD_LIMIT:g} dBc at {lo:g} Vppd")
    hi = lo * 2
    while thd(hi) <= THD_LIMIT:
        lo = hi
        hi *= 2
        if hi > RANGE_TOP:
            raise RunError(f"input range at {corner}, {drive}: THD under {THD_LIMIT:g} dBc up to {lo:g} Vppd")
    while hi / lo > 1 + RANGE_TOL:
        a, b = math.log(lo), math.log(hi)
        x = a + (b - a) * (THD_LIMIT - tried[lo]) / (tried[hi] - tried[lo])
        x = min(max(x, a + 0.1 * (b - a)), b - 0.1 * (b - a))
        mid = math.exp(x)
        if thd(mid) <= THD_LIMIT:
            lo = mid
        else:
            hi = mid
    a, b = math.log(lo), math.log(hi)
    edge = math.exp(a + (b - a) * (THD_LIMIT - tried[lo]) / (tried[hi] - tried[lo]))
    return {"vppd": edge, "lo_vppd": lo, "lo_thd_dbc": tried[lo], "hi_vppd": hi, "hi_thd_dbc": tried[hi], "runs": len(tried)}


def link(out: Path):
    """OUT/spec/BENCH/POINT -> OUT/runs/NAME/spec/BENCH/POINT for every run."""
    spec = out / "spec"
    if spec.exists():
        shutil.rmtree(spec)
    for src in sorted((out / "runs").glob("*/spec/*/*")):
        if not src.is_dir():
            continue
        dst = spec / src.parent.name / src.name
        if dst.exists() or dst.is_symlink():
            raise RunError(f"{dst}: two runs made the same point")
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.symlink_to(src.resolve())


def run(args) -> int:
    """Every bench at every corner through signoff sim, at most --jobs at a time, then collect.
    A failed job leaves the data file as it was."""
    out = Path(args.out)
    corners = corner_names()
    benches = args.benches or [*NOMINAL, *SAMPLED, *CI_BENCHES, "thd_range"]
    (out / "runs").mkdir(parents=True, exist_ok=True)
    jobs = []
    for bench in benches:
        if bench == "thd_range":
            jobs += [(range_case, (out, c, d)) for c in RANGE_CORNERS for d in DRIVES]
            continue
        for c in (["tt"] if bench in TYPICAL_ONLY else corners):
            if bench in NOMINAL or bench in CI_BENCHES:
                jobs.append((sim, (out, f"{bench}_{c}", bench, c, 0)))
            if bench in SAMPLED:
                jobs.append((sim, (out, f"{bench}_{c}_samples", bench, c, SAMPLES)))
    ranges, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(fn, *a): (fn, a) for fn, a in jobs}
        for fut in concurrent.futures.as_completed(futures):
            fn, a = futures[fut]
            try:
                res = fut.result()
            except PlotError as exc:
                failed.append(str(exc))
                print(f"integrator: {exc}", file=sys.stderr)
                continue
            if fn is range_case:
                ranges[f"{a[1]}.{a[2]}"] = res
                print(f"integrator: input range {a[1]} {a[2]}: {res['vppd']:.4g} Vppd ({res['runs']} runs)")
            else:
                print(f"integrator: {res} done")
    if failed:
        print(f"integrator: {len(failed)} of {len(jobs)} jobs failed; {DATA} is unchanged", file=sys.stderr)
        return 1
    if ranges:
        (out / "range.toml").write_text(toml_text({"range": nest(ranges)}, []))
    return collect(args)


def nest(flat: dict) -> dict:
    out: dict = {}
    for key, val in flat.items():
        a, b = key.split(".")
        out.setdefault(a, {})[b] = val
    return out


def points(spec: Path, bench: str) -> dict[str, Path]:
    base = spec / bench
    if not base.is_dir():
        raise RunError(f"{base}: missing (bench {bench} was not run)")
    return {p.name: p for p in sorted(base.iterdir()) if p.is_dir()}


def figures_of(folder: Path, names) -> dict[str, float]:
    return printed_figures(folder / "post.log", names)


def collect(args) -> int:
    """Link the run points into OUT/spec, the layout of a CI run folder, and write the data file."""
    out = Path(args.out)
    spec = out / "spec"
    corners = corner_names()
    cells = library_cells()
    try:
        link(out)
        data: dict = {"corners": corners}
        kinds = {}
        for bench, names in (("pins", PINS_FIGS), ("iref_iv", IREF_FIGS), ("disabled", DISABLED_FIGS)):
            pts = points(spec, bench)
            missing = [c for c in corners if c not in pts]
            if missing:
                raise RunError(f"{bench}: no run at {', '.join(missing)}")
            data[bench] = {c: figures_of(pts[c], names) for c in corners}
            kinds[bench] = " / ".join(sorted({netlist_kind(pts[c], ["rsb_ctrl"] if bench == "pins" else cells) for c in corners}))
        pts = points(spec, "psrr")
        ps: dict = {}
        for c in corners:
            if c not in pts:
                raise RunError(f"psrr: no nominal run at {c}")
            nominal = figures_of(pts[c], PSRR_FIGS)
            samples = [figures_of(p, PSRR_FIGS) for n, p in pts.items() if n.startswith(f"{c}_sample_")]
            if len(samples) != SAMPLES:
                raise RunError(f"psrr: {len(samples)} samples at {c}, {SAMPLES} expected")
            row = {"nominal": nominal, "samples": len(samples)}
            for k in PSRR_FIGS:
                vals = [s[k] for s in samples]
                row[k] = {"min": min(vals), "median": statistics.median(vals), "max": max(vals)}
            ps[c] = row
        data["psrr"] = ps
        kinds["psrr"] = " / ".join(sorted({netlist_kind(p, cells) for p in pts.values()}))
        rng = out / "range.toml"
        if not rng.is_file():
            raise RunError(f"{rng}: missing (the input range's bisection)")
        import tomllib

        data["range"] = tomllib.loads(rng.read_text())["range"]
        for c in RANGE_CORNERS:
            for d in DRIVES:
                if d not in data["range"].get(c, {}):
                    raise RunError(f"{rng}: no input range at {c}, {d}")
        kinds["thd_range"] = " / ".join(sorted({netlist_kind(p, cells) for p in points(spec, "thd_range").values()}))
        data["source"] = kinds
    except PlotError as exc:
        print(f"integrator: {exc}; {DATA} is unchanged", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = [
        f"# generated by `make datasheet` (python3 doc/integrator.py run --out {args.out}) on the tree of {commit or 'an unknown commit'};",
        "# doc/datasheet_table.py writes the datasheet's tables from it. Do not edit.",
    ]
    data["run"] = {"command": f"make datasheet (python3 doc/integrator.py run --out {args.out} --jobs N)",
                   "commit": commit or "unknown"}
    DATA.write_text(toml_text(data, head))
    print(f"integrator: {DATA} written from {spec}")
    return 0


def toml_text(data: dict, head: list[str]) -> str:
    """A small TOML writer: tables of numbers, strings and lists of strings."""
    lines = [*head]

    def value(v):
        if isinstance(v, bool):
            return "true" if v else "false"
        if isinstance(v, (int, float)):
            return repr(v) if isinstance(v, int) else f"{v:.6g}" if math.isfinite(v) else "nan"
        if isinstance(v, str):
            return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
        if isinstance(v, list):
            return "[" + ", ".join(value(x) for x in v) + "]"
        raise TypeError(v)

    def table(prefix, d):
        plain = {k: v for k, v in d.items() if not isinstance(v, dict)}
        if prefix and plain:
            lines.extend(["", f"[{prefix}]"])
        for k, v in plain.items():
            lines.append(f"{k} = {value(v)}")
        for k, v in d.items():
            if isinstance(v, dict):
                table(f"{prefix}.{k}" if prefix else k, v)

    table("", data)
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="The datasheet's runs outside CI and their data file.")
    sub = ap.add_subparsers(dest="what", required=True)
    r = sub.add_parser("run")
    r.add_argument("--out", default="build/datasheet")
    r.add_argument("--jobs", type=int, default=3)
    r.add_argument("--benches", nargs="*")
    c = sub.add_parser("collect")
    c.add_argument("--out", default="build/datasheet")
    args = ap.parse_args(argv)
    return run(args) if args.what == "run" else collect(args)


if __name__ == "__main__":
    sys.exit(main())
