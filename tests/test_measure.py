import math

import numpy as np
import pytest

from rsb import measure as m
from rsb.measure import MeasureError

from analytic import log_bisect

# frequency response

F_LP, F_HP = 600e6, 500e3


def bandpass(f, gain=1.5):
    s = 1j * np.asarray(f, dtype=float)
    return gain * (s / F_HP) / (1 + s / F_HP) / (1 + s / F_LP)


def exact_edge(f_ref, drop_db, lo, hi):
    """Bisection on the analytic response for |H| = |H(f_ref)| - drop_db."""
    target = 20 * math.log10(abs(bandpass(f_ref))) - drop_db
    return log_bisect(lambda f: 20 * math.log10(abs(bandpass(f))) - target, lo, hi)


@pytest.fixture
def sweep():
    f = np.logspace(3, math.log10(20e9), 20 * 7 + 1)  # 20 points a decade
    return f, bandpass(f)


def test_gain_at_exact_and_between_points(sweep):
    f, h = sweep
    mag, db = m.gain_at(f, h, 10e6)
    assert mag == pytest.approx(abs(bandpass(10e6)), rel=1e-4)
    assert db == pytest.approx(20 * math.log10(abs(bandpass(10e6))), abs=1e-3)
    # a pure power law is exact under log-frequency interpolation
    f2 = np.array([1e6, 1e7, 1e8])
    h2 = 1e6 / f2
    assert m.gain_at(f2, h2, 3.7e6)[0] == pytest.approx(1e6 / 3.7e6, rel=1e-12)


def test_gain_at_outside_sweep(sweep):
    f, h = sweep
    with pytest.raises(MeasureError):
        m.gain_at(f, h, 50e9)
    with pytest.raises(MeasureError):
        m.gain_at(f, h, 100.0)


def test_upper_edge_single_pole(sweep):
    f, h = sweep
    fu = m.upper_edge(f, h, 10e6)
    assert fu == pytest.approx(F_LP, rel=0.01)
    assert fu == pytest.approx(exact_edge(10e6, 3.0, 20e6, 10e9), rel=0.003)


def test_lower_edge_single_pole(sweep):
    f, h = sweep
    fl = m.lower_edge(f, h, 10e6)
    assert fl == pytest.approx(F_HP, rel=0.01)
    assert fl == pytest.approx(exact_edge(10e6, 3.0, 1e3, 5e6), rel=0.003)


def test_edges_at_other_drop(sweep):
    f, h = sweep
    # -1 dB against 10 MHz: a factor sqrt(10**0.1 - 1) = 0.5088 below the pole
    assert m.upper_edge(f, h, 10e6, drop_db=1.0) == pytest.approx(
        exact_edge(10e6, 1.0, 20e6, 10e9), rel=0.003
    )


def test_edges_missing_in_sweep():
    f = np.logspace(6, 8, 41)  # 1 MHz .. 100 MHz: neither edge inside
    h = bandpass(f)
    with pytest.raises(MeasureError, match="never falls"):
        m.upper_edge(f, h, 10e6)
    with pytest.raises(MeasureError, match="never falls"):
        m.lower_edge(f, h, 10e6)


