"""Measurements on bench results: pure functions on arrays that raise MeasureError rather than
return a made-up figure."""

from __future__ import annotations

import math
from collections import namedtuple
from collections.abc import Mapping

import numpy as np

__all__ = [
    "MeasureError",
    "gain_at",
    "upper_edge",
    "lower_edge",
    "peaking_db",
    "worst",
    "resample",
    "thd_dbc",
    "vpp",
    "sine_fit",
    "step_ringing",
    "cmrr_db",
    "density_at",
    "window_mean",
    "settle_time",
    "input_levels",
    "value_at",
    "harmonic_fit",
    "code_settle",
    "rail_change",
    "ThdResult",
    "SineFit",
    "StepResult",
]


class MeasureError(ValueError):
    """A figure cannot be computed from the data given."""


# input checks and small helpers


def _xy(x, y, xname="x", complex_ok=True):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=complex if complex_ok and np.iscomplexobj(y) else float)
    if x.ndim != 1 or y.ndim != 1 or len(x) != len(y):
        raise MeasureError(f"{xname} and values must be 1-D of one length")
    if len(x) < 2:
        raise MeasureError("fewer than two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("NaN or infinity in the data")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{xname} is not strictly increasing")
    return x, y


def _freq_db(f, h):
    f, h = _xy(f, h, "frequency")
    if f[0] <= 0:
        raise MeasureError("frequency must be positive")
    mag = np.abs(h)
    if np.any(mag <= 0):
        raise MeasureError("|h| is zero at some frequency (no dB value)")
    return np.log10(f), 20.0 * np.log10(mag)


def _interp_db(lf, db, f0):
    l0 = math.log10(f0)
    if not (lf[0] <= l0 <= lf[-1]):
        raise MeasureError(
            f"{f0:g} Hz is outside the sweep {10 ** lf[0]:g} .. {10 ** lf[-1]:g} Hz"
        )
    return float(np.interp(l0, lf, db))


def _trapezoid(y, x):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def _window(t, v, t0, t1):
    """Samples of v in [t0, t1], the two ends linearly interpolated in."""
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return tw, vw


# frequency response


def gain_at(f, h, f0):
    """|h| at f0 and the same in dB.

    Definition: 20*log10|h| is interpolated linearly against log10(f) between
    the two sweep points around f0 (exact at a sweep point); the magnitude is
    10**(dB/20). f0 outside the sweep is an error.
    Returns ``(magnitude, dB)``.
    """
    lf, db = _freq_db(f, h)
    g = _interp_db(lf, db, f0)
    return 10.0 ** (g / 20.0), g


def upper_edge(f, h, f_ref=10e6, drop_db=3.0):
    """Upper band edge: the lowest frequency above f_ref where the response
    has fallen drop_db below its value at f_ref.

    Definition: with G(f) = 20*log10|h| interpolated against log10(f) as in
    :func:`gain_at`, the first crossing of G(f_ref) - drop_db going up from
    f_ref, interpolated linearly in (log10 f, dB). Error if the sweep ends
    before the response falls that far.
    """
    lf, db = _freq_db(f, h)
    ref = _interp_db(lf, db, f_ref)
    target = ref - drop_db
    pl, pd = math.log10(f_ref), ref
    for i in np.nonzero(lf > math.log10(f_ref))[0]:
        if db[i] <= target:
            return float(10.0 ** (pl + (target - pd) * (lf[i] - pl) / (db[i] - pd)))
        pl, pd = lf[i], db[i]
    raise MeasureError(
        f"response never falls {drop_db:g} dB below its {f_ref:g} Hz value up to {f[-1]:g} Hz"
    )


def lower_edge(f, h, f_ref=10e6, drop_db=3.0):
    """Lower band edge (high-pass corner): the highest frequency below f_ref
    where the response has fallen drop_db below its value at f_ref.

    Definition: as :func:`upper_edge`, searching down from f_ref. Error if
    the sweep starts before the response falls that far.
    """
    lf, db = _freq_db(f, h)
    ref = _interp_db(lf, db, f_ref)
    target = ref - drop_db
    pl, pd = math.log10(f_ref), ref
    for i in np.nonzero(lf < math.log10(f_ref))[0][::-1]:
        if db[i] <= target:
            return float(10.0 ** (pl + (target - pd) * (lf[i] - pl) / (db[i] - pd)))
        pl, pd = lf[i], db[i]
    raise MeasureError(
        f"response never falls {drop_db:g} dB below its {f_ref:g} Hz value down to {f[0]:g} Hz"
    )


