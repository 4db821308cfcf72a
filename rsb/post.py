"""Figures of one bench run, printed on stdout as ``name = number`` lines.

usage: SIGNOFF_DIR=RUN python3 -m rsb.post BENCH
"""

from __future__ import annotations

import math
import os
import sys

from . import measure as m
from .wrdata import InputError, read_params, read_wrdata

# names the decks follow
SIGNOFF_DIR_ENV = "SIGNOFF_DIR"
CODES = (0, 1, 2, 3)
F_REF = 10e6  # Hz, where gains are read and band edges referred
DROP_DB = 3.0  # dB below the gain at F_REF
LIND_F_MAX = 20e9  # Hz, top of the peaking search, which the lind sweep must reach

OUT_VEC = "v(outp,outn)"
EMF_VEC = "v(emfp,emfn)"
ADM_VEC = "adm"
ACM_VEC = "acm"

AC_FILE = "ac_c{code}.txt"
LIND_FILE = "lind_c{code}.txt"
LSTEP_FILE = "lstep_c{code}.txt"
LSTEP_PARAMS = "lstep_params.txt"
THD_FILE = "thd.txt"
THD_PARAMS = "thd_params.txt"
THD_SE_FILE = "thd_se.txt"
THD_FILES = {"bal": THD_FILE, "se": THD_SE_FILE}
NOISE_FILE = "noise.txt"
POWER_FILE = "power.txt"
POWER_PD_FILE = "power_pd.txt"
POWER_PARAMS = "power_params.txt"
STARTUP_RAMP_FILE = "startup_ramp.txt"
STARTUP_EN_FILE = "startup_en.txt"
STARTUP_PARAMS = "startup_params.txt"
MAIN_FILE = "main.txt"
MAIN_PARAMS = "main_params.txt"
CMRR_FILE = "cmrr.txt"
CMRR_PARAMS = "cmrr_params.txt"

P_T_STEP = "t_step"
P_STEP_V = "step_v"
P_A10 = "a10_c{code}"
P_F0 = "f0"
P_T_START = "t_start"
P_T0 = "t0_c{code}"
P_T1 = "t1_c{code}"
P_OFFSET = "offset_v"
P_T_RAMP = "t_ramp"
P_T_EN = "t_en"
NOISE_VEC = "inoise_spectrum"
P_VEC = "p"
IDD_VEC = "idd"
P_W0 = "t0"
P_W1 = "t1"
P_IREF = "iref"
VOCM_VEC = "vocm"
SETTLE_TOL = 4e-3  # V, startup: output common mode within 4 mV of its final value
SETTLE_FINAL = 1e-6  # s, startup: the final value is the mean of the last 1 us
CODE_SETTLE_TOL = 0.01  # main: within 1% of the step after a code change
PINS_FILE = "pins.txt"
PINS_PARAMS = "pins_params.txt"
PINS = {"en": "en_stage", "g1": "g1_stage", "g0": "g0_stage", "sel": "sel_stage"}
EN_LOW_DOMAIN = 0.65  # V, a low-voltage domain's high level on en
IREF_IV_FILE = "iref_iv.txt"
IREF_IV_PARAMS = "iref_iv_params.txt"
THD_RANGE_FILE = "thd_range.txt"
THD_RANGE_PARAMS = "thd_range_params.txt"
PSRR_FILE = "psrr.txt"
PSRR_FREQS = (1e6, 10e6, 100e6)
DISABLED_FILE = "disabled.txt"
DISABLED_PARAMS = "disabled_params.txt"
DISABLED_ZOUT = "disabled_zout.txt"
DISABLED_ZIN = "disabled_zin.txt"
DISABLED_GATES = ("v(xdut.gta)", "v(xdut.gtb)", "v(xdut.vbt)")
RAILSW_FILE = "railsw_toggle.txt"
RAILSW_REF_FILE = "railsw_ref.txt"
RAILSW_PARAMS = "railsw_params.txt"
P_T_TOGGLE = "t_toggle"
RAILSW_TOL = 4e-3  # V, rail change: within 4 mV of the run that selects the incoming rail throughout
RAILSW_JUDGE = 1e-6  # s, after the change


def nominal_gain_db(code: int) -> float:
    """Nominal differential gain of a code: 20*log10(1 + code/3)."""
    return 20.0 * math.log10(1.0 + code / 3.0)


