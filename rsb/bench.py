"""The model bench: the model's figures beside the whole circuit's."""

from __future__ import annotations

import math
import os
import sys

import numpy as np

from . import measure as m
from . import post
from .measure import MeasureError
from .model import (BIAS_PORTS, CODES, DROP_DB, F_REF, OUT_VPP, ModelError, Params, bandwidth_mhz, cmrr_db,
                    distortion, gain_db, gain_lf, gate_caps, highpass_khz, mismatch_sigma, noise_nv, poles_mhz,
                    response, z_at)
from .ports import (E_DC_IDLE, E_DC_P, E_DC_N, OP_CHECK, deck_text, dc_deck, input_deck, measure_params, ports_deck,
                    run_deck)
from .wrdata import InputError, read_params, read_wrdata

TR_SWEEP = "dec 40 10k 10g"  # the whole circuit's AC, as benches/ac.sp
# the whole circuit's THD, as benches/thd.sp: spectrum from THD_START over THD_PERIODS periods,
# simulator steps of THD_STEP of a period
THD_START = 0.3e-6
THD_PERIODS = 10
THD_STEP = 0.015


# transistor runs


def _top_lines(ac_p, ac_n, tran_p="", tran_n=""):
    return [
        f"Vep emfp 0 dc {E_DC_P} ac {ac_p} {tran_p}",
        f"Ven emfn 0 dc {E_DC_N} ac {ac_n} {tran_n}",
        "Rsp emfp inp 50",
        "Rsn emfn inn 50",
        "Cl1 outp 0 1p",
        "Cl2 outn 0 1p",
        "Iref vdd iref 50u",
        "Ven1 pen 0 {vdd}",
        "Rpen pen en 1k",
    ] + _idle_rail() + ["Xdut inp inn inp1 inn1 outp outn iref en g1 g0 sel vdd 0 rsb_top"]


def _idle_rail(noisy=""):
    """Rail 1 idle behind its own 50 ohm a side at its DC, sel low through 1 kohm."""
    return [f"Vi1 emfp1 0 {E_DC_IDLE}", f"Ri1p emfp1 inp1 50{noisy}", f"Ri1n 0 inn1 50{noisy}", "Rsel sel 0 1k"]


def tr_ac_deck(header, cells, top):
    body = [f".include {top}", ".param code=3 c0={code-2*floor(code/2)} c1={floor(code/2)}",
            "Vdd vdd 0 {vdd}"] + _top_lines("0.5", "0.5 180") + [
        "Vg01 pg0 0 {c0*vdd}", "Vg11 pg1 0 {c1*vdd}", "Rpg0 pg0 g0 1k", "Rpg1 pg1 g1 1k"]
    ctl = []
    for c in CODES:
        ctl += [f"alterparam code={c}", "reset", OP_CHECK.replace("v(vbt)", "v(xdut.vbt)"),
                f"ac {TR_SWEEP}", f"wrdata model_tr_ac_c{c}.txt v(outp,outn)", "destroy all"]
    return deck_text("model_tr_ac: the whole circuit's AC, codes 0 to 3", header, cells, body, ctl)


