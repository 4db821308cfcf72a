"""Port runs of the blocks and the model's parameters from them."""

from __future__ import annotations

import math
import os
import subprocess
from dataclasses import replace

import numpy as np

from .measure import MeasureError
from .model import (BIAS_PORTS, CODES, DC_DEGREE, DC_FIT_TOL, DC_MIN_SPAN, DC_SPAN, F_RB, F_REF, RB_CHECK_F, T_CHECK_F, T_TOL,
                    Core, ModelError, Params, Selector, bias_node, fit_transfer, t_network, t_y11, value_at)
from .wrdata import InputError, read_params, read_wrdata

E_DC_P, E_DC_N = 0.75, 0.0  # V, the sense lines' DC
E_DC_IDLE = 0.55  # V, rail 1's sense line, idle behind its 50 ohm

# probes of the core's six ports, rail 0's rsb_input's six and rsb_mux's eight (rail 0's side,
# then the core's side)
CORE_PORTS = ("gta", "gtb", "gba", "gbb", "outp", "outn")
INPUT_PORTS = ("inp", "inn", "gtai", "gtbi", "gbai", "gbbi")
MUX_PORTS = ("gta0", "gtb0", "gba0", "gbb0", "gtam", "gtbm", "gbam", "gbbm")
# the selectors the paths read pass: top, rail 0's gta0 to gtam; bus, gbb0 to gbbm (the bus
# path's own gate, as in input_deck)
SELECTORS = {"top": ("gta0", "gtam"), "bus": ("gbb0", "gbbm")}
# Above 300 MHz the bus selector's shunt arms turn lossy (a real part growing with f squared, a
# resistance behind part of their capacitance) and c_in reads 16% low at 1 GHz (tt), so the fits
# stop there.
SEL_BAND = (10e6, 300e6)  # Hz
# each bias node's paths in rsb_input: the far ports (line and gate) its paths end on
BIAS_PATH_PORTS = {"vbt": ("inp", "inn", "gtai", "gtbi"), "vbb": ("inp", "inn", "gbai", "gbbi")}
BIAS_SWEEP = "dec 20 10k 10g"  # the bias nodes' own runs: the model's whole sweep (sweep_f)
PORT_SWEEP = "dec 20 1meg 1g"
FIT_BAND = (1e6, 100e6)  # Hz, band of the g + jwC fits
FIT_TOL = 0.1  # largest misfit of a port admittance, relative to its largest value in the band
FIT_FLOOR = 0.01  # ... or to this share of the largest admittance of its run, if larger

DC_STEP = 0.0125  # V, the DC transfer's grid
# the DC transfer again with a current into outp at each of these levels, over a square of
# +-DCI_SPAN. The levels are small because the half's bottom must sink a positive current, and
# where the bus is low it cannot: with +50 uA the transfer's fit failed over 0.15 V.
I_LEVELS = (-40e-6, -20e-6, 20e-6, 40e-6)  # A
DCI_SPAN = 0.2  # V

# gate capacitance against the gate's offset (code 3): offsets of the DC source in series
# with gta or gba (the gate moves by minus the source's value), and the AC of those runs
CV_OFFSETS = (-0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2)
CV_SWEEP = "dec 10 1meg 100meg"
CV_GATES = {"b": ("voba", "gba"), "t": ("vota", "gta")}  # gate: its offset source and port

SW_BAND = (100e6, 1e9)  # Hz, where the switched segments' loss gives their switches' pole
SW_TOL = 0.25  # that pole's spread over the band, relative


# admittance fits