class Figures:
    """Figures of one bench run: the computed ones in order, and the errors
    of those that could not be computed."""

    caught = (m.MeasureError,)

    def __init__(self):
        self.values = {}
        self.errors = []

    @staticmethod
    def value(fn):
        return float(fn())

    def add(self, name, fn):
        """Compute one figure with fn(); on an error of the kinds in caught, or
        a value that is not finite, record the error and keep no figure.
        Returns the value or None."""
        try:
            val = self.value(fn)
        except self.caught as exc:
            self.errors.append(f"{name}: {exc}")
            return None
        if val is None:
            return None
        if not math.isfinite(val):
            self.errors.append(f"{name}: not a finite number ({val})")
            return None
        self.values[name] = val
        return val

    def add_worst_of_runs(self, name, per_run, key):
        """Worst of a figure over several runs of one bench (named in
        per_run); only if every run's value was computed."""
        missing = [r for r, v in per_run.items() if v is None]
        if missing:
            self.errors.append(f"{name}: not computed for {', '.join(missing)}")
            return
        val, _ = m.worst(per_run, key)
        self.add(name, lambda: val)

    def add_worst(self, name, code_name, per_code, key):
        """Worst of a figure over the codes, and the code where it is; only
        if every code's value was computed."""
        missing = [c for c in CODES if per_code.get(c) is None]
        if missing:
            self.errors.append(f"{name}: not computed for code {', '.join(map(str, missing))}")
            return
        val, code = m.worst({c: per_code[c] for c in CODES}, key)
        self.add(name, lambda: val)
        self.add(code_name, lambda: code)


def _path(d, name):
    return os.path.join(d, name)


def _ac_files(d, pattern, vec=OUT_VEC):
    return {
        c: read_wrdata(_path(d, pattern.format(code=c)), "frequency", [vec], complex_values=True)
        for c in CODES
    }


def bench_ac(d):
    """Reads ac_c0.txt to ac_c3.txt. Prints each code's gain at 10 MHz, the code-3 bandwidth
    bw_c3_mhz, the highest high-pass corner hp_khz with hp_code, and every code's two edges."""
    data = _ac_files(d, AC_FILE)
    figs = Figures()
    hp = {}
    for c in CODES:
        f, h = data[c].scale, data[c][OUT_VEC]
        figs.add(f"gain_c{c}_db", lambda: m.gain_at(f, h, F_REF)[1])
    f, h = data[3].scale, data[3][OUT_VEC]
    figs.add("bw_c3_mhz", lambda: m.upper_edge(f, h, F_REF, DROP_DB) / 1e6)
    for c in CODES:
        f, h = data[c].scale, data[c][OUT_VEC]
        hp[c] = figs.add(f"hp_c{c}_khz", lambda: m.lower_edge(f, h, F_REF, DROP_DB) / 1e3)
    figs.add_worst("hp_khz", "hp_code", hp, "max")
    for c in CODES[:-1]:
        f, h = data[c].scale, data[c][OUT_VEC]
        figs.add(f"bw_c{c}_mhz", lambda: m.upper_edge(f, h, F_REF, DROP_DB) / 1e6)
    return figs


def bench_lind(d):
    """Reads lind_c0.txt to lind_c3.txt, swept up to 20 GHz. Prints each code's peaking over
    its 10 MHz gain and the worst, peaking_db with peaking_code."""
    data = _ac_files(d, LIND_FILE)
    figs = Figures()
    pk = {}
    for c in CODES:
        f, h = data[c].scale, data[c][OUT_VEC]
        pk[c] = figs.add(f"peaking_c{c}_db", lambda: m.peaking_db(f, h, F_REF, LIND_F_MAX))
    figs.add_worst("peaking_db", "peaking_code", pk, "max")
    return figs


def bench_lstep(d):
    """Reads lstep_c0.txt to lstep_c3.txt and lstep_params.txt. Prints each code's ringing
    against an expected step of step_v * a10_cC, and the worst with its code."""
    keys = [P_T_STEP, P_STEP_V] + [P_A10.format(code=c) for c in CODES]
    par = read_params(_path(d, LSTEP_PARAMS), keys)
    data = {
        c: read_wrdata(_path(d, LSTEP_FILE.format(code=c)), "time", [OUT_VEC]) for c in CODES
    }
    figs = Figures()
    ring = {}
    for c in CODES:
        t, v = data[c].scale, data[c][OUT_VEC]
        a_exp = par[P_STEP_V] * par[P_A10.format(code=c)]
        ring[c] = figs.add(
            f"ringing_c{c}_pct", lambda: m.step_ringing(t, v, par[P_T_STEP], a_exp).ringing_pct
        )
    figs.add_worst("ringing_pct", "ringing_code", ring, "max")
    return figs


