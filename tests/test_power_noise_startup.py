import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rsb import measure as m

ROOT = Path(__file__).resolve().parent.parent


def write_wrdata(path, scale_name, cols):
    """A real-valued wrdata file: header of names, then columns."""
    names = [scale_name] + [n for n, _ in cols]
    x = cols[0][1][0]
    lines = [" " + "  ".join(f"{n:<16}" for n in names) + "\n"]
    for i in range(len(x)):
        row = [x[i]] + [c[1][1][i] for c in cols]
        lines.append(" " + "  ".join(f"{v: .10e}" for v in row) + " \n")
    Path(path).write_text("".join(lines))


def run_post(bench, d):
    env = dict(os.environ, SIGNOFF_DIR=str(d))
    return subprocess.run(
        [sys.executable, "-m", "rsb.post", bench], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60
    )


def figures(text):
    out = {}
    for line in text.splitlines():
        name, val = line.split("=")
        out[name.strip()] = float(val)
    return out


# noise density


def pink_plus_white(f):
    # 3 nV/rtHz white plus a 1/f corner at 2 MHz (density falls as 1/sqrt(f))
    return 3e-9 * np.sqrt(1 + 2e6 / f)


def test_density_at_known_answer():
    f = np.logspace(6, 8, 41)
    s = pink_plus_white(f)
    assert m.density_at(f, s, 10e6) == pytest.approx(pink_plus_white(10e6), rel=2e-3)
    # off a grid point, log-log interpolation of a power law is exact
    f2 = np.array([1e6, 1e8])
    assert m.density_at(f2, 4e-9 * np.sqrt(1e6 / f2), 1e7) == pytest.approx(4e-9 * math.sqrt(0.1), rel=1e-9)


def test_density_at_refuses():
    f = np.logspace(6, 8, 21)
    with pytest.raises(m.MeasureError):
        m.density_at(f, pink_plus_white(f), 2e8)  # outside the sweep
    s = pink_plus_white(f)
    s[10] = 0.0
    with pytest.raises(m.MeasureError):
        m.density_at(f, s, 10e6)  # a zero density at the point
    s[10] = np.nan
    with pytest.raises(m.MeasureError):
        m.density_at(f, s, 10e6)