def peaking_db(f, h, f_ref=10e6, f_max=20e9):
    """Peaking: the highest gain between f_ref and f_max over the gain at f_ref.

    Definition: max over f_ref <= f <= f_max of 20*log10(|h(f)|/|h(f_ref)|),
    with |h| interpolated as in :func:`gain_at`. It is 0 when the response
    only falls, never negative. The sweep must cover f_ref..f_max.
    """
    lf, db = _freq_db(f, h)
    ref = _interp_db(lf, db, f_ref)
    top = _interp_db(lf, db, f_max)
    inside = (lf > math.log10(f_ref)) & (lf < math.log10(f_max))
    peak = max(ref, top, float(db[inside].max()) if inside.any() else -math.inf)
    return peak - ref


def cmrr_db(adm, acm):
    """Common-mode rejection: 20*log10(|adm|/|acm|) for a differential-mode
    gain adm and a common-mode-to-differential gain acm (complex or real).
    acm = 0 is an error (no finite figure)."""
    a, c = abs(complex(adm)), abs(complex(acm))
    if not (math.isfinite(a) and math.isfinite(c)):
        raise MeasureError("NaN or infinity in a gain")
    if a == 0 or c == 0:
        raise MeasureError("a gain is zero, CMRR has no finite value")
    return 20.0 * math.log10(a / c)


# worst of several


def worst(values, key="max"):
    """Worst of several values, with where it was found.

    Definition: key="max" picks the largest value (worst error), key="min"
    the smallest (worst margin); the first one wins a tie. ``values`` is a
    sequence (the label is the index) or a mapping (the label is the key).
    Returns ``(value, label)``. Empty input, NaN or another key is an error.
    """
    if key not in ("max", "min"):
        raise MeasureError(f"key must be 'max' or 'min', not {key!r}")
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise MeasureError("no values")
    best_label, best = None, None
    for label, val in items:
        val = float(val)
        if not math.isfinite(val):
            raise MeasureError(f"value {label!r} is {val}")
        if best is None or (val > best if key == "max" else val < best):
            best_label, best = label, val
    return best, best_label


# time-domain sine measurements


def resample(t, v, t0, t1, n):
    """v at n uniform times t0 + k*(t1-t0)/n, k = 0..n-1 (t1 left out, so a
    window of whole periods repeats seamlessly).

    Piecewise cubic Hermite interpolation on the simulator's non-uniform time
    points, slopes from the parabola through each point and its neighbours
    (one-sided at the ends). [t0, t1] must lie within the trace.
    """
    t, v = _xy(t, v, "time", complex_ok=False)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"window {t0:g} .. {t1:g} s is not inside the trace {t[0]:g} .. {t[-1]:g} s")
    h = np.diff(t)
    d = np.diff(v) / h
    m = np.empty_like(v)
    m[0], m[-1] = d[0], d[-1]
    m[1:-1] = (h[:-1] * d[1:] + h[1:] * d[:-1]) / (h[:-1] + h[1:])
    tq = t0 + (t1 - t0) * np.arange(n) / n
    i = np.clip(np.searchsorted(t, tq, side="right") - 1, 0, len(t) - 2)
    hi = h[i]
    s = (tq - t[i]) / hi
    h00 = (1 + 2 * s) * (1 - s) ** 2
    h10 = s * (1 - s) ** 2
    h01 = s * s * (3 - 2 * s)
    h11 = s * s * (s - 1)
    return h00 * v[i] + h10 * hi * m[i] + h01 * v[i + 1] + h11 * hi * m[i + 1]


def _check_step(t, t0, t1, max_dt, what):
    """Error if the simulator's step between the samples that bracket
    [t0, t1] exceeds max_dt."""
    i0 = max(int(np.searchsorted(t, t0, side="right")) - 1, 0)
    i1 = min(int(np.searchsorted(t, t1, side="left")), len(t) - 1)
    step = float(np.max(np.diff(t[i0 : i1 + 1])))
    if step > max_dt * (1 + 1e-9):
        raise MeasureError(
            f"time step up to {step:g} s in the window, {what} needs at most {max_dt:g} s"
            " (set the deck's maximum time step)"
        )


ThdResult = namedtuple("ThdResult", "thd_dbc fundamental harmonics periods t0 t1 vpp")
ThdResult.__doc__ = """thd_dbc: THD in dBc; fundamental: amplitude (peak) at f0;
harmonics: {k: amplitude}; periods: whole periods used; t0, t1: the window;
vpp: peak-to-peak of v over the window."""

