import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rsb import measure as m
from rsb import post
from rsb.wrdata import InputError, read_params, read_wrdata

from analytic import log_bisect

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
OUT = post.OUT_VEC

# behavioural buffer of gen_cases.sp

RS, CIN = 20.0, 1e-12  # per side: source resistance, shunt capacitance
R1, C1 = 530.5, 1e-9  # high-pass, 300 kHz
RLP, CLP = 100.0, 2.6526e-12  # output low-pass, 600 MHz
L_AC, L_10NH = 1e-12, 10e-9
K2, K3, X_THD = 0.0632456, 2.00475, 0.1  # thd run: coefficients, differential EMF peak
K2_SE = 0.1264912  # thd_se run: twice the HD2 coefficient


def h_in(f, ind):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1 / (1 - w * w * ind * CIN + 1j * w * RS * CIN)


def h_lp(f):
    return 1 / (1 + 2j * np.pi * np.asarray(f, dtype=float) * RLP * CLP)


def model(f, code, ind=L_AC, c1=C1):
    """v(outp,outn) per volt of differential EMF."""
    jw = 2j * np.pi * np.asarray(f, dtype=float)
    return (1 + code / 3) * h_in(f, ind) * (jw * R1 * c1 / (1 + jw * R1 * c1)) * h_lp(f)


def model_edge(code, lo, hi, drop_db=3.0):
    target = 20 * math.log10(abs(model(10e6, code))) - drop_db
    return log_bisect(lambda f: 20 * math.log10(abs(model(f, code))) - target, lo, hi)


# helpers


def run_post(bench, d, env=None):
    e = dict(os.environ)
    e.pop(post.SIGNOFF_DIR_ENV, None)
    if d is not None:
        e[post.SIGNOFF_DIR_ENV] = str(d)
    e.update(env or {})
    return subprocess.run(
        [sys.executable, "-m", "rsb.post", bench],
        cwd=ROOT,
        env=e,
        capture_output=True,
        text=True,
        timeout=60,
    )


LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def figures(stdout):
    """Parse stdout strictly: every line 'name = number', names unique."""
    out = {}
    for line in stdout.splitlines():
        mt = LINE.match(line)
        assert mt, f"bad output line {line!r}"
        val = float(mt.group(2))
        assert math.isfinite(val)
        assert mt.group(1) not in out
        out[mt.group(1)] = val
    return out


@pytest.fixture
def case_dir(tmp_path):
    for p in CASES.glob("*.txt"):
        shutil.copy(p, tmp_path / p.name)
    return tmp_path


def write_wrdata(path, scale_name, scale, vectors):
    """Write a file as ngspice's wrdata does (%e fields, 8 digits, complex
    vectors as two columns named twice)."""
    names, cols = [scale_name], [np.asarray(scale, dtype=float)]
    for name, vals in vectors.items():
        vals = np.asarray(vals)
        if np.iscomplexobj(vals):
            names += [name, name]
            cols += [vals.real, vals.imag]
        else:
            names.append(name)
            cols.append(vals.astype(float))
    lines = [" " + "".join(f"{n:<16}" for n in names)]
    for row in zip(*cols):
        lines.append("".join(f"{x: .8e} " for x in row))
    Path(path).write_text("\n".join(lines) + "\n")


# reader on ngspice files


def test_ac_file_format_complex():
    first = (CASES / "ac_c0.txt").read_text().splitlines()[0]
    assert first.split() == ["frequency", OUT, OUT]
    d = read_wrdata(CASES / "ac_c0.txt", "frequency", [OUT], complex_values=True)
    assert d.scale_name == "frequency"
    assert np.iscomplexobj(d[OUT])
    assert d.scale[0] == pytest.approx(1e4) and d.scale[-1] == pytest.approx(20e9)
    assert len(d.scale) == 127
    assert np.allclose(d[OUT], model(d.scale, 0), rtol=1e-5)


def test_tran_file_format_real():
    first = (CASES / "main.txt").read_text().splitlines()[0]
    assert first.split() == ["time", OUT, post.EMF_VEC]
    d = read_wrdata(CASES / "main.txt", "time", [OUT, post.EMF_VEC])
    assert not np.iscomplexobj(d[OUT])
    assert d.scale[0] == 0.0 and d.scale[-1] == pytest.approx(2e-6)
    t = d.scale
    assert np.allclose(d[post.EMF_VEC], 0.1 * np.sin(2 * np.pi * 1e7 * t), atol=1e-7)