def test_edge_input_checks(sweep):
    f, h = sweep
    h_nan = h.copy()
    h_nan[5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        m.upper_edge(f, h_nan)
    with pytest.raises(MeasureError, match="increasing"):
        m.upper_edge(f[::-1], h[::-1])
    h0 = h.copy()
    h0[3] = 0
    with pytest.raises(MeasureError, match="zero"):
        m.lower_edge(f, h0)


def test_peaking_only_falling_is_zero(sweep):
    f, _ = sweep
    h = 1 / (1 + 1j * f / F_LP)
    assert m.peaking_db(f, h, 10e6, 20e9) == 0.0


def test_peaking_of_bandpass(sweep):
    # the 500 kHz high-pass still takes 0.011 dB at 10 MHz: the gain rises above it
    f, h = sweep
    fd = np.logspace(7, math.log10(20e9), 200001)
    expected = 20 * math.log10(np.max(np.abs(bandpass(fd))) / abs(bandpass(10e6)))
    assert expected == pytest.approx(0.0049, abs=0.0005)
    assert m.peaking_db(f, h, 10e6, 20e9) == pytest.approx(expected, abs=2e-4)


def test_peaking_second_order():
    # second-order low-pass, Q = 2, 1 GHz: peak Q/sqrt(1 - 1/(4Q^2)) = 2.0656 -> 6.3009 dB
    f = np.logspace(6, math.log10(20e9), 2001)
    q, f0 = 2.0, 1e9
    s = 1j * f / f0
    h = 1 / (1 + s / q + s * s)
    expected = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))) - 20 * math.log10(
        abs(1 / (1 + 1j * 0.01 / q - 1e-4))
    )
    assert m.peaking_db(f, h, 10e6, 20e9) == pytest.approx(expected, abs=0.01)
    # inverted response, no negative peaking
    assert m.peaking_db(f, 1 / h, 10e6, 1e8) >= 0.0


def test_peaking_needs_whole_range(sweep):
    f, h = sweep
    with pytest.raises(MeasureError, match="outside the sweep"):
        m.peaking_db(f[f < 5e9], h[f < 5e9], 10e6, 20e9)


def test_cmrr():
    assert m.cmrr_db(2.0, 0.02) == pytest.approx(40.0, abs=1e-12)
    assert m.cmrr_db(1 + 1j, 0.01j) == pytest.approx(20 * math.log10(math.sqrt(2) / 0.01))
    assert m.cmrr_db(0.02, 2.0) == pytest.approx(-40.0)
    with pytest.raises(MeasureError):
        m.cmrr_db(1.0, 0.0)
    with pytest.raises(MeasureError):
        m.cmrr_db(float("nan"), 1.0)


# worst of several


def test_worst_max_both_orders():
    assert m.worst([0.2, 0.7], "max") == (0.7, 1)
    assert m.worst([0.7, 0.2], "max") == (0.7, 0)


def test_worst_min_both_orders():
    assert m.worst([-3.0, 5.0], "min") == (-3.0, 0)
    assert m.worst([5.0, -3.0], "min") == (-3.0, 1)


def test_worst_labels_and_ties():
    assert m.worst({"tt": 1.0, "ss": 4.0, "ff": 2.0}, "max") == (4.0, "ss")
    assert m.worst({"tt": 1.0, "ss": 4.0, "ff": 2.0}, "min") == (1.0, "tt")
    assert m.worst([2.0, 2.0, 1.0], "max") == (2.0, 0)


def test_worst_errors():
    with pytest.raises(MeasureError):
        m.worst([], "max")
    with pytest.raises(MeasureError):
        m.worst([1.0, float("nan")], "max")
    with pytest.raises(MeasureError):
        m.worst([1.0], "mean")


# THD and sine fit

F0 = 10e6
W0 = 2 * math.pi * F0


def nonuniform_time(t_end, dt_min=0.2e-9, dt_max=1.7e-9, seed=3):
    rng = np.random.default_rng(seed)
    dt = rng.uniform(dt_min, dt_max, int(t_end / dt_min) + 10)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return t[t <= t_end]


def tone(t, a1=0.2, hd=None, dc=0.3, phase=0.4):
    """dc + a1*cos(w t + phase) + harmonics a1*10**(dBc/20)*cos(k w t + k)."""
    v = dc + a1 * np.cos(W0 * t + phase)
    for k, dbc in (hd or {}).items():
        v = v + a1 * 10 ** (dbc / 20) * np.cos(k * W0 * t + k)
    return v


def test_thd_known_harmonics():
    t = nonuniform_time(1.55e-6)
    v = tone(t, hd={2: -50.0, 3: -46.0})
    r = m.thd_dbc(t, v, F0, 0.3e-6)
    expected = 10 * math.log10(10 ** (-50 / 10) + 10 ** (-46 / 10))  # -44.545 dBc
    assert r.thd_dbc == pytest.approx(expected, abs=0.2)
    assert r.fundamental == pytest.approx(0.2, rel=0.005)
    assert 20 * math.log10(r.harmonics[2] / r.fundamental) == pytest.approx(-50.0, abs=0.2)
    assert 20 * math.log10(r.harmonics[3] / r.fundamental) == pytest.approx(-46.0, abs=0.2)
    assert r.periods == 12
    assert r.t1 == pytest.approx(t[-1])
    assert r.t0 >= 0.3e-6