_SAMPLES_PER_PERIOD = 256  # uniform resampling, far above the 7th harmonic
_THD_PTS_PER_HARMONIC = 8  # largest simulator step allowed: 1/8 of the highest harmonic's period


def thd_dbc(t, v, f0, t_start, harmonics=range(2, 8), min_periods=5):
    """Total harmonic distortion of a sine at f0.

    Definition: the window is the largest whole number n of periods of f0
    that ends at the trace's last point and starts at or after t_start
    (n >= min_periods, else error). v is resampled uniformly, 256 points a
    period (:func:`resample`), and its DFT over the window gives the
    amplitude A_k of each harmonic k*f0 exactly on a bin.
    THD = 10*log10(sum over k in harmonics of A_k**2 / A_1**2), in dBc.
    The simulator's largest time step in the window must be at most 1/8 of
    the period of the highest harmonic, else error.
    Returns :data:`ThdResult` (with the fundamental amplitude and the
    window's peak-to-peak).
    """
    t, v = _xy(t, v, "time", complex_ok=False)
    harmonics = sorted(int(k) for k in harmonics)
    if not harmonics or harmonics[0] < 2:
        raise MeasureError("harmonics must be 2 or above")
    if f0 <= 0 or not math.isfinite(f0):
        raise MeasureError("f0 must be positive")
    if t_start < t[0]:
        raise MeasureError(f"t_start {t_start:g} s is before the trace starts ({t[0]:g} s)")
    period = 1.0 / f0
    n = int(math.floor((t[-1] - t_start) * f0 * (1 + 1e-12)))
    if n < min_periods:
        raise MeasureError(
            f"{n} whole periods of {f0:g} Hz from {t_start:g} s to the end, {min_periods} needed"
        )
    t1 = float(t[-1])
    t0 = max(t1 - n * period, t_start)
    _check_step(t, t0, t1, period / harmonics[-1] / _THD_PTS_PER_HARMONIC, f"harmonic {harmonics[-1]}")
    kmax = _SAMPLES_PER_PERIOD
    if harmonics[-1] >= kmax // 2:
        raise MeasureError("harmonic order too high for the resampling")
    y = resample(t, v, t0, t1, n * kmax)
    spec = np.fft.rfft(y)
    amp = 2.0 * np.abs(spec) / len(y)
    a1 = float(amp[n])
    if a1 <= 0:
        raise MeasureError("no fundamental")
    hs = {k: float(amp[k * n]) for k in harmonics}
    p = sum(a * a for a in hs.values())
    if p <= 0:
        raise MeasureError("no harmonic power at all (THD is minus infinity)")
    thd = 10.0 * math.log10(p / (a1 * a1))
    return ThdResult(thd, a1, hs, n, t0, t1, vpp(t, v, t0, t1))


def vpp(t, v, t0, t1):
    """Peak-to-peak: max(v) - min(v) over the samples in [t0, t1] (ends
    interpolated linearly)."""
    t, v = _xy(t, v, "time", complex_ok=False)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"window {t0:g} .. {t1:g} s is not inside the trace")
    _, vw = _window(t, v, t0, t1)
    return float(vw.max() - vw.min())


SineFit = namedtuple("SineFit", "amplitude phase dc periods t0 t1")
SineFit.__doc__ = """v ~ dc + amplitude*cos(2*pi*f0*t + phase), t absolute;
periods: whole periods used; t0, t1: the window."""

_FIT_PTS_PER_PERIOD = 16  # largest simulator step allowed: 1/16 of a period


def sine_fit(t, v, f0, t0, t1):
    """Amplitude and phase of the f0 component over whole periods in [t0, t1].

    Definition: the window is [t0, t0 + n/f0] with n the largest whole
    number of periods that fits in [t0, t1] (n >= 1, else error); v is
    resampled uniformly (256 points a period) and fitted by least squares
    to dc + a*cos(w*t) + b*sin(w*t), w = 2*pi*f0, t absolute. amplitude =
    hypot(a, b), phase = atan2(-b, a), so v ~ dc + amplitude*cos(w*t + phase).
    The simulator's largest step in the window must be at most 1/16 period.
    """
    t, v = _xy(t, v, "time", complex_ok=False)
    if f0 <= 0 or not math.isfinite(f0):
        raise MeasureError("f0 must be positive")
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"window {t0:g} .. {t1:g} s is not inside the trace {t[0]:g} .. {t[-1]:g} s")
    period = 1.0 / f0
    n = int(math.floor((t1 - t0) * f0 * (1 + 1e-12)))
    if n < 1:
        raise MeasureError(f"window {t0:g} .. {t1:g} s holds no whole period of {f0:g} Hz")
    te = t0 + n * period
    _check_step(t, t0, te, period / _FIT_PTS_PER_PERIOD, "the sine fit")
    npts = n * _SAMPLES_PER_PERIOD
    y = resample(t, v, t0, te, npts)
    tq = t0 + (te - t0) * np.arange(npts) / npts
    w = 2 * math.pi * f0
    basis = np.column_stack((np.ones(npts), np.cos(w * tq), np.sin(w * tq)))
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    dc, a, b = (float(c) for c in coef)
    return SineFit(math.hypot(a, b), math.atan2(-b, a), dc, n, t0, te)