def test_reader_rejects_wrong_kind():
    with pytest.raises(InputError, match="header"):
        read_wrdata(CASES / "ac_c0.txt", "frequency", [OUT], complex_values=False)
    with pytest.raises(InputError, match="header"):
        read_wrdata(CASES / "thd.txt", "time", [OUT], complex_values=True)
    with pytest.raises(InputError, match="header"):
        read_wrdata(CASES / "thd.txt", "frequency", [OUT])
    with pytest.raises(InputError, match="header"):
        read_wrdata(CASES / "main.txt", "time", [OUT])


@pytest.mark.parametrize(
    "text, why",
    [
        ("", "empty"),
        (" time v(a) \n", "header only"),
        (" time v(a) \n 0.0e+00  1.0e+00 \n 1.0e-09  1.0e+00 ", "cut"),
        (" time v(a) \n 0.0e+00  1.0e+00 \n 1.0e-09 \n", "fields"),
        (" time v(a) \n 0.0e+00  1.0e+00 \n 1.0e-09  1.0e-0\n", "not a number"),
        (" time v(a) \n 0.0e+00  1.0e+00 \n 1.0e-09  1.0\n", "not a number"),
        (" time v(a) \n 0.00e+00  1.00e+00 \n 1.00e-09  1.0e+00 \n", "digits"),
        (" time v(a) \n 0.0e+00  nan \n 1.0e-09  1.0e+00 \n", "NaN"),
        (" time v(a) \n 0.0e+00  -inf \n 1.0e-09  1.0e+00 \n", "NaN"),
        (" time v(a) \n 0.0e+00  1.0e+00 \n", "one data line"),
        (" time v(a) \n 1.0e-09  1.0e+00 \n 0.0e+00  1.0e+00 \n", "backwards"),
        (" 0.0e+00  1.0e+00 \n 1.0e-09  1.0e+00 \n", "no header"),
        (" time v(a) \n 0.0e+00  1.0e+00 \n\n 1.0e-09  1.0e+00 \n", "blank"),
        (" time v(a) \n 0.0e+00 \x001.0e+00 \n 1.0e-09  1.0e+00 \n", "not a number"),
    ],
)
def test_reader_faults(tmp_path, text, why):
    p = tmp_path / "x.txt"
    p.write_text(text)
    with pytest.raises(InputError, match=why):
        read_wrdata(p, "time", ["v(a)"])


def test_reader_missing(tmp_path):
    with pytest.raises(InputError, match="missing"):
        read_wrdata(tmp_path / "none.txt", "time", ["v(a)"])


def test_reader_repeated_time_point_keeps_last(tmp_path):
    p = tmp_path / "x.txt"
    p.write_text(" time v(a) \n 0.0e+00  1.0e+00 \n 1.0e-09  2.0e+00 \n 1.0e-09  3.0e+00 \n 2.0e-09  4.0e+00 \n")
    d = read_wrdata(p, "time", ["v(a)"])
    assert list(d.scale) == [0.0, 1e-9, 2e-9]
    assert list(d["v(a)"]) == [1.0, 3.0, 4.0]


def test_reader_other_digit_count_and_wide_exponent(tmp_path):
    # as ngspice writes with 'set numdgt=4'
    p = tmp_path / "x.txt"
    p.write_text(" time        v(a)       \n 0.0000e+00 -1.0000e-130 \n 5.0000e-12  1.5748e+116 \n")
    d = read_wrdata(p, "time", ["v(a)"])
    assert d["v(a)"][0] == -1e-130


def test_params_reader(tmp_path):
    p = tmp_path / "p.txt"
    p.write_text("t_step = 1.5E-06\n# note\n\nstep_v = 0.02\nextra = 3\n")
    assert read_params(p, ["t_step", "step_v"]) == {"t_step": 1.5e-6, "step_v": 0.02, "extra": 3.0}
    for text, why in [
        ("t_step = 1.5E-06", "cut"),
        ("t_step = nan\n", "NaN"),
        ("t_step = 1\nt_step = 2\n", "twice"),
        ("t_step 1\n", "not 'name = number'"),
        ("t_step = 1e-6x\n", "not a number"),
        ("step_v = 0.02\n", "missing t_step"),
        ("\n", "empty"),
    ]:
        p.write_text(text)
        with pytest.raises(InputError, match=why):
            read_params(p, ["t_step"])