def fit_g_c(f, y, f_lo=FIT_BAND[0], f_hi=FIT_BAND[1], tol=FIT_TOL, floor=0.0):
    """A port admittance as y = g + j*2*pi*f*C over [f_lo, f_hi] (least squares: g the mean
    real part, C the slope of the imaginary part through the origin). Returns (g, C).
    Error: fewer than 3 points in the band, or a misfit of the real part above tol times the
    larger of the largest |y| there and `floor`, or of the imaginary part above tol times the
    larger of the largest |Im y| there and `floor` (the port is not a conductance and a capacitance in that
    band; `floor` keeps a negligible coupling's numerical noise from failing the fit)."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.shape != y.shape or f.ndim != 1:
        raise MeasureError("frequency and values must be 1-D of one length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise MeasureError("NaN or infinity in the data")
    band = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    if np.count_nonzero(band) < 3:
        raise MeasureError(f"fewer than 3 points in {f_lo:g} .. {f_hi:g} Hz")
    fb, yb = f[band], y[band]
    w = 2 * math.pi * fb
    g = float(np.mean(yb.real))
    c = float(np.dot(w, yb.imag) / np.dot(w, w))
    scale = max(float(np.max(np.abs(yb))), float(floor))
    if scale == 0:
        raise MeasureError("the admittance is zero over the band")
    # real and imaginary parts checked apart: a large conductance must not hide a
    # capacitance that is not one
    scale_im = max(float(np.max(np.abs(yb.imag))), float(floor))
    misfit = max(float(np.max(np.abs(yb.real - g))) / scale, float(np.max(np.abs(yb.imag - w * c))) / scale_im)
    if misfit > tol:
        raise MeasureError(
            f"not a conductance and a capacitance over {f_lo:g} .. {f_hi:g} Hz"
            f" (misfit {misfit:.3g} of the largest value, tolerance {tol:g})"
        )
    return g, c


def selector_pi(f, y11, y21, y12, y22, band, tol, floor_share):
    """A selector from its two-port runs over f (port 1 rail 0's side, port 2 the core's; y11
    and y21 with port 1 driven, y12 and y22 with port 2 driven; currents into the ports) as a
    pi of c_in, Ron and c_out:

        -y21 = 1/Ron,   y11 + y21 = s*c_in,   y22 + y21 = s*c_out

    each fitted as g + jwC over band (fit_g_c, misfits against floor_share of the
    largest |y|). Error: y12 not y21 within tol (the runs are not of one two-port), a Ron
    that is not positive, or a capacitance that is not."""
    f = np.asarray(f, dtype=float)
    y11, y21, y12, y22 = (np.asarray(y, dtype=complex) for y in (y11, y21, y12, y22))
    if not all(np.all(np.isfinite(y)) for y in (f, y11, y21, y12, y22)):
        raise MeasureError("NaN or infinity in the selector's runs")
    sel = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if np.count_nonzero(sel) < 3:
        raise MeasureError(f"fewer than 3 points in {band[0]:g} .. {band[1]:g} Hz")
    if np.max(np.abs(y12[sel] - y21[sel])) > tol * np.max(np.abs(y21[sel])):
        raise MeasureError("y12 and y21 differ: not one passive two-port")
    floor = floor_share * float(max(np.max(np.abs(y11[sel])), np.max(np.abs(y22[sel]))))
    g_on, _ = fit_g_c(f, -y21, *band, tol=tol, floor=floor)
    _, c_in = fit_g_c(f, y11 + y21, *band, tol=tol, floor=floor)
    _, c_out = fit_g_c(f, y22 + y21, *band, tol=tol, floor=floor)
    if not g_on > 0:
        raise MeasureError(f"the selector does not conduct (1/Ron = {g_on:g} S)")
    if not (c_in > 0 and c_out > 0):
        raise MeasureError(f"a selector capacitance is not positive (in {c_in:g} F, out {c_out:g} F)")
    return Selector(ron=1.0 / g_on, c_in=c_in, c_out=c_out)


def switch_pole(f, y_seg, c_seg, band=SW_BAND):
    """Ron*Cseg of the switched segments from their share of the bus admittance,
    y_seg = s*Cseg/(1 + s*tau): Re(y_seg) = w^2*tau*Cseg/(1 + (w*tau)^2). tau is solved at
    each frequency of the band (the smaller root) and must agree within SW_TOL; returns its
    median. Error: no point in the band, a loss that no real tau gives, or disagreement."""
    f = np.asarray(f, dtype=float)
    y_seg = np.asarray(y_seg, dtype=complex)
    if not c_seg > 0:
        raise MeasureError(f"no switched segment capacitance ({c_seg:g} F)")
    sel = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if np.count_nonzero(sel) < 2:
        raise MeasureError(f"fewer than 2 points in {band[0]:g} .. {band[1]:g} Hz")
    w = 2 * np.pi * f[sel]
    g = y_seg.real[sel]
    # w^2*C*tau = g*(1 + w^2*tau^2)  ->  g*w^2*tau^2 - w^2*C*tau + g = 0
    disc = (w**2 * c_seg) ** 2 - 4 * g * g * w**2
    if np.any(g <= 0) or np.any(disc < 0):
        raise MeasureError("the segments' loss is not that of a series resistance")
    taus = (w**2 * c_seg - np.sqrt(disc)) / (2 * g * w**2)
    tau = float(np.median(taus))
    if np.max(np.abs(taus - tau)) > SW_TOL * tau:
        raise MeasureError(
            f"Ron*Cseg varies from {taus.min():.3g} to {taus.max():.3g} s over the band: not one pole"
        )
    return tau


# decks


def blocks(bias=False):
    """The IP's blocks wired as rsb_top wires them: rail 0's rsb_input, rail 1's idle behind 50
    ohm a side at its own DC, rsb_mux with sel low, the core, OTA, bias and decoder. Rail 0's
    gate ports reach the mux's rail-0 inputs, and the mux's outputs the core's gates, each
    through 1 kH (a short at DC, open in band), with DC offset sources on gta (vota lowers it,
    vota2 raises it) and gba (voba lowers it); rail 0's sense lines sit at their DC through 1
    kH. Every probed port has 1 F to an AC source (ac 0: an AC ground; 1 F and 1 kH stay out
    of the band from 1 MHz), so each block is read apart. With bias=True (input_deck) the bias
    nodes vbt and vbb get a capacitor to ground of 1 aF (the node free) plus hold_NODE F (1:
    held at AC ground) and an AC current source into the node (a_NODE A, 0 A at DC). Only
    input_deck has them: with these capacitors in the netlist the operating point at code 2
    failed at tt (true gmin and source stepping failed; an operating-point deck of these
    blocks at codes 0 to 3), where without them it converges."""
    lines = [
        ".param code=3 c0={code-2*floor(code/2)} c1={floor(code/2)}",
        ".param ot=0 ob=0",
        "Vdd vdd 0 {vdd}",
        "* the core's supply through an ammeter",
        "Vmc vdd vddc dc 0",
        "Iref vdd iref 50u",
        "Ven1 pen 0 {vdd}",
        "Vg01 pg0 0 {c0*vdd}",
        "Vg11 pg1 0 {c1*vdd}",
        "Rpen pen en 1k",
        "Rpg0 pg0 g0 1k",
        "Rpg1 pg1 g1 1k",
        "Rsel sel 0 1k",
        f"Vlp lp 0 {E_DC_P}",
        f"Vln ln 0 {E_DC_N}",
        "Llp lp inp 1k",
        "Lln ln inn 1k",
        "Xin inp inn vbt vbb gtai gtbi gbai gbbi 0 rsb_input",
        f"Vlp1 lp1 0 {E_DC_IDLE}",
        "Rlp1 lp1 inp1 50",
        "Rln1 0 inn1 50",
        "Xin1 inp1 inn1 vbt vbb gta1 gtb1 gba1 gbb1 0 rsb_input",
        "Lta gtai gta0 1k",
        "Ltb gtbi gtb0 1k",
        "Lba gbai gba0 1k",
        "Lbb gbbi gbb0 1k",
        "Xmux gta0 gtb0 gba0 gbb0 gta1 gtb1 gba1 gbb1 m0 m0b m1 m1b gtam gtbm gbam gbbm vbb vdd 0 rsb_mux",
        "Lmta gtam fta 1k",
        "Vota fta fta2 dc {ot}",
        "Vota2 gta fta2 dc 0",
        "Lmtb gtbm gtb 1k",
        "Lmba gbam fba 1k",
        "Voba fba gba dc {ob}",
        "Lmbb gbbm gbb 1k",
        "Xcore gta gtb gba gbb vbt vbb s1 s1b s2 s2b outp outn vrep vddc 0 rsb_core",
        "Xota vref vrep vbt vbp vbn pd pdb vdd 0 rsb_ota",
        "Xbias iref pd pdb vbb vbn vbp vref vdd 0 rsb_bias",
        "Xctrl en g1 g0 sel s1 s1b s2 s2b pd pdb m0 m0b m1 m1b vdd 0 rsb_ctrl",
    ]
    for port in CORE_PORTS + INPUT_PORTS + MUX_PORTS:
        lines.append(f".param a_{port}=0")
        lines.append(f"Cp{port} {port} p{port} 1")
        lines.append(f"Vp{port} p{port} 0 dc 0 ac {{a_{port}}}")
    # the bias nodes: held at AC ground by 1 F with hold_NODE=1, driven by a_NODE A
    for port in BIAS_PORTS if bias else ():
        lines.append(f".param hold_{port}=1 a_{port}=0")
        lines.append(f"Ch{port} {port} 0 {{1e-18+hold_{port}}}")
        lines.append(f"Ih{port} 0 {port} dc 0 ac {{a_{port}}}")
    return lines


OP_CHECK = """op
let vcm = (v(outp)+v(outn))/2
if abs(vcm-0.3) > 0.1
  echo "ERROR: operating point: output common mode $&vcm V"
  quit 1