def test_thd_catches_factor_two():
    t = nonuniform_time(1.0e-6)
    base = m.thd_dbc(t, tone(t, hd={3: -46.0}), F0, 0.2e-6).thd_dbc
    double = m.thd_dbc(t, tone(t, hd={3: -40.0}), F0, 0.2e-6).thd_dbc
    assert double - base == pytest.approx(6.0, abs=0.1)


def test_thd_higher_harmonic_and_vpp():
    t = nonuniform_time(1.0e-6, dt_max=1.6e-9)
    v = tone(t, a1=0.2, hd={7: -60.0}, dc=0.0, phase=0.0)
    r = m.thd_dbc(t, v, F0, 0.0)
    assert r.thd_dbc == pytest.approx(-60.0, abs=0.2)
    assert r.vpp == pytest.approx(0.4, rel=0.01)
    assert m.vpp(t, v, r.t0, r.t1) == pytest.approx(r.vpp)


def test_thd_too_few_periods():
    t = nonuniform_time(0.6e-6)
    with pytest.raises(MeasureError, match="whole periods"):
        m.thd_dbc(t, tone(t, hd={2: -50.0}), F0, 0.15e-6)


def test_thd_coarse_step():
    t = np.linspace(0, 1e-6, 301)  # 3.3 ns steps: 7th harmonic needs <= 1.79 ns
    with pytest.raises(MeasureError, match="time step"):
        m.thd_dbc(t, tone(t, hd={2: -50.0}), F0, 0.0)