# step response: droop fit and ringing

StepResult = namedtuple(
    "StepResult", "ringing_pct step base taus amplitudes residue_max t_residue_max rms_one rms_two"
)
StepResult.__doc__ = """ringing_pct: largest |residue| over the fitted step, in %;
step: fitted step at the edge, sum of amplitudes; base: baseline before the step;
taus, amplitudes: the chosen model's time constants and amplitudes;
residue_max, t_residue_max: the largest |residue| and where; rms_one, rms_two:
RMS residues of the one- and two-exponential fits (rms_two None if not fitted)."""

# ringing definition of the 10 nH step, locked
STEP_BASE_WINDOW = (20e-9, 1e-9)  # baseline: mean over [t_step - 20 ns, t_step - 1 ns]
STEP_FIT_START = 20e-9  # fit from t_step + 20 ns ...
STEP_FIT_STOP = 1.2e-6  # ... to t_step + 1.2 us
STEP_TAU_MIN = 50e-9  # each time constant above 50 ns
STEP_TAU_MAX = 200e-6  # search bound far above the ~5 us slowest droop
STEP_TAU_RATIO = 1.5  # two exponentials: tau2 >= 1.5 * tau1 (not degenerate)
STEP_TWO_GAIN = 2.0  # two exponentials only if they cut the RMS residue by 2x ...
STEP_TWO_FLOOR = 1e-4  # ... and the one-exponential RMS residue is above 0.01 % of the step
STEP_TOL = 0.2  # fitted step within 20 % of the expected step
STEP_CANCEL = 10.0  # two exponentials: |a1| + |a2| at most 10 * |a1 + a2|
STEP_MAX_DT = 5e-9  # largest simulator step allowed in the fit window
_GRID = 121  # log-spaced tau grid over [tau_min, tau_max]


def _ssr_one(lt, tt, w, y, yy):
    """Weighted residue sum of squares of y ~ a*exp(-tt/tau), tau = 10**lt
    (array), with a by linear least squares. Returns (ssr, a)."""
    b = np.exp(-tt[None, :] / (10.0 ** lt)[:, None])
    g = (b * b * w).sum(axis=1)
    c = (b * y * w).sum(axis=1)
    return yy - c * c / g, c / g


def _golden(fun, lo, hi, iters=60):
    gr = (math.sqrt(5) - 1) / 2
    a, b = lo, hi
    x1, x2 = b - gr * (b - a), a + gr * (b - a)
    f1, f2 = fun(x1), fun(x2)
    for _ in range(iters):
        if f1 < f2:
            b, x2, f2 = x2, x1, f1
            x1 = b - gr * (b - a)
            f1 = fun(x1)
        else:
            a, x1, f1 = x1, x2, f2
            x2 = a + gr * (b - a)
            f2 = fun(x2)
    return (a + b) / 2


def _fit_one(tt, w, y, yy, l_lo, l_hi):
    grid = np.linspace(l_lo, l_hi, _GRID)
    ssr, _ = _ssr_one(grid, tt, w, y, yy)
    i = int(np.argmin(ssr))
    at_bound = i in (0, _GRID - 1)
    lo, hi = grid[max(i - 1, 0)], grid[min(i + 1, _GRID - 1)]
    lt = _golden(lambda x: float(_ssr_one(np.array([x]), tt, w, y, yy)[0][0]), lo, hi)
    ssr1, a1 = _ssr_one(np.array([lt]), tt, w, y, yy)
    step = (l_hi - l_lo) / (_GRID - 1)
    at_bound = at_bound and (min(lt - l_lo, l_hi - lt) < 0.01 * step)
    return float(max(ssr1[0], 0.0)), [10.0 ** lt], [float(a1[0])], at_bound