end
if v(vbt) > v(vdd) - 0.02
  echo "ERROR: operating point: vbt at the supply"
  quit 1
end"""


def deck_text(title, header, cells, body, control):
    return "\n".join(
        [f"* {title}", f".include {header}", f".include {cells}"]
        + body
        + [".control", "set wr_singlescale", "set wr_vecnames"]
        + control
        + ['echo "done = 1" > ' + control_done_name(title), "quit 0", ".endc", ".end", ""]
    )


def control_done_name(title):
    return title.split(":")[0].strip().replace(" ", "_") + ".done"


def _currents(ports):
    """ngspice lines: the current into each port from its probe, as a vector i_PORT."""
    return [f"let i_{q} = -i(vp{q})" for q in ports]


def _port_run(drv, ports, fname):
    """One AC run with port drv's probe driven: the ports' currents written to fname."""
    return [f"alter @vp{drv}[acmag] = 1", f"ac {PORT_SWEEP}", *_currents(ports), f"let v_drv = v({drv})",
            f"wrdata {fname} v_drv " + " ".join(f"i_{q}" for q in ports), f"alter @vp{drv}[acmag] = 0", "destroy all"]


def ports_deck(header, cells, cv=True):
    """The core's port runs at each code, then the C-V runs at code 3. A probe is switched on
    and off with alter, and the offsets are altered in place: a reset re-reads the netlist,
    which costs more than the analysis."""
    ctl = []
    for c in CODES:
        ctl += [f"alterparam code={c}", "reset", OP_CHECK]
        ctl += [
            "let ihalf = i(vmc)*6/13",
            f'echo "ihalf = $&ihalf" > model_op_c{c}.txt',
        ]
        for drv in CORE_PORTS:
            ctl += _port_run(drv, CORE_PORTS, f"model_core_c{c}_{drv}.txt")
    # the capacitances among each gate and outp (the other ports AC-shorted) against the gate's
    # DC offset, code 3: the gate driven (model_cv_G_K.txt), then outp (model_cvo_G_K.txt); the
    # gate's level is its bias less the offset source's value
    if cv:
        ctl += ["op", "let vt0 = v(gta)", "let vb0 = v(gba)", 'echo "vt0 = $&vt0" > model_cv_op.txt',
                'echo "vb0 = $&vb0" >> model_cv_op.txt', "destroy all"]
    for name, (source, port) in CV_GATES.items() if cv else ():
        for k, off in enumerate(CV_OFFSETS):
            for fname, drv in ((f"model_cv_{name}_{k}.txt", port), (f"model_cvo_{name}_{k}.txt", "outp")):
                ctl += [f"alter @{source}[dc] = {off}", f"alter @vp{drv}[acmag] = 1", f"ac {CV_SWEEP}",
                        f"let i_{port} = -i(vp{port})", "let i_outp = -i(vpoutp)", f"let v_drv = v({drv})",
                        f"wrdata {fname} v_drv i_{port} i_outp", f"alter @vp{drv}[acmag] = 0", "destroy all"]
        ctl += [f"alter @{source}[dc] = 0"]
    return deck_text("model_ports: port runs of rsb_core", header, cells, blocks(), ctl)


def input_deck(header, cells, bias=True):
    """rsb_input's paths, rsb_mux's selectors and the bias nodes at code 3 (the code reaches
    neither). The paths from the line inp (top to gtai, bus to gbbi) with both bias nodes held
    at AC ground: each a T whose Rb returns to its node. Each selector the paths pass (top,
    gta0 to gtam; bus, gbb0 to gbbm) driven from either side, the other side held. Then each
    node driven by 1 A, free, with the other node and rsb_input's ports held (bias_node)."""
    ctl = ["alterparam code=3", "reset", OP_CHECK]
    for drv in ("inp", "gtai", "gbbi"):
        ctl += _port_run(drv, ("inp", "gtai", "gbbi"), f"model_input_{drv}.txt")
    for ends in SELECTORS.values():
        for drv in ends:
            ctl += _port_run(drv, ends, f"model_mux_{drv}.txt")
    # each bias node driven by 1 A, free, the other node and rsb_input's ports held: the
    # node's voltage and the currents at its paths' far ends
    for drv in BIAS_PORTS if bias else ():
        far = BIAS_PATH_PORTS[drv]
        ctl += [f"alter ch{drv} = 1e-18", f"alter @ih{drv}[acmag] = 1", f"ac {BIAS_SWEEP}"]
        ctl += _currents(far)
        ctl += [f"let v_drv = v({drv})", f"let i_{drv} = 0*v_drv + 1"]
        ctl += [f"wrdata model_bias_{drv}.txt v_drv i_{drv} " + " ".join(f"i_{q}" for q in far)]
        ctl += [f"alter @ih{drv}[acmag] = 0", f"alter ch{drv} = 1", "destroy all"]
    return deck_text("model_input: port runs of rsb_input, rsb_mux and the bias nodes", header, cells,
                     blocks(bias=True), ctl)