# benches on ngspice files


def test_ac_known_answers(case_dir):
    r = run_post("ac", case_dir)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    for c in post.CODES:
        assert fig[f"gain_c{c}_db"] == pytest.approx(20 * math.log10(abs(model(10e6, c))), abs=1e-3)
        assert fig[f"gain_c{c}_db"] == pytest.approx(post.nominal_gain_db(c), abs=0.02)
    assert fig["bw_c3_mhz"] == pytest.approx(model_edge(3, 20e6, 10e9) / 1e6, rel=0.005)
    assert fig["hp_khz"] == pytest.approx(model_edge(0, 1e4, 5e6) / 1e3, rel=0.005)
    assert fig["bw_c3_mhz"] == pytest.approx(595, rel=0.01)
    assert fig["hp_khz"] == pytest.approx(300, rel=0.01)
    assert fig["hp_code"] in (0, 1, 2, 3)
    assert r.stderr == ""


def test_lind_known_answers(case_dir):
    r = run_post("lind", case_dir)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    f = read_wrdata(CASES / "lind_c0.txt", "frequency", [OUT], complex_values=True).scale
    band = f[(f >= 10e6) & (f <= 20e9)]
    on_sweep = 20 * math.log10(np.max(np.abs(model(band, 0, L_10NH))) / abs(model(10e6, 0, L_10NH)))
    fd = np.logspace(7, math.log10(20e9), 100001)
    dense = 20 * math.log10(np.max(np.abs(model(fd, 0, L_10NH))) / abs(model(10e6, 0, L_10NH)))
    assert fig["peaking_db"] == pytest.approx(on_sweep, abs=0.01)
    assert fig["peaking_db"] == pytest.approx(dense, abs=0.5)
    assert fig["peaking_db"] > 4.0
    assert fig["peaking_code"] in (0, 1, 2, 3)


def test_lstep_known_answers(case_dir):
    r = run_post("lstep", case_dir)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    for c in post.CODES:
        assert 0 <= fig[f"ringing_c{c}_pct"] < 0.05
    assert fig["ringing_pct"] == max(fig[f"ringing_c{c}_pct"] for c in post.CODES)
    par = read_params(CASES / "lstep_params.txt", [])
    assert par["a10_c3"] == pytest.approx(abs(model(10e6, 3, L_10NH)), rel=1e-5)
    d = read_wrdata(CASES / "lstep_c3.txt", "time", [OUT])
    res = m.step_ringing(d.scale, d[OUT], par["t_step"], par["step_v"] * par["a10_c3"])
    assert len(res.taus) == 1
    assert res.taus[0] == pytest.approx(R1 * C1, rel=0.01)
    assert res.step == pytest.approx(0.02 * (1 + 3 / 3), rel=0.01)
    assert res.base == pytest.approx(1.2e-3, abs=1e-6)


def test_thd_known_answers(case_dir):
    r = run_post("thd", case_dir)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    gc, x = 2.0, X_THD * abs(h_in(10e6, L_10NH))
    a1 = gc * (x + 0.75 * K3 * x**3) * abs(h_lp(10e6))
    a2 = gc * K2 * x**2 / 2 * abs(h_lp(20e6))
    a3 = gc * K3 * x**3 / 4 * abs(h_lp(30e6))
    assert fig["thd_bal_dbc"] == pytest.approx(10 * math.log10((a2**2 + a3**2) / a1**2), abs=0.05)
    a2se = gc * K2_SE * x**2 / 2 * abs(h_lp(20e6))
    assert fig["thd_se_dbc"] == pytest.approx(10 * math.log10((a2se**2 + a3**2) / a1**2), abs=0.05)
    # worse of the two drives
    assert fig["thd_se_dbc"] > fig["thd_bal_dbc"] + 2
    assert fig["thd_dbc"] == fig["thd_se_dbc"]
    th = np.linspace(0, 2 * np.pi, 100001)
    y = gc * (x * np.cos(th) + K2 * (x * np.cos(th)) ** 2 + K3 * (x * np.cos(th)) ** 3)
    assert fig["vout_ppd"] == pytest.approx(np.ptp(y), rel=0.005)