def _pairs(l1, l2, tt, w, y, yy, l_lo, l_hi, lr):
    """SSR of y ~ a1*exp(-tt/tau1) + a2*exp(-tt/tau2) on all (l1[i], l2[j])
    with tau2/tau1 >= ratio and both within bounds (others +inf)."""
    b1 = np.exp(-tt[None, :] / (10.0 ** l1)[:, None])
    b2 = np.exp(-tt[None, :] / (10.0 ** l2)[:, None])
    g11 = (b1 * b1 * w).sum(axis=1)[:, None]
    g22 = (b2 * b2 * w).sum(axis=1)[None, :]
    g12 = (b1 * w) @ b2.T
    c1 = (b1 * y * w).sum(axis=1)[:, None]
    c2 = (b2 * y * w).sum(axis=1)[None, :]
    det = g11 * g22 - g12 * g12
    ok = (
        (l2[None, :] - l1[:, None] >= lr - 1e-12)
        & (l1[:, None] >= l_lo - 1e-12)
        & (l2[None, :] <= l_hi + 1e-12)
        & (det > 1e-12 * g11 * g22)
    )
    with np.errstate(divide="ignore", invalid="ignore"):
        a1 = (g22 * c1 - g12 * c2) / det
        a2 = (g11 * c2 - g12 * c1) / det
        ssr = yy - (a1 * c1 + a2 * c2)
    ssr = np.where(ok, ssr, np.inf)
    return ssr, a1, a2


def _fit_two(tt, w, y, yy, l_lo, l_hi, lr):
    grid = np.linspace(l_lo, l_hi, _GRID)
    step = grid[1] - grid[0]
    ssr, _, _ = _pairs(grid, grid, tt, w, y, yy, l_lo, l_hi, lr)
    i, j = np.unravel_index(int(np.argmin(ssr)), ssr.shape)
    if not np.isfinite(ssr[i, j]):
        return None
    x1, x2, span = grid[i], grid[j], step
    for _ in range(12):  # zoom in on the minimum
        g1 = np.clip(x1 + span * np.linspace(-1, 1, 11), l_lo, l_hi)
        g2 = np.clip(x2 + span * np.linspace(-1, 1, 11), l_lo, l_hi)
        s, _, _ = _pairs(g1, g2, tt, w, y, yy, l_lo, l_hi, lr)
        a, b = np.unravel_index(int(np.argmin(s)), s.shape)
        x1, x2 = g1[a], g2[b]
        span /= 4
    s, a1, a2 = _pairs(np.array([x1]), np.array([x2]), tt, w, y, yy, l_lo, l_hi, lr)
    tol = 0.01 * step
    at_bound = (x1 - l_lo < tol) or (l_hi - x2 < tol) or (x2 - x1 - lr < tol)
    return float(max(s[0, 0], 0.0)), [10.0 ** x1, 10.0 ** x2], [float(a1[0, 0]), float(a2[0, 0])], at_bound