def dc_deck(header, cells):
    """Half A's DC transfer at code 3: one nested DC sweep, the top gate's offset (vota2,
    raising gta) inside, the bus's (voba, lowering gba) outside, over a square of +-DC_SPAN;
    a sweep carries each solution to the next point, which converges where operating points
    solved from scratch at the corners' extremes do not. Then the same over +-DCI_SPAN with a
    current into outp (iout) at each of I_LEVELS. Written against a point index."""
    ctl = [
        "alterparam code=3",
        "reset",
        OP_CHECK,
        "let vt0 = v(gta)",
        "let vb0 = v(gba)",
        "let vo0 = v(outp)",
        'echo "vt0 = $&vt0" > model_dc_op.txt',
        'echo "vb0 = $&vb0" >> model_dc_op.txt',
        'echo "vo0 = $&vo0" >> model_dc_op.txt',
    ]
    for k, (level, half_span) in enumerate([(0.0, DC_SPAN)] + [(x, DCI_SPAN) for x in I_LEVELS]):
        span = int(round(half_span / DC_STEP)) * DC_STEP
        name = "model_dc.txt" if k == 0 else f"model_dci_{k - 1}.txt"
        ctl += [
            f"alter @iout[dc] = {level:g}",
            f"dc vota2 {-span:.6f} {span:.6f} {DC_STEP:.6f} voba {-span:.6f} {span:.6f} {DC_STEP:.6f}",
            "let vt = v(gta)",
            "let vb = v(gba)",
            "let vo = v(outp)",
            "let idx = vector(length(vo))",
            "setscale idx",
            f"wrdata {name} vt vb vo",
            "destroy all",
        ]
    # tight tolerances: the harmonics are read from a fit whose misfit is a few uV
    body = blocks() + ["Iout 0 outp dc 0", ".options reltol=1e-5 vntol=1e-9"]
    return deck_text("model_dc: DC transfer of half A at code 3", header, cells, body, ctl)