def _thd_drives(d, drives):
    """THD of each drive's file over whole periods from t_start: (figures, {drive: ThdResult},
    {drive: thd_dbc or None})."""
    par = read_params(_path(d, THD_PARAMS), [P_F0, P_T_START])
    waves = {drive: read_wrdata(_path(d, THD_FILES[drive]), "time", [OUT_VEC]) for drive in drives}
    figs = Figures()
    res = {}
    thd = {}
    for drive, data in waves.items():

        def run(data=data, drive=drive):
            res[drive] = m.thd_dbc(data.scale, data[OUT_VEC], par[P_F0], par[P_T_START])
            return res[drive].thd_dbc

        thd[drive] = figs.add(f"thd_{drive}_dbc", run)
    return figs, res, thd


def bench_thd(d):
    """Reads thd.txt (balanced drive), thd_se.txt (whole EMF on inp0) and thd_params.txt.
    Prints each drive's THD, the worse as thd_dbc, and each drive's output swing."""
    figs, res, thd = _thd_drives(d, ("bal", "se"))
    figs.add_worst_of_runs("thd_dbc", thd, "max")
    if "bal" in res:
        figs.add("vout_ppd", lambda: res["bal"].vpp)
    if "se" in res:
        figs.add("vout_se_ppd", lambda: res["se"].vpp)
    return figs


def bench_thd_se(d):
    """The single-line drive of bench_thd alone."""
    figs, res, _ = _thd_drives(d, ("se",))
    if "se" in res:
        figs.add("vout_se_ppd", lambda: res["se"].vpp)
    return figs


def bench_noise(d):
    """Reads noise.txt. Prints en_nv, the input-referred density at 10 MHz in nV/rtHz."""
    data = read_wrdata(_path(d, NOISE_FILE), "frequency", [NOISE_VEC])
    figs = Figures()
    figs.add("en_nv", lambda: m.density_at(data.scale, data[NOISE_VEC], F_REF) * 1e9)
    return figs


def bench_power(d):
    """Reads power.txt (enabled), power_pd.txt (en low) and power_params.txt. Prints the mean
    power over [t0, t1] and the power-down current less iref, which the bench draws from vdd."""
    par = read_params(_path(d, POWER_PARAMS), [P_W0, P_W1, P_IREF])
    on = read_wrdata(_path(d, POWER_FILE), "time", [P_VEC, IDD_VEC])
    off = read_wrdata(_path(d, POWER_PD_FILE), "time", [P_VEC, IDD_VEC])
    figs = Figures()
    figs.add("power_mw", lambda: m.window_mean(on.scale, on[P_VEC], par[P_W0], par[P_W1]) * 1e3)
    figs.add(
        "pd_current_ua",
        lambda: (m.window_mean(off.scale, off[IDD_VEC], par[P_W0], par[P_W1]) - par[P_IREF]) * 1e6,
    )
    return figs


def bench_startup(d):
    """Reads startup_ramp.txt, startup_en.txt and startup_params.txt. Prints the settle time
    of vocm after each event, the later as settle_us, and vocm_v after en rises."""
    par = read_params(_path(d, STARTUP_PARAMS), [P_T_RAMP, P_T_EN])
    runs = {
        "ramp": (read_wrdata(_path(d, STARTUP_RAMP_FILE), "time", [VOCM_VEC]), par[P_T_RAMP]),
        "en": (read_wrdata(_path(d, STARTUP_EN_FILE), "time", [VOCM_VEC]), par[P_T_EN]),
    }
    figs = Figures()
    res = {}
    settle = {}
    for name, (data, t_from) in runs.items():

        def run(data=data, t_from=t_from, name=name):
            res[name] = m.settle_time(data.scale, data[VOCM_VEC], t_from, SETTLE_TOL, SETTLE_FINAL)
            return res[name].settle_time * 1e6

        settle[name] = figs.add(f"settle_{name}_us", run)
    figs.add_worst_of_runs("settle_us", settle, "max")
    if "en" in res:
        figs.add("vocm_v", lambda: res["en"].final)
    return figs