def step_ringing(
    t,
    v,
    t_step,
    a_expected,
    fit_start=STEP_FIT_START,
    fit_stop=STEP_FIT_STOP,
    base_window=STEP_BASE_WINDOW,
    tau_min=STEP_TAU_MIN,
    tau_max=STEP_TAU_MAX,
):
    """Ringing after a step into an AC-coupled buffer, in % of the step. This is the locked
    definition of the 10 nH step bench's figure.

    The baseline is the time-weighted mean of v over [t_step - 20 ns, t_step - 1 ns], which ends
    early so that no interpolation reaches across the edge. Over [t_step + 20 ns, t_step + 1.2 us]
    v - base is fitted by least squares, each sample weighted by the time it stands for, to one
    exponential and to two with tau2 >= 1.5 tau1, every tau in [50 ns, 200 us] (variable
    projection on a log grid, then refined). Two are used only if the one-exponential RMS residue
    is above 0.01 % of its step and the second exponential halves it. The step is the sum of the
    amplitudes and must lie within 20 % of a_expected. The ringing is the largest
    |v - base - fit| in the window over |step|. A simulator step above 5 ns in the window, a tau
    at a bound or at the ratio, or two amplitudes that cancel (|a1| + |a2| above 10 |a1 + a2|)
    raises MeasureError. Returns StepResult.
    """
    t, v = _xy(t, v, "time", complex_ok=False)
    a_expected = float(a_expected)
    if not math.isfinite(a_expected) or a_expected == 0:
        raise MeasureError("expected step must be finite and non-zero")
    b0, b1 = t_step - base_window[0], t_step - base_window[1]
    f0, f1 = t_step + fit_start, t_step + fit_stop
    if t[0] > b0:
        raise MeasureError(f"trace starts at {t[0]:g} s, after the baseline window's start {b0:g} s")
    if t[-1] < f1:
        raise MeasureError(f"trace ends at {t[-1]:g} s, before the fit window's end {f1:g} s")
    tb, vb = _window(t, v, b0, b1)
    base = _trapezoid(vb, tb) / (b1 - b0)
    _check_step(t, f0, f1, STEP_MAX_DT, "the step fit")
    tw, vw = _window(t, v, f0, f1)
    tt = tw - t_step
    y = vw - base
    dt = np.diff(tw)
    w = np.empty_like(tw)
    w[0], w[-1] = dt[0] / 2, dt[-1] / 2
    w[1:-1] = (dt[:-1] + dt[1:]) / 2
    wsum = float(w.sum())
    yy = float((w * y * y).sum())
    l_lo, l_hi = math.log10(tau_min), math.log10(tau_max)

    ssr1, taus1, amps1, bound1 = _fit_one(tt, w, y, yy, l_lo, l_hi)
    rms1 = math.sqrt(ssr1 / wsum)
    step1 = sum(amps1)
    two = _fit_two(tt, w, y, yy, l_lo, l_hi, math.log10(STEP_TAU_RATIO))
    rms2 = None
    use_two = False
    if two is not None:
        rms2 = math.sqrt(two[0] / wsum)
        use_two = rms1 > STEP_TWO_FLOOR * abs(step1) and rms2 * STEP_TWO_GAIN <= rms1
    if use_two:
        _, taus, amps, at_bound = two
    else:
        taus, amps, at_bound = taus1, amps1, bound1
    if not all(math.isfinite(x) for x in taus + amps):
        raise MeasureError("fit gave NaN")
    if at_bound:
        raise MeasureError(
            "fit did not converge: tau at a search bound"
            f" (taus {', '.join(f'{x:.3g}' for x in taus)} s, bounds {tau_min:g} .. {tau_max:g} s"
            + (f", ratio {STEP_TAU_RATIO:g}" if use_two else "")
            + ")"
        )
    step = float(sum(amps))
    if use_two and abs(amps[0]) + abs(amps[1]) > STEP_CANCEL * abs(step):
        raise MeasureError(
            "fit did not converge: the two exponentials cancel"
            f" (amplitudes {amps[0]:.3g}, {amps[1]:.3g} V for a step of {step:.3g} V)"
        )
    if abs(step - a_expected) > STEP_TOL * abs(a_expected):
        raise MeasureError(
            f"fitted step {step:.4g} V is not within {STEP_TOL:.0%} of the expected {a_expected:.4g} V"
        )
    model = sum(a * np.exp(-tt / tau) for a, tau in zip(amps, taus))
    res = y - model
    k = int(np.argmax(np.abs(res)))
    rmax = float(abs(res[k]))
    return StepResult(100.0 * rmax / abs(step), step, base, taus, amps, rmax, float(tw[k]), rms1, rms2)


# noise density and settling


def density_at(f, s, f0):
    """A spectral density s(f) (for example V/rtHz from ngspice's .noise) at
    f0, interpolated linearly in log(s) against log(f). f0 must lie inside
    the sweep; s must be positive there."""
    f, s = _xy(f, s, "frequency", complex_ok=False)
    if f[0] <= 0:
        raise MeasureError("frequency must be positive")
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0:g} Hz is outside the sweep {f[0]:g} .. {f[-1]:g} Hz")
    i = int(np.clip(np.searchsorted(f, f0) - 1, 0, len(f) - 2))
    if s[i] <= 0 or s[i + 1] <= 0:
        raise MeasureError("a density at or below zero")
    lf = np.log(f[i : i + 2])
    ls = np.log(s[i : i + 2])
    return float(np.exp(ls[0] + (ls[1] - ls[0]) * (math.log(f0) - lf[0]) / (lf[1] - lf[0])))


SettleResult = namedtuple("SettleResult", "settle_time final")