def run_deck(d, name, text):
    """Write DECK name.sp into d and run ngspice on it (one thread: the signoff start-up file
    in SPICE_USERINIT_DIR). Error: a non-zero exit, an error line in the log, or the deck's
    closing marker missing."""
    sp = os.path.join(d, name + ".sp")
    log = os.path.join(d, name + ".log")
    done = os.path.join(d, control_done_name(text.split("\n", 1)[0][2:]))
    if os.path.exists(done):
        os.remove(done)
    with open(sp, "w") as fh:
        fh.write(text)
    with open(log, "w") as fh:
        rc = subprocess.call(["ngspice", "-b", sp], cwd=d, stdout=fh, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as fh:
        text_log = fh.read()
    bad = [ln for ln in text_log.splitlines() if ln.lstrip().lower().startswith("error") or "ERROR" in ln]
    if rc != 0 or bad or not os.path.exists(done):
        why = f"exit {rc}" if rc != 0 else (bad[0] if bad else "the deck did not finish")
        raise ModelError(f"ngspice {name}.sp failed: {why} (see {log})")


# reading the runs


def _port_file(d, fname, ports):
    return read_wrdata(os.path.join(d, fname), "frequency", ["v_drv"] + [f"i_{q}" for q in ports], True)


def read_core(d, code, with_bus=False):
    """Core at one code from its six port runs (each port driven in turn, the others
    AC-shorted; currents into the ports), as the differential-mode half: half B's voltages
    are half A's inverted, so Y_dm(i, j) = Y[iA][jA] - Y[iA][jB] frequency by frequency,
    which also cancels the couplings through the shared vbb (the idle segments' gates). Each
    Y_dm is then fitted as g + jwC over FIT_BAND and must be of that form. with_bus=True also
    returns the frequencies and the bus's Y_dm(gba, gba) over the whole sweep."""
    half_b = {"gta": "gtb", "gba": "gbb", "outp": "outn"}
    runs = {drv: _port_file(d, f"model_core_c{code}_{drv}.txt", CORE_PORTS) for drv in CORE_PORTS}
    f = runs["gta"].scale
    for r in runs.values():
        if len(r.scale) != len(f) or np.any(r.scale != f):
            raise InputError(f"{r.path}: its frequencies differ from the other port runs'")
    ydm = {}
    for j in half_b:
        for i in half_b:
            ya = runs[j][f"i_{i}"] / runs[j]["v_drv"]
            yb = runs[half_b[j]][f"i_{i}"] / runs[half_b[j]]["v_drv"]
            ydm[(i, j)] = ya - yb
    band = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])
    fits = {}
    for j in half_b:
        floor = FIT_FLOOR * max(float(np.max(np.abs(ydm[(i, j)][band]))) for i in half_b)
        for i in half_b:
            try:
                fits[(i, j)] = fit_g_c(f, ydm[(i, j)], floor=floor)
            except MeasureError as exc:
                raise MeasureError(f"code {code}, Y({i}, {j}): {exc}") from exc

    def dm(i, j):
        return fits[(i, j)]

    g_ot, c_ot = dm("outp", "gta")
    g_ob, c_ob = dm("outp", "gba")
    g_oo, c_oo = dm("outp", "outp")
    _, c_tt = dm("gta", "gta")
    _, c_to = dm("gta", "outp")
    _, c_tb = dm("gta", "gba")
    _, c_bb = dm("gba", "gba")
    _, c_bo = dm("gba", "outp")
    _, c_bt = dm("gba", "gta")
    core = Core(gm1=-g_ot, c_ft=-c_ot, kgm2=g_ob, c_fb=-c_ob, g=g_oo, c_out=c_oo,
                c_tt=c_tt, c_to=c_to, c_tb=c_tb, c_bb=c_bb, c_bo=c_bo, c_bt=c_bt)
    for name in ("gm1", "kgm2", "g", "c_out", "c_tt", "c_bb"):
        if not getattr(core, name) > 0:
            raise MeasureError(f"code {code}: {name} = {getattr(core, name):g} is not positive")
    if with_bus:
        return core, f, ydm[("gba", "gba")]
    return core