def test_thd_start_before_trace_and_nan():
    t = nonuniform_time(1e-6)
    v = tone(t, hd={2: -50.0})
    with pytest.raises(MeasureError):
        m.thd_dbc(t + 1e-7, v, F0, 0.0)
    v[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        m.thd_dbc(t, v, F0, 0.0)


def test_sine_fit_amplitude_phase_dc():
    t = nonuniform_time(1e-6)
    v = tone(t, a1=0.15, hd={2: -30.0}, dc=-0.05, phase=1.1)
    r = m.sine_fit(t, v, F0, 0.23e-6, 0.81e-6)
    assert r.amplitude == pytest.approx(0.15, rel=1e-4)
    assert r.phase == pytest.approx(1.1, abs=1e-3)
    assert r.dc == pytest.approx(-0.05, abs=1e-5)
    assert r.periods == 5
    assert r.t1 == pytest.approx(0.73e-6)


def test_sine_fit_gain_ratio():
    t = nonuniform_time(1e-6)
    emf = tone(t, a1=0.1, dc=0.0, phase=0.0)
    out = tone(t, a1=0.1 * 4 / 3, dc=0.002, phase=-0.3)
    g = 20 * math.log10(
        m.sine_fit(t, out, F0, 0.1e-6, 0.9e-6).amplitude / m.sine_fit(t, emf, F0, 0.1e-6, 0.9e-6).amplitude
    )
    assert g == pytest.approx(20 * math.log10(4 / 3), abs=1e-3)


def test_sine_fit_errors():
    t = nonuniform_time(1e-6)
    v = tone(t)
    with pytest.raises(MeasureError, match="no whole period"):
        m.sine_fit(t, v, F0, 0.2e-6, 0.29e-6)
    with pytest.raises(MeasureError, match="not inside"):
        m.sine_fit(t, v, F0, 0.5e-6, 1.5e-6)
    tc = np.linspace(0, 1e-6, 101)  # 10 ns steps, a 16th of a period is 6.25 ns
    with pytest.raises(MeasureError, match="time step"):
        m.sine_fit(tc, tone(tc), F0, 0.1e-6, 0.9e-6)


def test_resample_cubic_accuracy():
    t = nonuniform_time(1e-6, dt_min=0.5e-9, dt_max=2e-9)
    v = np.sin(W0 * t)
    y = m.resample(t, v, 0.1e-6, 0.9e-6, 1000)
    tq = 0.1e-6 + 0.8e-6 * np.arange(1000) / 1000
    assert np.max(np.abs(y - np.sin(W0 * tq))) < 2e-4


# step ringing

T_STEP = 1.0e-6
STEP = 0.02 * 1.9  # 20 mV EMF step times |A(10 MHz)|


def step_time(t_end=2.4e-6, seed=5):
    """Non-uniform time grid like the simulator's: dense at the edge."""
    rng = np.random.default_rng(seed)
    coarse = np.sort(rng.uniform(0, t_end, 1200))
    grid = np.linspace(0, t_end, 700)
    edge = T_STEP + np.linspace(0, 2e-9, 41)
    return np.unique(np.concatenate((coarse, grid, edge, [0.0, t_end])))


def ramp(t):
    """The 100 ps edge starting at T_STEP, 0 before, 1 after."""
    return np.clip((t - T_STEP) / 100e-12, 0.0, 1.0)


def droop(t, parts):
    s = np.clip(t - T_STEP, 0.0, None)
    return ramp(t) * sum(STEP * a * np.exp(-s / tau) for a, tau in parts)


def ring(t, rel, f, tau, phase=0.0):
    s = np.clip(t - T_STEP, 0.0, None)
    return ramp(t) * STEP * rel * np.exp(-s / tau) * np.sin(2 * math.pi * f * s + phase)


def true_ringing_pct(t, r):
    win = (t >= T_STEP + 20e-9) & (t <= T_STEP + 1.2e-6)
    return 100 * np.max(np.abs(r[win])) / STEP


def test_single_droop_no_ring():
    t = step_time()
    v = 0.0012 + droop(t, [(1.0, 300e-9)])
    r = m.step_ringing(t, v, T_STEP, STEP)
    assert r.ringing_pct < 0.01
    assert len(r.taus) == 1
    assert r.taus[0] == pytest.approx(300e-9, rel=1e-3)
    assert r.step == pytest.approx(STEP, rel=1e-3)
    assert r.base == pytest.approx(0.0012, abs=1e-9)


def test_known_decaying_ring():
    t = step_time()
    rg = ring(t, 0.005, 50e6, 300e-9)
    v = -0.003 + droop(t, [(1.0, 400e-9)]) + rg
    truth = true_ringing_pct(t, rg)
    r = m.step_ringing(t, v, T_STEP, STEP)
    assert r.ringing_pct == pytest.approx(truth, rel=0.10)


def test_known_ring_on_two_time_constant_droop():
    t = step_time()
    rg = ring(t, 0.005, 120e6, 150e-9, phase=0.7)
    v = droop(t, [(0.7, 200e-9), (0.3, 2e-6)]) + rg
    truth = true_ringing_pct(t, rg)
    r = m.step_ringing(t, v, T_STEP, STEP)
    assert r.ringing_pct == pytest.approx(truth, rel=0.10)


def test_two_time_constants_no_ring():
    t = step_time()
    v = droop(t, [(0.7, 200e-9), (0.3, 2e-6)])
    r = m.step_ringing(t, v, T_STEP, STEP)
    assert r.ringing_pct < 0.05
    assert len(r.taus) == 2
    assert r.taus[0] == pytest.approx(200e-9, rel=0.01)
    assert r.taus[1] == pytest.approx(2e-6, rel=0.01)
    # the one-exponential fit alone would leave a large residue
    assert r.rms_one > 10 * r.rms_two


def test_slow_ring_is_reported():
    t = step_time()
    for phase in (0.0, math.pi / 2):
        rg = ring(t, 0.01, 5e6, 2e-6, phase=phase)
        v = droop(t, [(1.0, 300e-9)]) + rg
        truth = true_ringing_pct(t, rg)
        r = m.step_ringing(t, v, T_STEP, STEP)
        assert r.ringing_pct == pytest.approx(truth, rel=0.15)
        assert r.ringing_pct > 0.8


def test_growing_ring_fails():
    t = step_time()
    s = np.clip(t - T_STEP, 0.0, None)
    grow = ramp(t) * STEP * 0.001 * np.exp(s / 300e-9) * np.sin(2 * math.pi * 50e6 * s)
    v = droop(t, [(1.0, 300e-9)]) + grow
    try:
        r = m.step_ringing(t, v, T_STEP, STEP)
    except MeasureError:
        return
    assert r.ringing_pct > 3.0


@pytest.mark.parametrize("scale", [-1.0, 2.0, 0.5, 1.25])
def test_wrong_step_fails(scale):
    t = step_time()
    v = droop(t, [(scale, 300e-9)])
    with pytest.raises(MeasureError, match="not within 20%"):
        m.step_ringing(t, v, T_STEP, STEP)


def test_step_within_tolerance_passes():
    t = step_time()
    v = droop(t, [(1.15, 300e-9)])
    assert m.step_ringing(t, v, T_STEP, STEP).step == pytest.approx(1.15 * STEP, rel=1e-3)


def test_tau_at_bound_fails():
    t = step_time()
    v = droop(t, [(1.0, 10e-9)])  # decays faster than the 50 ns bound
    with pytest.raises(MeasureError, match="bound"):
        m.step_ringing(t, v, T_STEP, STEP)
    v = droop(t, [(0.5, 300e-9)]) + 0.5 * STEP * ramp(t)  # half the step never droops
    with pytest.raises(MeasureError, match="bound"):
        m.step_ringing(t, v, T_STEP, STEP)


def test_cancelling_exponentials_fail():
    t = step_time()
    s = np.clip(t - T_STEP, 0.0, None)
    v = ramp(t) * STEP * (1 - s / 5e-6)  # a straight line, mimicked by two cancelling exponentials
    with pytest.raises(MeasureError, match="cancel"):
        m.step_ringing(t, v, T_STEP, STEP)


def test_window_not_whole():
    t = step_time()
    v = droop(t, [(1.0, 300e-9)])
    short = t <= T_STEP + 1.1e-6
    with pytest.raises(MeasureError, match="ends"):
        m.step_ringing(t[short], v[short], T_STEP, STEP)
    late = t >= T_STEP - 10e-9
    with pytest.raises(MeasureError, match="starts"):
        m.step_ringing(t[late], v[late], T_STEP, STEP)


def test_step_nan_and_coarse():
    t = step_time()
    v = droop(t, [(1.0, 300e-9)])
    v[500] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        m.step_ringing(t, v, T_STEP, STEP)
    tc = np.linspace(0, 2.4e-6, 241)  # 10 ns steps
    with pytest.raises(MeasureError, match="time step"):
        m.step_ringing(tc, droop(tc, [(1.0, 300e-9)]), T_STEP, STEP)


# input levels


def tanh_stage(x, vdd=1.2, k=12.0, vm=0.55):
    return vdd / 2 * (1 - np.tanh(k * (np.asarray(x) - vm)))


def tanh_levels(vdd=1.2, k=12.0, vm=0.55):
    d = math.acosh(math.sqrt(vdd * k / 2)) / k
    return vm - d, vm + d


@pytest.mark.parametrize("vm", [0.45, 0.7])
def test_input_levels_known_answer(vm):
    x = np.linspace(0, 1.2, 2401)
    res = m.input_levels(x, tanh_stage(x, vm=vm))
    vil, vih = tanh_levels(vm=vm)
    assert res.vil == pytest.approx(vil, abs=1e-3)
    assert res.vih == pytest.approx(vih, abs=1e-3)
    assert res.vil < vm < res.vih


def test_input_levels_refuses_a_rising_or_flat_transfer():
    x = np.linspace(0, 1.2, 241)
    with pytest.raises(MeasureError):
        m.input_levels(x, 1.2 - tanh_stage(x))
    with pytest.raises(MeasureError):
        m.input_levels(x, 1.2 - 0.5 * x)
    with pytest.raises(MeasureError):
        m.input_levels(x[:100], tanh_stage(x[:100], vm=0.0))


def test_value_at_inside_only():
    x = np.array([0.0, 1.0, 2.0])
    assert m.value_at(x, np.array([0.0, 10.0, 30.0]), 1.5) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        m.value_at(x, x, 2.5)


# settling after a code change


F_TONE = 10e6


def tone_step(tau, a0=0.08, a1=0.1, edge=2e-6, t_end=4e-6, dt=0.5e-9, phase=0.3):
    t = np.arange(0, t_end + dt / 2, dt)
    amp = np.where(t < edge, a0, a1 + (a0 - a1) * np.exp(-(t - edge) / tau))
    return t, 0.3 + amp * np.sin(2 * np.pi * F_TONE * t + phase)


@pytest.mark.parametrize("tau", [60e-9, 120e-9])
def test_code_settle_known_answer(tau):
    t, v = tone_step(tau)
    res = m.code_settle(t, v, F_TONE, 2e-6, (1e-6, 2e-6), (3e-6, 4e-6))
    assert res.step == pytest.approx(0.02, rel=1e-3)
    # the last peak of |sin| above 1% falls within half a period before tau*ln(100)
    assert tau * math.log(100) - 0.5 / F_TONE <= res.settle_time <= tau * math.log(100) + 1e-9
    # the error decays from the step itself: no more than it, and its first peak not far under
    assert 0.02 * math.exp(-0.25 / F_TONE / tau) * 0.99 <= res.peak_error <= 0.02


def test_code_settle_errors():
    t, v = tone_step(60e-9)
    with pytest.raises(MeasureError):  # windows swapped: they do not bracket the edge
        m.code_settle(t, v, F_TONE, 2e-6, (3e-6, 4e-6), (1e-6, 2e-6))
    flat = 0.3 + 0.1 * np.sin(2 * np.pi * F_TONE * t)
    with pytest.raises(MeasureError):  # no step
        m.code_settle(t, flat, F_TONE, 2e-6, (1e-6, 2e-6), (3e-6, 4e-6))
    slow_t, slow_v = tone_step(600e-9)
    with pytest.raises(MeasureError):  # still moving in the new window
        m.code_settle(slow_t, slow_v, F_TONE, 2e-6, (1e-6, 2e-6), (3e-6, 4e-6))


def test_rail_change_known_answer():
    # reference: a 3 MHz tone; the run carries an extra 20 mV that decays with 150 ns after 1 us,
    # sampled on another time grid
    tau, t0, f = 150e-9, 1e-6, 3e6
    t_ref = np.linspace(0, 3e-6, 6001)
    t_run = np.sort(np.concatenate((np.linspace(0, 3e-6, 4001), [t0 + 1e-10])))
    ref = 0.2 * np.sin(2 * np.pi * f * t_ref)
    run = 0.2 * np.sin(2 * np.pi * f * t_run) + np.where(t_run >= t0, 0.02 * np.exp(-(t_run - t0) / tau), 0.0)
    res = m.rail_change(t_run, run, t_ref, ref, t0, 1e-6, 4e-3)
    assert res.settle_time == pytest.approx(tau * math.log(5), abs=2e-9)
    assert res.error_after == pytest.approx(0.02 * math.exp(-1e-6 / tau), rel=0.05, abs=2e-5)
    assert res.peak_error == pytest.approx(0.02, rel=0.02)


def test_rail_change_errors():
    t = np.linspace(0, 2e-6, 2001)
    v = np.sin(2 * np.pi * 3e6 * t)
    with pytest.raises(MeasureError):  # the judged span is too short
        m.rail_change(t, v, t, v, 1e-6, 1e-6, 4e-3)
    with pytest.raises(MeasureError):  # a trace starts after the event
        m.rail_change(t[10:], v[10:], t, v, 1e-9, 0.5e-6, 4e-3)
    assert m.rail_change(t, v, t, v, 0.5e-6, 0.5e-6, 4e-3).error_after == pytest.approx(0.0, abs=1e-9)