def settle_time(t, v, t_from, tol, final_window):
    """Settling of a trace after an event at t_from.

    Definition: the final value is the mean of v over the last final_window
    seconds of the trace; the settle time is the time, counted from t_from,
    after which v stays within tol of the final value to the end. Errors: the
    trace does not reach t_from + final_window, or v is still moving in the
    final window: it wanders by more than tol from its mean, or drifts by more
    than tol/4 from the window's start to its end (a slow approach whose end
    is not yet known, so no final value).
    Returns ``SettleResult(settle_time, final)``; a trace already within tol
    at t_from settles at 0.
    """
    t, v = _xy(t, v, "time", complex_ok=False)
    if tol <= 0 or final_window <= 0:
        raise MeasureError("tol and final_window must be positive")
    if t[0] > t_from or t[-1] < t_from + final_window:
        raise MeasureError(f"the trace {t[0]:g} .. {t[-1]:g} s does not cover the event and a final window")
    tw = t[-1] - final_window
    w = t >= tw
    if np.count_nonzero(w) < 2:
        raise MeasureError("fewer than two points in the final window")
    final = float(_trapezoid(v[w], t[w]) / (t[w][-1] - t[w][0]))
    if np.max(np.abs(v[w] - final)) > tol:
        raise MeasureError("not settled within tol by the end of the trace")
    if abs(v[w][-1] - v[w][0]) > tol / 4:
        raise MeasureError("still drifting in the final window: no final value")
    after = t >= t_from
    out = np.abs(v - final) > tol
    bad = np.nonzero(out & after)[0]
    if len(bad) == 0:
        return SettleResult(0.0, final)
    k = bad[-1]
    # the last excursion ends between sample k and k+1: interpolate the crossing
    t0, t1 = t[k], t[k + 1]
    e0, e1 = abs(v[k] - final) - tol, abs(v[k + 1] - final) - tol
    tc = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return SettleResult(float(tc - t_from), final)


def window_mean(t, v, t0, t1):
    """Time average of v over [t0, t1] (trapezoids on the simulator's points,
    the window's ends interpolated). The window must lie inside the trace."""
    t, v = _xy(t, v, "time", complex_ok=False)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:g} .. {t1:g} s is not inside the trace {t[0]:g} .. {t[-1]:g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(_trapezoid(vv, tt) / (t1 - t0))


# digital input levels

InputLevels = namedtuple("InputLevels", "vil vih")


def input_levels(x, y):
    """VIL and VIH of an inverting stage's DC transfer y(x): the lowest and the
    highest input where the slope dy/dx is -1 (each crossing interpolated
    between sweep points). The sweep must start with y high and end with y low,
    and the slope must pass below -1 somewhere."""
    x, y = _xy(x, y, "sweep", complex_ok=False)
    if len(x) < 5:
        raise MeasureError("fewer than five sweep points")
    if not y[0] > y[-1]:
        raise MeasureError("the transfer does not fall: not an inverting stage")
    slope = np.diff(y) / np.diff(x)
    xm = (x[:-1] + x[1:]) / 2
    steep = np.nonzero(slope < -1)[0]
    if len(steep) == 0:
        raise MeasureError("the slope never reaches -1")
    lo, hi = steep[0], steep[-1]
    if lo == 0 or hi == len(slope) - 1:
        raise MeasureError("the slope is below -1 at an end of the sweep: widen it")

    def cross(k0, k1):
        s0, s1 = slope[k0] + 1, slope[k1] + 1
        return float(xm[k0] + (xm[k1] - xm[k0]) * s0 / (s0 - s1))

    return InputLevels(cross(lo - 1, lo), cross(hi, hi + 1))


def value_at(x, y, x0):
    """y at x0 by linear interpolation; x0 must lie inside the sweep."""
    x, y = _xy(x, y, "sweep", complex_ok=False)
    if not (x[0] <= x0 <= x[-1]):
        raise MeasureError(f"{x0:g} is outside the sweep {x[0]:g} .. {x[-1]:g}")
    return float(np.interp(x0, x, y))


# settling after a gain-code change

HarmonicFit = namedtuple("HarmonicFit", "coef f0 harmonics")
CodeSettle = namedtuple("CodeSettle", "settle_time step peak_error floor")
CodeSettle.__doc__ = """settle_time: from the edge, s; step: the peak of the final code's fitted
waveform less the previous code's, V; peak_error: the largest deviation from the final fit
after the edge, V; floor: the largest deviation inside the final window itself, V."""


def harmonic_fit(t, v, f0, t0, t1, harmonics=3):
    """Least-squares fit of dc + the first `harmonics` harmonics of f0 to v over
    the whole periods in [t0, t1] (at the simulator's points, no resampling)."""
    t, v = _xy(t, v, "time", complex_ok=False)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"window {t0:g} .. {t1:g} s is not inside the trace {t[0]:g} .. {t[-1]:g} s")
    n = int(math.floor((t1 - t0) * f0 * (1 + 1e-12)))
    if n < 1:
        raise MeasureError(f"window {t0:g} .. {t1:g} s holds no whole period of {f0:g} Hz")
    te = t0 + n / f0
    _check_step(t, t0, te, 1.0 / f0 / _FIT_PTS_PER_PERIOD, "the harmonic fit")
    w = (t >= t0) & (t <= te)
    fit = HarmonicFit(None, f0, harmonics)
    coef, *_ = np.linalg.lstsq(_harmonic_basis(t[w], fit), v[w], rcond=None)
    return fit._replace(coef=coef)