def test_noise_cli(tmp_path):
    f = np.logspace(6, 8, 41)
    write_wrdata(tmp_path / "noise.txt", "frequency", [("inoise_spectrum", (f, pink_plus_white(f)))])
    r = run_post("noise", tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    # in nV/rtHz: a missing 1e9 or a power density (V^2/Hz) would be far off
    assert fig["en_nv"] == pytest.approx(pink_plus_white(10e6) * 1e9, rel=2e-3)
    # output spectrum refused
    write_wrdata(tmp_path / "noise.txt", "frequency", [("onoise_spectrum", (f, pink_plus_white(f)))])
    r = run_post("noise", tmp_path)
    assert r.returncode == 2 and r.stdout == ""


def test_noise_cli_missing_and_cut(tmp_path):
    r = run_post("noise", tmp_path)
    assert r.returncode == 2 and r.stdout == ""
    f = np.logspace(6, 8, 41)
    write_wrdata(tmp_path / "noise.txt", "frequency", [("inoise_spectrum", (f, pink_plus_white(f)))])
    text = (tmp_path / "noise.txt").read_text()
    (tmp_path / "noise.txt").write_text(text[: len(text) // 2])
    r = run_post("noise", tmp_path)
    assert r.returncode == 2 and r.stdout == ""


# startup settling


def approach(t, t0, v0, vf, tau):
    """0 before t0... then an exponential approach from v0 to vf with tau."""
    return np.where(t < t0, 0.0, vf + (v0 - vf) * np.exp(-(t - t0) / tau))


def test_settle_time_known_answer():
    t = np.linspace(0, 30e-6, 30001)
    v = approach(t, 2e-6, 0.0, 0.3, 1.5e-6)
    res = m.settle_time(t, v, 2e-6, 4e-3, 1e-6)
    # |v - vf| = 0.3 exp(-t/tau) = 4 mV at t = tau ln(75)
    assert res.settle_time == pytest.approx(1.5e-6 * math.log(0.3 / 4e-3), rel=2e-3)
    assert res.final == pytest.approx(0.3, abs=1e-6)
    # counted from the event, not from zero: 2 us off would be caught
    assert res.settle_time < 7e-6


def test_settle_time_falling_and_ringing():
    t = np.linspace(0, 30e-6, 60001)
    # overshoot that rings down: the last excursion beyond 4 mV counts
    v = 0.3 + 0.05 * np.exp(-t / 2e-6) * np.cos(2 * np.pi * 1e6 * t)
    res = m.settle_time(t, v, 0.0, 4e-3, 1e-6)
    envelope = 2e-6 * math.log(0.05 / 4e-3)
    assert envelope - 1e-6 < res.settle_time <= envelope + 1e-9


def test_settle_time_refuses_unsettled_and_short():
    t = np.linspace(0, 30e-6, 30001)
    slow = approach(t, 0.0, 0.0, 0.3, 20e-6)  # still moving at the end
    with pytest.raises(m.MeasureError):
        m.settle_time(t, slow, 0.0, 4e-3, 1e-6)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, approach(t, 0, 0, 0.3, 1e-6), 29.5e-6, 4e-3, 1e-6)  # no final window after the event


def test_startup_cli(tmp_path):
    t = np.linspace(0, 30e-6, 30001)
    write_wrdata(tmp_path / "startup_ramp.txt", "time", [("vocm", (t, approach(t, 0.0, 0.0, 0.301, 1e-6)))])
    write_wrdata(tmp_path / "startup_en.txt", "time", [("vocm", (t, approach(t, 2e-6, 0.0, 0.302, 2e-6)))])
    (tmp_path / "startup_params.txt").write_text("t_ramp = 0\nt_en = 2e-6\n")
    r = run_post("startup", tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["settle_ramp_us"] == pytest.approx(1.0 * math.log(0.301 / 4e-3), rel=3e-3)
    assert fig["settle_en_us"] == pytest.approx(2.0 * math.log(0.302 / 4e-3), rel=3e-3)
    assert fig["settle_us"] == fig["settle_en_us"]  # the later of the two
    assert fig["vocm_v"] == pytest.approx(0.302, abs=1e-5)
    # ramp slower than en
    write_wrdata(tmp_path / "startup_ramp.txt", "time", [("vocm", (t, approach(t, 0.0, 0.0, 0.301, 3e-6)))])
    fig = figures(run_post("startup", tmp_path).stdout)
    assert fig["settle_us"] == fig["settle_ramp_us"]


def test_startup_cli_unsettled_prints_no_settle(tmp_path):
    t = np.linspace(0, 30e-6, 30001)
    write_wrdata(tmp_path / "startup_ramp.txt", "time", [("vocm", (t, approach(t, 0.0, 0.0, 0.3, 20e-6)))])
    write_wrdata(tmp_path / "startup_en.txt", "time", [("vocm", (t, approach(t, 2e-6, 0.0, 0.3, 1e-6)))])
    (tmp_path / "startup_params.txt").write_text("t_ramp = 0\nt_en = 2e-6\n")
    r = run_post("startup", tmp_path)
    assert r.returncode == 1
    fig = figures(r.stdout)
    assert "settle_us" not in fig and "settle_ramp_us" not in fig
    (tmp_path / "startup_params.txt").write_text("t_ramp = 0\n")
    r = run_post("startup", tmp_path)
    assert r.returncode == 2 and r.stdout == ""


# power window means


def test_window_mean_known_answer():
    # a ramp from 0 to 1 over 0..20 us on a non-uniform grid: the mean over 19..20 us is 0.975
    t = np.sort(np.concatenate((np.linspace(0, 20e-6, 301), [19.0003e-6, 19.5e-6])))
    v = t / 20e-6
    assert m.window_mean(t, v, 19e-6, 20e-6) == pytest.approx(0.975, rel=1e-9)
    # the window, not the whole trace: the whole mean would be 0.5
    assert m.window_mean(t, v, 0, 20e-6) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(m.MeasureError):
        m.window_mean(t, v, 19e-6, 21e-6)


def test_power_cli(tmp_path):
    t = np.linspace(0, 20e-6, 2001)
    idd = 0.8e-3 + 0.1e-3 * np.exp(-t / 1e-6)  # settles to 0.8 mA
    write_wrdata(tmp_path / "power.txt", "time", [("p", (t, 1.2 * idd)), ("idd", (t, idd))])
    ioff = np.full_like(t, 50.3e-6)
    write_wrdata(tmp_path / "power_pd.txt", "time", [("p", (t, 1.2 * ioff)), ("idd", (t, ioff))])
    (tmp_path / "power_params.txt").write_text("t0 = 19e-6\nt1 = 20e-6\niref = 50e-6\n")
    r = run_post("power", tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["power_mw"] == pytest.approx(0.96, rel=1e-4)
    assert fig["pd_current_ua"] == pytest.approx(0.3, rel=1e-3)
    (tmp_path / "power_pd.txt").unlink()
    r = run_post("power", tmp_path)
    assert r.returncode == 2 and r.stdout == ""