def read_input(d):
    """rsb_input's two paths from the line inp (top path to gtai, bus path to gbbi) and the
    line's own capacitance, at F_REF (Rb at F_RB); checked for agreement at T_CHECK_F (Rb at
    RB_CHECK_F). The runs hold the
    bias nodes at AC ground (input_deck), so Rb is the resistor alone."""
    runs = {drv: _port_file(d, f"model_input_{drv}.txt", ("inp", "gtai", "gbbi")) for drv in ("inp", "gtai", "gbbi")}

    def y(i, drv, f0):
        r = runs[drv]
        return value_at(r.scale, r[f"i_{i}"] / r["v_drv"], f0)

    def paths(f0):
        top = t_network(f0, y("gtai", "inp", f0), y("gtai", "gtai", f0))
        bus = t_network(f0, y("gbbi", "inp", f0), y("gbbi", "gbbi", f0))
        return top, bus

    def check(ref, f_ref, names, freqs):
        for f0 in freqs:
            for a, b, what in zip(ref, paths(f0), ("top", "bus")):
                for name in names:
                    x0, x1 = getattr(a, name), getattr(b, name)
                    if abs(x1 - x0) > T_TOL * abs(x0):
                        raise MeasureError(
                            f"the {what} path's {name} is {x0:.4g} at {f_ref:g} Hz but {x1:.4g} at {f0:g} Hz:"
                            " not a T of Cc, Rb and Rg"
                        )

    top, bus = paths(F_REF)
    check((top, bus), F_REF, ("cc", "rg"), T_CHECK_F)
    low = paths(F_RB)
    check(low, F_RB, ("rb",), RB_CHECK_F)
    top, bus = (replace(p, rb=q.rb) for p, q in zip((top, bus), low))
    yin = y("inp", "inp", F_REF)
    cp = (yin - t_y11(top, F_REF) - t_y11(bus, F_REF)).imag / (2 * math.pi * F_REF)
    return top, bus, cp