def test_thd_se_reads_the_single_line_file_alone(case_dir):
    both = figures(run_post("thd", case_dir).stdout)
    (case_dir / "thd.txt").unlink()
    r = run_post("thd_se", case_dir)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert sorted(fig) == ["thd_se_dbc", "vout_se_ppd"]
    assert fig["thd_se_dbc"] == both["thd_se_dbc"]
    assert fig["vout_se_ppd"] == both["vout_se_ppd"]


def test_main_known_answers(case_dir):
    r = run_post("main", case_dir)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    errs = []
    for c in post.CODES:
        g = 20 * math.log10(abs(model(10e6, c, L_10NH, c1=1.0)))
        assert fig[f"gain_c{c}_db"] == pytest.approx(g, abs=0.005)
        errs.append(abs(fig[f"gain_c{c}_db"] - post.nominal_gain_db(c)))
    assert fig["gain_err_db"] == pytest.approx(max(errs), abs=1e-5)  # figures print 6 digits
    assert fig["gain_err_db"] < 0.005


def test_cmrr_known_answers(case_dir):
    r = run_post("cmrr", case_dir)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["cmrr_db"] == pytest.approx(20 * math.log10(1.0 / 0.01), abs=1e-3)
    assert fig["offset_mv"] == pytest.approx(1.2, abs=1e-6)
    assert list(fig) == ["cmrr_db", "offset_mv"]


# worst of the codes


@pytest.mark.parametrize("hot", [1, 2])
def test_lind_worst_code(case_dir, hot):
    # a bump on the resonance: 20 % on the hot code, 10 % on the others
    expected = {}
    for c in post.CODES:
        d = read_wrdata(case_dir / f"lind_c{c}.txt", "frequency", [OUT], complex_values=True)
        bump = np.exp(-(((np.log10(d.scale) - 9.2) / 0.3) ** 2))
        h = d[OUT] * (1 + (0.2 if c == hot else 0.1) * bump)
        write_wrdata(case_dir / f"lind_c{c}.txt", "frequency", d.scale, {OUT: h})
        band = (d.scale >= 10e6) & (d.scale <= 20e9)
        at10 = np.abs(h[np.argmin(np.abs(d.scale - 10e6))])
        expected[c] = 20 * math.log10(np.max(np.abs(h[band])) / at10)
    r = run_post("lind", case_dir)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["peaking_code"] == hot
    assert fig["peaking_db"] == pytest.approx(fig[f"peaking_c{hot}_db"])
    for c in post.CODES:
        assert fig[f"peaking_c{c}_db"] == pytest.approx(expected[c], abs=1e-4)
    assert expected[hot] - expected[3 - hot] > 0.5


def test_lstep_worst_code_with_known_ring(case_dir):
    par = read_params(case_dir / "lstep_params.txt", [])
    ts = par["t_step"]
    d = read_wrdata(case_dir / "lstep_c2.txt", "time", [OUT])
    t = d.scale
    step = par["step_v"] * par["a10_c2"]
    s = np.clip(t - ts, 0, None)
    ring = (t > ts) * step * 0.005 * np.exp(-s / 300e-9) * np.sin(2 * np.pi * 50e6 * s)
    write_wrdata(case_dir / "lstep_c2.txt", "time", t, {OUT: d[OUT] + ring})
    win = (t >= ts + 20e-9) & (t <= ts + 1.2e-6)
    truth = 100 * np.max(np.abs(ring[win])) / step
    r = run_post("lstep", case_dir)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["ringing_code"] == 2
    assert fig["ringing_pct"] == pytest.approx(truth, rel=0.1)


def test_main_worst_code(case_dir):
    d = read_wrdata(case_dir / "main.txt", "time", [OUT, post.EMF_VEC])
    t, vo = d.scale, d[OUT].copy()
    vo[(t > 1.0e-6) & (t <= 1.5e-6)] *= 1.05  # code 2 window 5 % high
    write_wrdata(case_dir / "main.txt", "time", t, {OUT: vo, post.EMF_VEC: d[post.EMF_VEC]})
    r = run_post("main", case_dir)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["gain_err_code"] == 2
    assert fig["gain_err_db"] == pytest.approx(20 * math.log10(1.05), abs=0.01)