def bench_main(d):
    """Reads main.txt (output and EMF) and main_params.txt (f0 and each code's settled window).
    Prints each code's gain by sine fits, the worst gain error, and the settling into codes 1 to 3."""
    keys = [P_F0] + [p.format(code=c) for c in CODES for p in (P_T0, P_T1)]
    par = read_params(_path(d, MAIN_PARAMS), keys)
    data = read_wrdata(_path(d, MAIN_FILE), "time", [OUT_VEC, EMF_VEC])
    t, vo, ve = data.scale, data[OUT_VEC], data[EMF_VEC]
    f0 = par[P_F0]
    figs = Figures()
    err = {}
    for c in CODES:
        t0, t1 = par[P_T0.format(code=c)], par[P_T1.format(code=c)]

        def gain(t0=t0, t1=t1):
            a_out = m.sine_fit(t, vo, f0, t0, t1).amplitude
            a_emf = m.sine_fit(t, ve, f0, t0, t1).amplitude
            if a_emf <= 0 or a_out <= 0:
                raise m.MeasureError("no tone in the window")
            return 20.0 * math.log10(a_out / a_emf)

        g = figs.add(f"gain_c{c}_db", gain)
        err[c] = None if g is None else abs(g - nominal_gain_db(c))
    figs.add_worst("gain_err_db", "gain_err_code", err, "max")

    settle = {}
    for c in CODES[1:]:
        before = (par[P_T0.format(code=c - 1)], par[P_T1.format(code=c - 1)])
        after = (par[P_T0.format(code=c)], par[P_T1.format(code=c)])
        res = {}

        def run(before=before, after=after, res=res):
            res["r"] = m.code_settle(t, vo, f0, before[1], before, after, CODE_SETTLE_TOL)
            return res["r"].settle_time * 1e9

        settle[c] = figs.add(f"settle_c{c}_ns", run)
        if "r" in res:
            figs.add(f"step_c{c}_mv", lambda res=res: res["r"].step * 1e3)
            figs.add(f"dev_c{c}_mv", lambda res=res: res["r"].peak_error * 1e3)
    missing = [c for c, v in settle.items() if v is None]
    if missing:
        figs.errors.append(f"settle_ns: not computed for code {', '.join(map(str, missing))}")
    else:
        figs.add("settle_ns", lambda: max(settle.values()))
    return figs


def bench_cmrr(d):
    """Reads cmrr.txt (adm and acm, two AC runs written into one file) and cmrr_params.txt.
    Prints cmrr_db at 10 MHz and the output offset in mV."""
    par = read_params(_path(d, CMRR_PARAMS), [P_OFFSET])
    data = read_wrdata(_path(d, CMRR_FILE), "frequency", [ADM_VEC, ACM_VEC], complex_values=True)
    f = data.scale
    figs = Figures()
    figs.add(
        "cmrr_db",
        lambda: m.cmrr_db(m.gain_at(f, data[ADM_VEC], F_REF)[0], m.gain_at(f, data[ACM_VEC], F_REF)[0]),
    )
    figs.add("offset_mv", lambda: par[P_OFFSET] * 1e3)
    return figs


def bench_pins(d):
    """Reads pins.txt (the first inverter of each pin's buffer over the pin's sweep) and
    pins_params.txt. Prints VIL and VIH of each pin, the worst of the four, and pdb with en at 0.65 V."""
    vdd = read_params(_path(d, PINS_PARAMS), ["vdd"])["vdd"]
    data = read_wrdata(_path(d, PINS_FILE), "v-sweep", [*PINS.values(), "en_pdb", "g1_s2", "g0_s1"])
    x = data.scale
    figs = Figures()
    vil, vih = {}, {}
    for pin, vec in PINS.items():
        res = {}

        def run(vec=vec, res=res):
            if x[-1] < vdd * 0.999:
                raise m.MeasureError(f"the sweep ends at {x[-1]:g} V, short of vdd {vdd:g} V")
            res["r"] = m.input_levels(x, data[vec])
            return res["r"].vil

        vil[pin] = figs.add(f"vil_{pin}_v", run)
        vih[pin] = figs.add(f"vih_{pin}_v", lambda res=res: res["r"].vih) if "r" in res else None
    figs.add_worst_of_runs("vil_v", vil, "min")
    figs.add_worst_of_runs("vih_v", vih, "max")
    figs.add("pdb_at_0p65_v", lambda: m.value_at(x, data["en_pdb"], EN_LOW_DOMAIN))
    return figs