def read_mux(d):
    """The two selectors the paths pass ({"top": Selector, "bus": Selector}) from their runs
    (selector_pi over SEL_BAND)."""
    out = {}
    for name, (side, core) in SELECTORS.items():
        runs = {drv: _port_file(d, f"model_mux_{drv}.txt", (side, core)) for drv in (side, core)}
        f = runs[side].scale
        if len(runs[core].scale) != len(f) or np.any(runs[core].scale != f):
            raise InputError(f"{runs[core].path}: its frequencies differ from {runs[side].path}'s")

        def y(i, drv):
            return runs[drv][f"i_{i}"] / runs[drv]["v_drv"]

        try:
            out[name] = selector_pi(f, y(side, side), y(core, side), y(side, core), y(core, core), SEL_BAND,
                                    FIT_TOL, FIT_FLOOR)
        except MeasureError as exc:
            raise MeasureError(f"the {name} selector: {exc}") from exc
    return out


def read_bias(d, top, bus):
    """Each bias node's own impedance from its run (bias_node), its paths checked against the
    T of rsb_input's runs (vbt: the two top paths, vbb: the two bus paths). Returns
    {node: {"f", "re", "im"}}."""
    out = {}
    for node, path in (("vbt", top), ("vbb", bus)):
        far = BIAS_PATH_PORTS[node]
        r = _port_file(d, f"model_bias_{node}.txt", (node,) + far)
        try:
            z = bias_node(r.scale, r["v_drv"], r[f"i_{node}"], sum(r[f"i_{q}"] for q in far), path)
        except MeasureError as exc:
            raise MeasureError(f"bias node {node}: {exc}") from exc
        out[node] = {"f": r.scale.tolist(), "re": z.real.tolist(), "im": z.imag.tolist()}
    return out