# faults

WAVE_OF = {
    "ac": "ac_c2.txt",
    "lind": "lind_c3.txt",
    "lstep": "lstep_c1.txt",
    "thd": "thd.txt",
    "thd_se": "thd_se.txt",
    "main": "main.txt",
    "cmrr": "cmrr.txt",
}
PARAMS_OF = {
    "lstep": "lstep_params.txt",
    "thd": "thd_params.txt",
    "thd_se": "thd_params.txt",
    "main": "main_params.txt",
    "cmrr": "cmrr_params.txt",
}


def fault(path, kind):
    text = path.read_text() if path.exists() else ""
    lines = text.splitlines(keepends=True)
    if kind == "missing":
        path.unlink()
    elif kind == "empty":
        path.write_text("")
    elif kind == "header_only":
        path.write_text(lines[0])
    elif kind == "cut_mid_line":
        k = len(lines) // 2
        path.write_text("".join(lines[:k]) + lines[k][: len(lines[k]) // 2])
    elif kind == "cut_mid_number":
        # the last line cut inside its last number, then a newline: still caught
        k = len(lines) - 1
        path.write_text("".join(lines[:k]) + lines[k].rstrip()[:-3] + "\n")
    elif kind == "nan":
        k = len(lines) // 2
        fields = lines[k].split()
        fields[-1] = "nan"
        path.write_text("".join(lines[:k]) + " " + "  ".join(fields) + " \n" + "".join(lines[k + 1 :]))
    elif kind == "garbled":
        k = len(lines) // 3
        path.write_text("".join(lines[:k]) + lines[k].replace("e", "#", 1) + "".join(lines[k + 1 :]))
    elif kind == "param_nan":
        name = lines[-1].split("=")[0].strip()
        path.write_text("".join(lines[:-1]) + f"{name} = nan\n")
    elif kind == "param_cut":
        path.write_text("".join(lines)[:-3])
    elif kind == "param_dropped":
        path.write_text("".join(lines[:-1]))
    else:
        raise AssertionError(kind)


def run_inproc(bench, d, monkeypatch, capsys):
    """The same CLI called in this process (quicker), for the rarer faults."""
    monkeypatch.setenv(post.SIGNOFF_DIR_ENV, str(d))
    rc = post.main([bench])
    out, err = capsys.readouterr()
    return rc, out, err


@pytest.mark.parametrize("bench", sorted(WAVE_OF))
@pytest.mark.parametrize("kind", ["missing", "cut_mid_line", "nan", "header_only"])
def test_bad_wave_file_fails(case_dir, bench, kind):
    fault(case_dir / WAVE_OF[bench], kind)
    r = run_post(bench, case_dir)
    assert r.returncode == 2
    assert r.stdout == ""
    assert WAVE_OF[bench] in r.stderr


@pytest.mark.parametrize("bench", sorted(WAVE_OF))
@pytest.mark.parametrize("kind", ["empty", "cut_mid_number", "garbled"])
def test_bad_wave_file_fails_more(case_dir, bench, kind, monkeypatch, capsys):
    fault(case_dir / WAVE_OF[bench], kind)
    rc, out, err = run_inproc(bench, case_dir, monkeypatch, capsys)
    assert rc == 2
    assert out == ""
    assert WAVE_OF[bench] in err


@pytest.mark.parametrize("bench", sorted(PARAMS_OF))
@pytest.mark.parametrize("kind", ["missing", "empty", "param_nan", "param_cut", "param_dropped"])
def test_bad_params_file_fails(case_dir, bench, kind, monkeypatch, capsys):
    fault(case_dir / PARAMS_OF[bench], kind)
    rc, out, err = run_inproc(bench, case_dir, monkeypatch, capsys)
    assert rc == 2
    assert out == ""
    assert PARAMS_OF[bench] in err


@pytest.mark.parametrize("bench", sorted(PARAMS_OF))
def test_bad_params_file_fails_subprocess(case_dir, bench):
    fault(case_dir / PARAMS_OF[bench], "param_cut")
    r = run_post(bench, case_dir)
    assert r.returncode == 2 and r.stdout == ""
    assert PARAMS_OF[bench] in r.stderr


def test_figure_not_computable_is_not_printed(case_dir):
    # code 1's sweep starts at 1 MHz: a sound file, but no lower edge in it
    p = case_dir / "ac_c1.txt"
    lines = p.read_text().splitlines(keepends=True)
    keep = [ln for ln in lines[1:] if float(ln.split()[0]) >= 1e6]
    p.write_text(lines[0] + "".join(keep))
    r = run_post("ac", case_dir)
    assert r.returncode == 1
    fig = figures(r.stdout)
    assert "hp_c1_khz" not in fig and "hp_khz" not in fig and "hp_code" not in fig
    assert "hp_c0_khz" in fig and "gain_c1_db" in fig and "bw_c3_mhz" in fig
    assert "hp_c1_khz" in r.stderr and "never falls" in r.stderr


def test_lind_sweep_short_of_20ghz(case_dir):
    p = case_dir / "lind_c0.txt"
    lines = p.read_text().splitlines(keepends=True)
    p.write_text(lines[0] + "".join(ln for ln in lines[1:] if float(ln.split()[0]) <= 10e9))
    r = run_post("lind", case_dir)
    assert r.returncode == 1
    fig = figures(r.stdout)
    assert "peaking_db" not in fig and "peaking_c0_db" not in fig
    assert "peaking_c1_db" in fig


def test_wrong_step_is_not_printed(case_dir):
    p = case_dir / "lstep_params.txt"
    p.write_text(p.read_text().replace("step_v = 0.02", "step_v = 0.04"))
    r = run_post("lstep", case_dir)
    assert r.returncode == 1
    assert r.stdout == ""
    assert "not within 20%" in r.stderr


def test_no_signoff_dir_and_bad_usage(case_dir, tmp_path):
    r = run_post("ac", None)
    assert r.returncode == 2 and r.stdout == "" and post.SIGNOFF_DIR_ENV in r.stderr
    r = run_post("ac", tmp_path / "nowhere")
    assert r.returncode == 2 and r.stdout == ""
    r = run_post("nokit", case_dir)
    assert r.returncode == 2 and r.stdout == "" and "usage" in r.stderr
    r = subprocess.run([sys.executable, "-m", "rsb.post"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2 and r.stdout == ""


# fixtures against their deck


def test_cases_deck_regenerates_the_fixtures(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the tests/cases fixtures against their deck"
    shutil.copy(CASES / "gen_cases.sp", tmp_path / "gen_cases.sp")
    r = subprocess.run(
        [ngspice, "-b", "gen_cases.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120
    )
    assert r.returncode == 0, r.stdout + r.stderr
    made = sorted(p.name for p in tmp_path.glob("*.txt"))
    assert made == sorted(p.name for p in CASES.glob("*.txt"))
    for name in made:
        new, old = (tmp_path / name).read_text(), (CASES / name).read_text()
        if name.endswith("_params.txt"):
            assert new == old, name
            continue
        assert new.splitlines()[0] == old.splitlines()[0], name
        a = np.array([[float(x) for x in ln.split()] for ln in new.splitlines()[1:]])
        b = np.array([[float(x) for x in ln.split()] for ln in old.splitlines()[1:]])
        assert a.shape == b.shape, name
        assert np.allclose(a, b, rtol=1e-6, atol=1e-12), name


# datasheet benches


def _tanh(x, vm, k=12.0, vdd=1.2):
    return vdd / 2 * (1 - np.tanh(k * (x - vm)))


def test_pins_known_answers(tmp_path):
    x = np.linspace(0, 1.2, 2401)
    vms = {"en_stage": 0.5, "g1_stage": 0.6, "g0_stage": 0.55, "sel_stage": 0.52}
    vecs = {n: _tanh(x, vm) for n, vm in vms.items()}
    vecs |= {"en_pdb": 1.2 - _tanh(x, 0.5), "g1_s2": 1.2 - _tanh(x, 0.6), "g0_s1": 1.2 - _tanh(x, 0.55)}
    write_wrdata(tmp_path / "pins.txt", "v-sweep", x, vecs)
    (tmp_path / "pins_params.txt").write_text("vdd = 1.2\n")
    r = run_post("pins", tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    d = math.acosh(math.sqrt(1.2 * 12.0 / 2)) / 12.0
    assert fig["vil_en_v"] == pytest.approx(0.5 - d, abs=1e-3)
    assert fig["vih_g1_v"] == pytest.approx(0.6 + d, abs=1e-3)
    assert fig["vil_v"] == pytest.approx(0.5 - d, abs=1e-3)  # the lowest of the four
    assert fig["vih_v"] == pytest.approx(0.6 + d, abs=1e-3)  # the highest
    assert fig["pdb_at_0p65_v"] == pytest.approx(1.2 - _tanh(0.65, 0.5), abs=1e-3)


def test_pins_sweep_short_of_vdd_fails(tmp_path):
    x = np.linspace(0, 1.0, 2001)
    vecs = {n: _tanh(x, 0.5) for n in ("en_stage", "g1_stage", "g0_stage", "sel_stage", "en_pdb", "g1_s2", "g0_s1")}
    write_wrdata(tmp_path / "pins.txt", "v-sweep", x, vecs)
    (tmp_path / "pins_params.txt").write_text("vdd = 1.2\n")
    r = run_post("pins", tmp_path)
    assert r.returncode == 1
    assert "vil_en_v" not in r.stdout


def test_iref_iv_known_answers(tmp_path):
    i = np.linspace(30e-6, 70e-6, 81)
    vpin = 0.3 + 2.5e3 * i  # 2.5 kohm, 0.425 V at 50 uA
    vocm = 0.3 + 100 * (i - 50e-6)  # 1 mV a 10 uA
    write_wrdata(tmp_path / "iref_iv.txt", "i-sweep", i, {"vpin": vpin, "vocm": vocm})
    (tmp_path / "iref_iv_params.txt").write_text("vdd = 1.08\niref = 5e-05\n")
    r = run_post("iref_iv", tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["viref_v"] == pytest.approx(0.425, abs=1e-6)
    assert fig["headroom_v"] == pytest.approx(1.08 - 0.425, abs=1e-6)
    assert fig["rpin_kohm"] == pytest.approx(2.5, rel=1e-4)
    assert fig["viref_40_v"] == pytest.approx(0.4, abs=1e-6)
    assert fig["vocm_60_mv"] == pytest.approx(1.0, abs=1e-6)
    assert fig["vocm_40_mv"] == pytest.approx(-1.0, abs=1e-6)


def test_psrr_known_answers(tmp_path):
    f = np.logspace(6, 8, 21)
    sdm = 1e-3 * (1 + 1j * f / 10e6)  # -60 dB at 1 MHz, rising
    scm = np.full_like(f, 0.1, dtype=complex)  # -20 dB
    adm = np.full_like(f, 2.0, dtype=complex)  # 6.02 dB
    write_wrdata(tmp_path / "psrr.txt", "frequency", f, {"sdm": sdm, "scm": scm, "adm": adm})
    r = run_post("psrr", tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["psrr_dm_1mhz_db"] == pytest.approx(60 - 20 * math.log10(abs(1 + 0.1j)), abs=0.01)
    assert fig["psrr_dm_10mhz_db"] == pytest.approx(60 - 20 * math.log10(math.sqrt(2)), abs=0.01)
    assert fig["psrr_in_10mhz_db"] == pytest.approx(fig["psrr_dm_10mhz_db"] + 20 * math.log10(2), abs=0.01)
    assert fig["psrr_cm_100mhz_db"] == pytest.approx(20.0, abs=0.01)


def test_psrr_missing_vector_fails(tmp_path):
    f = np.logspace(6, 8, 21)
    write_wrdata(tmp_path / "psrr.txt", "frequency", f, {"sdm": f * 1e-12 + 0j, "adm": f * 0 + 2 + 0j})
    r = run_post("psrr", tmp_path)
    assert r.returncode == 2
    assert r.stdout == ""


def test_disabled_known_answers(tmp_path):
    t = np.linspace(0, 20e-6, 2001)
    idd = np.where(t > 1e-6, 50.2e-6, 0.0)
    write_wrdata(tmp_path / "disabled.txt", "time", t, {"idd": idd, "v(outp)": np.full_like(t, 0.004), "v(outn)": np.full_like(t, 0.002),
                                                         "v(xdut.gta)": np.full_like(t, 0.0003), "v(xdut.gtb)": np.full_like(t, -0.0005),
                                                         "v(xdut.vbt)": np.full_like(t, 0.0001)})
    (tmp_path / "disabled_params.txt").write_text("t0 = 1.9e-05\nt1 = 2e-05\niref = 5e-05\nop_outp = 0\nop_outn = 0.001\n")
    f = np.logspace(3, 8, 51)
    z = 1e6 / (1 + 1j * f / 1e5)  # 1 Mohm, a pole at 100 kHz
    write_wrdata(tmp_path / "disabled_zout.txt", "frequency", f, {"zout": z})
    write_wrdata(tmp_path / "disabled_zin.txt", "frequency", f, {"zin": 1 / (2j * np.pi * f * 10e-12)})
    r = run_post("disabled", tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["idd_ua"] == pytest.approx(50.2, abs=1e-4)
    assert fig["idd_net_ua"] == pytest.approx(0.2, abs=1e-4)
    assert fig["outp_v"] == pytest.approx(0.004)
    assert fig["op_shift_mv"] == pytest.approx(4.0, abs=1e-6)  # outp's, the larger of the two
    assert fig["top_gates_mv"] == pytest.approx(-0.5, abs=1e-9)  # gtb's, the larger in magnitude
    assert fig["vbt_mv"] == pytest.approx(0.1, abs=1e-9)
    assert fig["zout_dc_kohm"] == pytest.approx(1000, rel=1e-3)
    assert fig["zout_10mhz_kohm"] == pytest.approx(10.0, rel=1e-3)
    assert fig["zin_10mhz_ohm"] == pytest.approx(1 / (2 * math.pi * 10e6 * 10e-12), rel=1e-3)
    assert fig["zin_1mhz_ohm"] == pytest.approx(10 * fig["zin_10mhz_ohm"], rel=1e-3)


def test_thd_range_known_answer(case_dir):
    shutil.copy(case_dir / "thd_se.txt", case_dir / "thd_range.txt")
    par = (case_dir / "thd_params.txt").read_text()
    (case_dir / "thd_range_params.txt").write_text(par + "vppd_asked = 0.4\n")
    both = figures(run_post("thd", case_dir).stdout)
    r = run_post("thd_range", case_dir)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["thd_dbc"] == both["thd_se_dbc"]
    assert fig["vout_ppd"] == both["vout_se_ppd"]
    assert fig["vppd_asked"] == 0.4


def test_railsw_known_answers(tmp_path):
    # the run carries 30 mV more than the reference after the change (a 5 ns ramp), decaying with 200 ns
    t0, tau = 2.125e-6, 200e-9
    t_ref = np.linspace(0, 3.625e-6, 7251)
    t_run = np.linspace(0, 3.625e-6, 5001)
    ref = 0.2 * np.sin(2 * np.pi * 3e6 * t_ref)
    ramp = np.clip((t_run - t0) / 5e-9, 0.0, 1.0)
    run = 0.2 * np.sin(2 * np.pi * 3e6 * t_run) + ramp * 0.03 * np.exp(-np.maximum(t_run - t0, 0) / tau)
    write_wrdata(tmp_path / "railsw_toggle.txt", "time", t_run, {"v(outp,outn)": run})
    write_wrdata(tmp_path / "railsw_ref.txt", "time", t_ref, {"v(outp,outn)": ref})
    (tmp_path / "railsw_params.txt").write_text("t_toggle = 2.125e-6\n")
    r = run_post("railsw", tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["settle_ns"] == pytest.approx(tau * math.log(30 / 4) * 1e9, abs=2.0)
    assert fig["err_mv"] == pytest.approx(30 * math.exp(-1e-6 / tau), rel=0.05, abs=0.02)
    assert fig["peak_err_mv"] == pytest.approx(30 * math.exp(-5e-9 / tau), rel=0.01)


def test_railsw_missing_reference_fails(tmp_path):
    t = np.linspace(0, 3.625e-6, 3001)
    write_wrdata(tmp_path / "railsw_toggle.txt", "time", t, {"v(outp,outn)": np.sin(t * 1e7)})
    (tmp_path / "railsw_params.txt").write_text("t_toggle = 2.125e-6\n")
    r = run_post("railsw", tmp_path)
    assert r.returncode == 2 and not r.stdout