def _harmonic_basis(t, fit):
    w = 2 * math.pi * fit.f0
    cols = [np.ones_like(t)]
    for k in range(1, fit.harmonics + 1):
        cols += [np.cos(k * w * t), np.sin(k * w * t)]
    return np.column_stack(cols)


def _evaluate(fit, t):
    return _harmonic_basis(t, fit) @ fit.coef


def code_settle(t, v, f0, edge, before, after, tol=0.01, harmonics=3):
    """Settling of a tone's output after a gain-code change at `edge`.

    Definition: `before` and `after` are (t0, t1) windows in which the old and
    the new code are settled; each is fitted by :func:`harmonic_fit`. The step
    is the peak over one period of |new fit - old fit|. The settle time is
    counted from the edge to the last simulator point before the new window
    where |v - new fit| exceeds tol * step. Errors: the windows do not bracket
    the edge, no step, the new window's own residue (the floor) above tol *
    step / 2, or v still off the new fit at the new window's start.
    """
    t, v = _xy(t, v, "time", complex_ok=False)
    (b0, b1), (a0, a1) = before, after
    if not (b1 <= edge < a0):
        raise MeasureError(f"the windows {b0:g}..{b1:g} and {a0:g}..{a1:g} s do not bracket the edge {edge:g} s")
    old = harmonic_fit(t, v, f0, b0, b1, harmonics)
    new = harmonic_fit(t, v, f0, a0, a1, harmonics)
    tp = edge + np.arange(512) / (512 * f0)
    step = float(np.max(np.abs(_evaluate(new, tp) - _evaluate(old, tp))))
    if step <= 0:
        raise MeasureError("no step between the two codes")
    bound = tol * step
    win = (t >= a0) & (t <= a1)
    floor = float(np.max(np.abs(v[win] - _evaluate(new, t[win]))))
    if floor > bound / 2:
        raise MeasureError(f"the new code's own residue {floor:g} V is above half the bound {bound:g} V")
    span = (t >= edge) & (t < a0)
    if np.count_nonzero(span) < 2:
        raise MeasureError("fewer than two points between the edge and the new window")
    err = np.abs(v[span] - _evaluate(new, t[span]))
    bad = np.nonzero(err > bound)[0]
    if len(bad) and bad[-1] == len(err) - 1:
        raise MeasureError("still off the new code's waveform at the start of its window")
    settle = float(t[span][bad[-1] + 1] - edge) if len(bad) else 0.0
    return CodeSettle(settle, step, float(np.max(err)), floor)


RailChange = namedtuple("RailChange", "settle_time error_after peak_error")
RailChange.__doc__ = """settle_time: from the event to the last time the difference exceeds tol, s;
error_after: the largest difference from t_from + judge_after to the end, V; peak_error: the largest
difference after the event, V."""


def rail_change(t, v, t_ref, v_ref, t_from, judge_after, tol, step=0.5e-9):
    """A trace against a reference run of the same stimulus from t_from on.

    Both traces are resampled every step seconds (cubic, as resample) from t_from to the
    earlier end, and differenced. The settle time is counted from t_from to the last
    resampled point whose difference exceeds tol (0 if none does); error_after is the
    largest difference from t_from + judge_after on, which must leave at least 100 points.
    """
    t, v = _xy(t, v, "time", complex_ok=False)
    t_ref, v_ref = _xy(t_ref, v_ref, "time", complex_ok=False)
    if tol <= 0 or step <= 0 or judge_after < 0:
        raise MeasureError("tol and step must be positive and judge_after not negative")
    t_end = min(t[-1], t_ref[-1])
    if max(t[0], t_ref[0]) > t_from:
        raise MeasureError(f"a trace starts after the event at {t_from:g} s")
    n = int(math.floor((t_end - t_from) / step))
    tq = t_from + step * np.arange(n)
    judged = tq >= t_from + judge_after
    if np.count_nonzero(judged) < 100:
        raise MeasureError(f"the traces end at {t_end:g} s, too soon after {t_from + judge_after:g} s")
    diff = np.abs(resample(t, v, t_from, t_from + n * step, n) - resample(t_ref, v_ref, t_from, t_from + n * step, n))
    bad = np.nonzero(diff > tol)[0]
    settle = float(tq[bad[-1]] - t_from + step) if len(bad) else 0.0
    return RailChange(settle, float(np.max(diff[judged])), float(np.max(diff)))