def read_transfer(d):
    """Half A's DC transfer: {t, b, v} lists of v(outp) - vo0 against the gates' offsets, and
    "current": for each of I_LEVELS, {"i", "t", "b", "v"} of its own sweep."""
    op = read_params(os.path.join(d, "model_dc_op.txt"), ["vt0", "vb0", "vo0"])

    def grid(fname, half_span):
        data = read_wrdata(os.path.join(d, fname), "idx", ["vt", "vb", "vo"])
        t, b, v = data["vt"] - op["vt0"], data["vb"] - op["vb0"], data["vo"] - op["vo0"]
        n = int(round(half_span / DC_STEP))
        if len(t) != (2 * n + 1) ** 2:
            raise InputError(f"{data.path}: {len(t)} points, the sweep has {(2 * n + 1) ** 2}")
        # the grid's centre must be smooth (a garbled or noisy sweep fails here)
        sel = np.abs(t) + np.abs(b) <= DC_MIN_SPAN + 1e-9
        fit_transfer(t[sel], b[sel], v[sel], DC_DEGREE, DC_FIT_TOL * DC_MIN_SPAN)
        return t, b, v

    t, b, v = grid("model_dc.txt", DC_SPAN)
    out = {"t": t.tolist(), "b": b.tolist(), "v": v.tolist(), "current": []}
    for k, level in enumerate(I_LEVELS):
        ti, bi, vi = grid(f"model_dci_{k}.txt", DCI_SPAN)
        out["current"].append({"i": level, "t": ti.tolist(), "b": bi.tolist(), "v": vi.tolist()})
    return out


def read_cv(d):
    """The capacitances among a gate and outp against the gate's offset x from its bias (port
    runs at CV_OFFSETS, each admittance fitted g + jwC; the other ports AC-shorted):
    {"t": .., "b": ..}, each {"v0": the gate's bias, "x": offsets (V, increasing), "gg": C_gg
    (gate to ground), "go": C_go (into the gate per volt at outp, < 0), "og": C_og (into outp
    per volt at the gate: the transconductance's quadrature part), "oo": C_oo (outp's own)}."""
    op = read_params(os.path.join(d, "model_cv_op.txt"), ["vt0", "vb0"])
    out = {}
    for name, (_, port) in CV_GATES.items():
        cols = {"gg": [], "go": [], "og": [], "oo": []}
        for k in range(len(CV_OFFSETS)):
            for fname, pairs in ((f"model_cv_{name}_{k}.txt", (("gg", port), ("og", "outp"))),
                                 (f"model_cvo_{name}_{k}.txt", (("go", port), ("oo", "outp")))):
                data = read_wrdata(os.path.join(d, fname), "frequency", ["v_drv", f"i_{port}", "i_outp"], True)
                for key, q in pairs:
                    cols[key].append(fit_g_c(data.scale, data[f"i_{q}"] / data["v_drv"])[1])
        order = np.argsort(-np.asarray(CV_OFFSETS))
        if not all(c > 0 for c in cols["gg"]):
            raise MeasureError(f"gate {name}: a gate capacitance is not positive")
        table = {"v0": op[f"v{name}0"], "x": [-CV_OFFSETS[j] for j in order]}
        table.update({key: [cs[j] for j in order] for key, cs in cols.items()})
        out[name] = table
    return out


def measure_params(d, corner, vdd, temp_c, whole=True):
    runs = {c: read_core(d, c, with_bus=True) for c in CODES}
    core = {c: runs[c][0] for c in CODES}
    f, y0 = runs[0][1], runs[0][2]
    for c in CODES[1:]:
        k = core[c]
        k.gm_seg = k.kgm2 - core[0].kgm2
        k.c_seg = k.c_bb - core[0].c_bb
        k.tau_sw = switch_pole(f, runs[c][2] - y0, k.c_seg)
    ihalf = read_params(os.path.join(d, "model_op_c3.txt"), ["ihalf"])["ihalf"]
    top, bus, cp = read_input(d)
    sel = read_mux(d)
    # the high-pass bench reads the differential paths alone
    more = dict(transfer=read_transfer(d), cv=read_cv(d), bias=read_bias(d, top, bus)) if whole else {}
    return Params(corner=corner, vdd=vdd, temp_c=temp_c, top=top, bus=bus, cp=cp, core=core, ihalf=ihalf,
                  sel_top=sel["top"], sel_bus=sel["bus"], **more)