def tr_thd_deck(header, cells, top, f0=F_REF, drives=("bal", "se"), name="model_tr_thd"):
    """The whole circuit at f0, code 3, the EMF set from the AC gain at f0 for 0.4 Vppd out, as
    benches/thd.sp at 10 MHz: the tone starts early by the top path's lead at f0, so the
    coupling paths start settled, and each drive runs THD_START and THD_PERIODS periods more;
    writes NAME_DRIVE.txt and NAME_params.txt (f0, t_start)."""
    fm = f"{f0 / 1e6:g}meg"
    step = THD_STEP / f0
    t_stop = THD_START + THD_PERIODS / f0
    body = [f".include {top}", ".param ap=0.05 an=-0.05 phase=0", "Vdd vdd 0 {vdd}"] + _top_lines(
        "0.5", "-0.5", f"sin(0.75 {{ap}} {fm} 0 0 {{phase}})", f"sin(0 {{an}} {fm} 0 0 {{phase}})") + [
        "Rpg0 pen g0 1k", "Rpg1 pen g1 1k"]
    ctl = [
        OP_CHECK.replace("v(vbt)", "v(xdut.vbt)"),
        f"ac lin 1 {fm} {fm}",
        "let a10 = abs(v(outp) - v(outn))",
        f"let epk = {OUT_VPP / 2}/a10",
        "let lead = 180/pi*ph(v(xdut.gta)/v(inp))",
        "let start = -lead",
        "set startv = $&start",
        "alterparam phase=$startv",
        "let half = epk/2",
        "let mhalf = -epk/2",
        "set epkv = $&epk",
        "set halfv = $&half",
        "set mhalfv = $&mhalf",
        f'echo "f0 = {f0:g}" > {name}_params.txt',
        f'echo "t_start = {THD_START:g}" >> {name}_params.txt',
    ]
    amps = {"bal": ("$halfv", "$mhalfv"), "se": ("$epkv", "0")}
    for drive in drives:
        ap, an = amps[drive]
        ctl += [f"alterparam ap={ap}", f"alterparam an={an}", "reset",
                f"tran {step:g} {t_stop:g} 0 {step:g}", f"wrdata {name}_{drive}.txt v(outp,outn)", "destroy all"]
    return deck_text(f"{name}: the whole circuit at {f0 / 1e6:g} MHz, 0.4 Vppd, code 3", header, cells, body, ctl)


def tr_thd_figures(d, name="model_tr_thd", drives=("bal", "se")):
    """{drive: ThdResult} of a tr_thd_deck run in d (rsb.measure.thd_dbc over whole periods
    after t_start); raises InputError or MeasureError."""
    out_vec = "v(outp,outn)"
    par = read_params(os.path.join(d, f"{name}_params.txt"), ["f0", "t_start"])
    res = {}
    for drive in drives:
        data = read_wrdata(os.path.join(d, f"{name}_{drive}.txt"), "time", [out_vec])
        res[drive] = m.thd_dbc(data.scale, data[out_vec], par["f0"], par["t_start"])
    return res


def tr_noise_deck(header, cells, top):
    body = [
        f".include {top}",
        "Vdd vdd 0 {vdd}",
        "Vemf emfp emfn dc 0 ac 1",
        "Rdp emfp dcp 1g noisy=0",
        "Rdn emfn 0 1g noisy=0",
        f"Vdcp dcp 0 {E_DC_P}",
        "Rsp emfp inp 50 noisy=0",
        "Rsn emfn inn 50 noisy=0",
        "Cl1 outp 0 1p",
        "Cl2 outn 0 1p",
        "Iref vdd iref 50u",
        "Ven1 pen 0 {vdd}",
        "Rpen pen en 1k",
        "Rpg0 pen g0 1k",
        "Rpg1 pen g1 1k",
    ] + _idle_rail(" noisy=0") + ["Xdut inp inn inp1 inn1 outp outn iref en g1 g0 sel vdd 0 rsb_top"]
    ctl = [OP_CHECK.replace("v(vbt)", "v(xdut.vbt)"), "noise v(outp,outn) vemf dec 20 1meg 100meg",
           "setplot noise1", "wrdata model_tr_noise.txt inoise_spectrum"]
    return deck_text("model_tr_noise: the whole circuit's input-referred noise, code 3", header, cells, body, ctl)


# figures


class Figures(post.Figures):
    caught = (MeasureError, InputError, ModelError, ZeroDivisionError, ValueError)

    @staticmethod
    def value(fn):
        val = fn()
        return None if val is None else float(val)