def bench_iref_iv(d):
    """Reads iref_iv.txt (vpin and vocm over the current into iref) and iref_iv_params.txt.
    Prints the pin voltage, headroom and resistance at iref, and the pin and vocm at 40 and 60 uA."""
    par = read_params(_path(d, IREF_IV_PARAMS), ["vdd", P_IREF])
    data = read_wrdata(_path(d, IREF_IV_FILE), "i-sweep", ["vpin", "vocm"])
    i, vp, vc = data.scale, data["vpin"], data["vocm"]
    i0 = par[P_IREF]
    figs = Figures()
    v0 = figs.add("viref_v", lambda: m.value_at(i, vp, i0))
    if v0 is not None:
        figs.add("headroom_v", lambda: par["vdd"] - v0)
    figs.add("rpin_kohm", lambda: (m.value_at(i, vp, i0 * 1.02) - m.value_at(i, vp, i0 * 0.98)) / (0.04 * i0) / 1e3)
    for ua in (40, 60):
        figs.add(f"viref_{ua}_v", lambda ua=ua: m.value_at(i, vp, ua * 1e-6))
        figs.add(f"vocm_{ua}_mv", lambda ua=ua: (m.value_at(i, vc, ua * 1e-6) - m.value_at(i, vc, i0)) * 1e3)
    return figs


def bench_thd_range(d):
    """Reads thd_range.txt and thd_range_params.txt. Prints THD and swing as bench_thd does."""
    par = read_params(_path(d, THD_RANGE_PARAMS), [P_F0, P_T_START, "vppd_asked"])
    data = read_wrdata(_path(d, THD_RANGE_FILE), "time", [OUT_VEC])
    figs = Figures()
    res = {}

    def run():
        res["r"] = m.thd_dbc(data.scale, data[OUT_VEC], par[P_F0], par[P_T_START])
        return res["r"].thd_dbc

    figs.add("thd_dbc", run)
    if "r" in res:
        figs.add("vout_ppd", lambda: res["r"].vpp)
    figs.add("vppd_asked", lambda: par["vppd_asked"])
    return figs


def bench_psrr(d):
    """Reads psrr.txt (sdm and scm per volt on vdd, adm per volt of EMF). Prints the
    differential, input-referred and common-mode rejection at 1, 10 and 100 MHz."""
    data = read_wrdata(_path(d, PSRR_FILE), "frequency", ["sdm", "scm", "adm"], complex_values=True)
    f = data.scale
    figs = Figures()

    def db(h):
        if h <= 0:
            raise m.MeasureError("zero transfer")
        return 20.0 * math.log10(h)

    for fr in PSRR_FREQS:
        tag = f"{fr / 1e6:g}mhz"
        sdm = lambda fr=fr: abs(m.gain_at(f, data["sdm"], fr)[0])  # noqa: E731
        figs.add(f"psrr_dm_{tag}_db", lambda sdm=sdm: -db(sdm()))
        figs.add(
            f"psrr_in_{tag}_db",
            lambda fr=fr, sdm=sdm: db(abs(m.gain_at(f, data["adm"], fr)[0])) - db(sdm()),
        )
        figs.add(f"psrr_cm_{tag}_db", lambda fr=fr: -db(abs(m.gain_at(f, data["scm"], fr)[0])))
    return figs