def model_figures(p: Params, figs: Figures):
    for c in CODES:
        figs.add(f"model_gain_c{c}_db", lambda c=c: gain_db(p, c))
    figs.add("model_bw_c3_mhz", lambda: bandwidth_mhz(p, 3))
    highpass_figures(p, figs)
    fo, fb, fg = poles_mhz(p)
    figs.add("model_pole_out_mhz", lambda: fo)
    figs.add("model_pole_bus_mhz", lambda: fb)
    figs.add("model_pole_gate_mhz", lambda: fg)
    figs.add("model_cmrr_1sigma_db", lambda: cmrr_db(p, 1.0))
    figs.add("model_cmrr_3sigma_db", lambda: cmrr_db(p, 3.0))
    figs.add("model_gm_ratio_sigma_pct", lambda: 100 * mismatch_sigma())
    for drive in ("bal", "se"):
        res = {}

        def run(drive=drive):
            res["r"] = distortion(p, F_REF, OUT_VPP, drive)
            return res["r"][0]

        figs.add(f"model_thd_{drive}_dbc", run)
        if "r" in res:
            thd, hd2, hd3 = res["r"]
            # balanced: HD2 cancels between matched halves (None), nothing printed
            if hd2 is not None:
                figs.add(f"model_hd2_{drive}_dbc", lambda hd2=hd2: hd2)
            elif drive == "se":
                figs.errors.append("model_hd2_se_dbc: no second harmonic")
            figs.add(f"model_hd3_{drive}_dbc", lambda hd3=hd3: hd3)
    figs.add("model_en_nv", lambda: noise_nv(p))
    figs.add("model_en_with_source_nv", lambda: noise_nv(p, sources=True))


def highpass_figures(p: Params, figs: Figures):
    hp = [figs.add(f"model_hp_c{c}_khz", lambda c=c: highpass_khz(p, c)) for c in CODES]
    if all(h is not None for h in hp):
        figs.add("model_hp_khz", lambda: max(hp))


def param_figures(p: Params, figs: Figures):
    """The block runs' parameters, in the units a designer reads them in."""
    figs.add("par_ihalf_ua", lambda: p.ihalf * 1e6)
    for c in CODES:
        k = p.core[c]
        figs.add(f"par_kgm2_c{c}_ms", lambda k=k: k.kgm2 * 1e3)
        figs.add(f"par_cbus_c{c}_ff", lambda k=k: gate_caps(k)[1] * 1e15)
    k = p.core[3]
    figs.add("par_gm1_ms", lambda: k.gm1 * 1e3)
    figs.add("par_g_ms", lambda: k.g * 1e3)
    figs.add("par_cout_ff", lambda: k.c_out * 1e15)
    figs.add("par_cgate_top_ff", lambda: gate_caps(k)[0] * 1e15)
    figs.add("par_a_c3", lambda: gain_lf(k))
    for c in CODES[1:]:
        kc = p.core[c]
        figs.add(f"par_tau_switch_c{c}_ps", lambda kc=kc: kc.tau_sw * 1e12)
    figs.add("par_cc_top_pf", lambda: p.top.cc * 1e12)
    figs.add("par_rb_top_kohm", lambda: p.top.rb / 1e3)
    figs.add("par_rg_top_ohm", lambda: p.top.rg)
    figs.add("par_cc_bus_pf", lambda: p.bus.cc * 1e12)
    figs.add("par_rb_bus_kohm", lambda: p.bus.rb / 1e3)
    figs.add("par_rg_bus_ohm", lambda: p.bus.rg)
    figs.add("par_cline_ff", lambda: p.cp * 1e15)
    for name, sel in (("top", p.sel_top), ("bus", p.sel_bus)):
        figs.add(f"par_ron_{name}_ohm", lambda sel=sel: sel.ron)
        figs.add(f"par_csel_in_{name}_ff", lambda sel=sel: sel.c_in * 1e15)
        figs.add(f"par_csel_out_{name}_ff", lambda sel=sel: sel.c_out * 1e15)
    for node in BIAS_PORTS:
        if node in p.bias:
            figs.add(f"par_z{node}_10mhz_ohm", lambda node=node: abs(z_at(p.bias[node], F_REF)[0]))


def transistor_figures(d, figs: Figures):
    """The whole circuit's figures from its own runs (the same measurement code as the
    benches: rsb.measure). Returns the code-3 AC (f, h) or None."""
    out = "v(outp,outn)"
    ac = {}
    for c in CODES:
        try:
            ac[c] = read_wrdata(os.path.join(d, f"model_tr_ac_c{c}.txt"), "frequency", [out], True)
        except InputError as exc:
            figs.errors.append(f"tr_ac code {c}: {exc}")
    for c in ac:
        f, h = ac[c].scale, ac[c][out]
        figs.add(f"tr_gain_c{c}_db", lambda f=f, h=h: m.gain_at(f, h, F_REF)[1])
    hp = []
    for c in ac:
        f, h = ac[c].scale, ac[c][out]
        hp.append(figs.add(f"tr_hp_c{c}_khz", lambda f=f, h=h: m.lower_edge(f, h, F_REF, DROP_DB) / 1e3))
    if len(hp) == len(CODES) and all(x is not None for x in hp):
        figs.add("tr_hp_khz", lambda: max(hp))
    curve = None
    if 3 in ac:
        f, h = ac[3].scale, ac[3][out]
        if figs.add("tr_bw_c3_mhz", lambda: m.upper_edge(f, h, F_REF, DROP_DB) / 1e6) is not None:
            curve = (f, h)
    for drive in ("bal", "se"):
        res = {}

        def run(drive=drive):
            res["r"] = tr_thd_figures(d, drives=(drive,))[drive]
            return res["r"].thd_dbc

        try:
            figs.add(f"tr_thd_{drive}_dbc", run)
        except InputError as exc:
            figs.errors.append(f"tr_thd_{drive}_dbc: {exc}")
        if "r" in res:
            r = res["r"]
            for k in (2, 3):
                figs.add(f"tr_hd{k}_{drive}_dbc", lambda k=k, r=r: 20 * math.log10(r.harmonics[k] / r.fundamental))
    try:
        nz = read_wrdata(os.path.join(d, "model_tr_noise.txt"), "frequency", ["inoise_spectrum"])
        figs.add("tr_en_nv", lambda: m.density_at(nz.scale, nz["inoise_spectrum"], F_REF) * 1e9)
    except InputError as exc:
        figs.errors.append(f"tr_noise: {exc}")
    return curve


def write_model_ac(d, p: Params, f, h_tr):
    """model_ac.txt: f_hz, the transistors' and the model's code-3 gain in dB."""
    h_m = response(p, 3, f)
    if not (np.all(np.isfinite(h_m)) and np.all(np.abs(h_m) > 0)):
        raise ModelError("the model's response is not finite")
    with open(os.path.join(d, "model_ac.txt"), "w") as fh:
        fh.write("# code-3 differential gain from the EMF: transistors (whole circuit's AC) and model\n")
        fh.write(f"# corner {p.corner}, {p.vdd:g} V, {p.temp_c:g} C\n")
        fh.write("f_hz tr_gain_c3_db model_gain_c3_db\n")
        for fi, a, b in zip(f, np.abs(h_tr), np.abs(h_m)):
            fh.write(f"{fi:.6e} {20 * math.log10(a):.6f} {20 * math.log10(b):.6f}\n")


# command line


def _env(name):
    v = os.environ.get(name)
    if not v:
        raise ModelError(f"{name} is not set (the bench runs under signoff)")
    return v