def bench_disabled(d):
    """Reads disabled.txt (en low), disabled_params.txt, disabled_zout.txt and disabled_zin.txt.
    Prints the supply current, the output levels and their shift, the core's top gates and vbt,
    and the impedances."""
    par = read_params(_path(d, DISABLED_PARAMS), [P_W0, P_W1, P_IREF, "op_outp", "op_outn"])
    tr = read_wrdata(_path(d, DISABLED_FILE), "time", [IDD_VEC, "v(outp)", "v(outn)", *DISABLED_GATES])
    zo = read_wrdata(_path(d, DISABLED_ZOUT), "frequency", ["zout"], complex_values=True)
    zi = read_wrdata(_path(d, DISABLED_ZIN), "frequency", ["zin"], complex_values=True)
    t0, t1 = par[P_W0], par[P_W1]
    figs = Figures()
    idd = figs.add("idd_ua", lambda: m.window_mean(tr.scale, tr[IDD_VEC], t0, t1) * 1e6)
    if idd is not None:
        figs.add("idd_net_ua", lambda: idd - par[P_IREF] * 1e6)
    outs = {}
    for node in ("outp", "outn"):
        outs[node] = figs.add(f"{node}_v", lambda node=node: m.window_mean(tr.scale, tr[f"v({node})"], t0, t1))
    # the top gates reach vbt, pulled to vss, through the selected rail's top selectors
    gates = [m.window_mean(tr.scale, tr[g], t0, t1) for g in DISABLED_GATES[:2]]
    figs.add("top_gates_mv", lambda: max(gates, key=abs) * 1e3)
    figs.add("vbt_mv", lambda: m.window_mean(tr.scale, tr[DISABLED_GATES[2]], t0, t1) * 1e3)
    if None not in outs.values():
        figs.add("op_shift_mv", lambda: max(abs(par[f"op_{n}"] - v) for n, v in outs.items()) * 1e3)
    figs.add("zout_dc_kohm", lambda: abs(m.gain_at(zo.scale, zo["zout"], 1e3)[0]) / 1e3)
    figs.add("zout_10mhz_kohm", lambda: abs(m.gain_at(zo.scale, zo["zout"], 10e6)[0]) / 1e3)
    figs.add("zin_10mhz_ohm", lambda: abs(m.gain_at(zi.scale, zi["zin"], 10e6)[0]))
    figs.add("zin_1mhz_ohm", lambda: abs(m.gain_at(zi.scale, zi["zin"], 1e6)[0]))
    return figs


def bench_railsw(d):
    """Reads railsw_toggle.txt (sel rises at t_toggle), railsw_ref.txt (rail 1 selected throughout)
    and railsw_params.txt. Prints the largest difference from 1 us after the change on, the settle
    time into 4 mV, and the difference's peak."""
    par = read_params(_path(d, RAILSW_PARAMS), [P_T_TOGGLE])
    run = read_wrdata(_path(d, RAILSW_FILE), "time", [OUT_VEC])
    ref = read_wrdata(_path(d, RAILSW_REF_FILE), "time", [OUT_VEC])
    figs = Figures()
    res = {}

    def change():
        res["r"] = m.rail_change(run.scale, run[OUT_VEC], ref.scale, ref[OUT_VEC], par[P_T_TOGGLE],
                                 RAILSW_JUDGE, RAILSW_TOL)
        return res["r"].error_after * 1e3

    figs.add("err_mv", change)
    if "r" in res:
        figs.add("settle_ns", lambda: res["r"].settle_time * 1e9)
        figs.add("peak_err_mv", lambda: res["r"].peak_error * 1e3)
    return figs


BENCHES = {
    "ac": bench_ac,
    "lind": bench_lind,
    "lstep": bench_lstep,
    "thd": bench_thd,
    "thd_se": bench_thd_se,
    "main": bench_main,
    "cmrr": bench_cmrr,
    "noise": bench_noise,
    "power": bench_power,
    "startup": bench_startup,
    "pins": bench_pins,
    "iref_iv": bench_iref_iv,
    "thd_range": bench_thd_range,
    "psrr": bench_psrr,
    "disabled": bench_disabled,
    "railsw": bench_railsw,
}


def format_figure(name, value):
    """One stdout line: ``name = number``."""
    return f"{name} = {value:.6g}"


def main(argv=None):
    """Exit status 0 when every figure is printed, 1 when the inputs are sound but a figure
    could not be computed (the others are printed), and 2 when an input is missing or garbled,
    SIGNOFF_DIR is not set or BENCH is unknown (nothing printed). stderr says why."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m rsb.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    d = os.environ.get(SIGNOFF_DIR_ENV)
    if not d:
        print(f"rsb.post {bench}: {SIGNOFF_DIR_ENV} is not set", file=sys.stderr)
        return 2
    if not os.path.isdir(d):
        print(f"rsb.post {bench}: {SIGNOFF_DIR_ENV}={d} is not a folder", file=sys.stderr)
        return 2
    try:
        figs = BENCHES[bench](d)
    except InputError as exc:
        print(f"rsb.post {bench}: {exc}", file=sys.stderr)
        return 2
    for name, val in figs.values.items():
        print(format_figure(name, val))
    for e in figs.errors:
        print(f"rsb.post {bench}: {e}", file=sys.stderr)
    return 1 if figs.errors else 0


if __name__ == "__main__":
    sys.exit(main())