def _bench_env():
    """(run folder, header, cells, rsb_top.sp, corner, vdd, temp) of a run under signoff."""
    d = _env("SIGNOFF_DIR")
    header = _env("SIGNOFF_HEADER")
    cells = _env("SIGNOFF_NETLIST")
    corner = _env("SIGNOFF_CORNER")
    vdd = float(_env("SIGNOFF_VDD"))
    temp_c = float(_env("SIGNOFF_TEMP"))
    _env("SPICE_USERINIT_DIR")
    top = os.path.abspath(os.path.join("ip", "rsb_top.sp"))
    for path in (header, cells, top):
        if not os.path.isfile(path):
            raise ModelError(f"{path} is missing")
    return d, header, cells, top, corner, vdd, temp_c


def _print(figs, order):
    for name in order:
        if name in figs.values:
            print(f"{name} = {figs.values[name]:.6g}")
    for e in figs.errors:
        print(f"rsb.bench: {e}", file=sys.stderr)
    return 1 if figs.errors else 0


def highpass():
    """The command bench model_hp: the port runs of the core, rsb_input and rsb_mux without the
    C-V and bias node runs, and the model's high-pass corners from them."""
    d, header, cells, _, corner, vdd, temp_c = _bench_env()
    figs = Figures()
    try:
        run_deck(d, "model_ports", ports_deck(header, cells, cv=False))
        run_deck(d, "model_input", input_deck(header, cells, bias=False))
        highpass_figures(measure_params(d, corner, vdd, temp_c, whole=False), figs)
    except (ModelError, MeasureError, InputError) as exc:
        figs.errors.append(f"block runs: {exc}")
    return _print(figs, sorted(figs.values))


def bench():
    """The command bench. Exit 0 when every simulation ran and every figure was computed."""
    d, header, cells, top, corner, vdd, temp_c = _bench_env()
    figs = Figures()
    params = None
    try:
        run_deck(d, "model_ports", ports_deck(header, cells))
        run_deck(d, "model_input", input_deck(header, cells))
        run_deck(d, "model_dc", dc_deck(header, cells))
        params = measure_params(d, corner, vdd, temp_c)
    except (ModelError, MeasureError, InputError) as exc:
        figs.errors.append(f"block runs: {exc}")
    if params is not None:
        with open(os.path.join(d, "model_params.json"), "w") as fh:
            fh.write(params.to_json())
    for name, deck in (("model_tr_ac", tr_ac_deck), ("model_tr_noise", tr_noise_deck), ("model_tr_thd", tr_thd_deck)):
        try:
            run_deck(d, name, deck(header, cells, top))
        except ModelError as exc:
            figs.errors.append(str(exc))
    # whatever ran is measured; a missing file is an error of its own
    curve = transistor_figures(d, figs)
    if params is not None:
        model_figures(params, figs)
        param_figures(params, figs)
        bw_m = figs.values.get("model_bw_c3_mhz")
        bw_t = figs.values.get("tr_bw_c3_mhz")
        if bw_m is not None and bw_t is not None:
            figs.add("bw_err_pct", lambda: abs(bw_m - bw_t) / bw_t * 100)
        else:
            figs.errors.append("bw_err_pct: a bandwidth is missing")
        if curve is not None:
            try:
                write_model_ac(d, params, *curve)
            except ModelError as exc:
                figs.errors.append(f"model_ac.txt: {exc}")
    return _print(figs, ["bw_err_pct"] + sorted(k for k in figs.values if k != "bw_err_pct"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv in (["bench"], ["highpass"]):
        try:
            return bench() if argv == ["bench"] else highpass()
        except ModelError as exc:
            print(f"rsb.bench: {exc}", file=sys.stderr)
            return 1
    if len(argv) == 2 and argv[0] == "params":
        path = os.path.join(argv[1], "model_params.json")
        with open(path) as fh:
            p = Params.from_json(fh.read())
        figs = Figures()
        model_figures(p, figs)
        param_figures(p, figs)
        for k, v in figs.values.items():
            print(f"{k} = {v:.6g}")
        for e in figs.errors:
            print(f"rsb.bench: {e}", file=sys.stderr)
        return 1 if figs.errors else 0
    print("usage: python3 -m rsb.bench bench | highpass | params RUN_DIR", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
