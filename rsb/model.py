"""The rowsensebuffer's model: the circuit's equations, with parameters from port runs.

One half of the core, seen at its ports in differential mode (half A: top gate gta, bus gba,
output outp; half B is its mirror image with every voltage inverted), is

    v_o = [(gm1 + s*C_ft) * v_t - Y_ob(s) * v_b] / (G + s*(C_out + C_L))

    A(c) = (gm1 + k_c*gm2) / G,        G = gm1 + gmb1 + gds

where gm1 is the top follower's transconductance (gta to outp), k_c*gm2 the bus's (gba to
outp) at code c, G and C_out the conductance and capacitance at outp, C_ft the top's
gate-to-output feed-forward (its Cgs) and C_L the ADC's 1 pF. The bus reaches its switched
segments through the gain-code switches, a pole Ron*Cseg (tau):

    Y_ob = (k*gm2 - gm_seg) + gm_seg/(1 + s*tau) - s*(C_fb - gm_seg*tau)
    Y_bb = s*(C_bb - C_seg) + s*C_seg/(1 + s*tau)

gm_seg and C_seg being code c's transconductance and bus capacitance less code 0's, C_fb the
bus's feed-forward (Cgd) and Y_bb the bus's own admittance. Each sense line (EMF e behind
Rs = 50 ohm, with its own capacitance Cp) drives two paths of rsb_input, one top gate and one
bus, each a coupling capacitor Cc, a bias resistor Rb to its bias node and a series Rg. The
top paths' Rb return to vbt (the replica loop's OTA output), the bus paths' to vbb (the bias
block's diode-connected mirror node and its decoupling); neither is an AC ground. Each node
carries the paths of both lines, so with its own impedance Z_own(f) (the node without
rsb_input's paths: from its own port run, below)

    Z_b = 0 in differential mode (the two lines' currents into the node cancel),
    Z_b = 2*Z_own(f) in common mode (both push one current into it)

    Z_rest = (Rb + Z_b) || (Rg + 1/Y_g),   Z_path = 1/(s*Cc) + Z_rest
    v_line = e / (1 + Rs * (s*Cp + 1/Z_path_top + 1/Z_path_bus))
    v_gate = v_line * (Z_rest / Z_path) * 1 / (1 + Rg * Y_g)

Y_g is the gate's admittance with its Miller share at the half's gain A: the top gate
s*(C_tt + C_to*A) (C_to = -Cgs: the follower bootstraps its Cgs), the bus Y_bb + s*Cgd*A, plus
rsb_input's wiring Cw at the gate. In band this is the coupling divider Cc/(Cc + C_gate);
above it, the output pole G/(C_out + C_L), the bus and gate poles ((Rs + Rg) against the gate
capacitance in series with Cc) and the switches' pole; below it each path's high-pass corner,
Rb*(Cc + C_gate). The differential gain (balanced drive, Z_b = 0) is
H = [(gm1 + s*C_ft)*T_top + Y_ob*T_bus] / (G + s*(C_out + C_L)), T the paths' v_gate/e.

The paths are read with both bias nodes held at AC ground (1 F to ground each), so each is
a T of Cc, Rb and Rg (t_network) whose values must agree within 5 % at 3, 10 and 30 MHz.
Each node is then driven alone (1 A) with the other node and rsb_input's ports held: the
current into its paths leaves at their lines and gates, and what is left is its own,
Z_own = v/(i_node + i_far) (bias_node), tabulated over the model's sweep (10 kHz to 10 GHz);
the paths' share must be twice the T's 1/(Rb + Z1*Z3/(Z1 + Z3)) within 5 %. Left free in the
path's run, the node adds to Z2 (the path reads Rb + Z_node(f), Z_node the node's own
impedance beside the other line's path). Model bench at tt: the bus path read 26.0 kohm for
24.5 kohm held, the top path 153 kohm for 149 kohm; with the bus paths' Rb drawn a decade
short (2.58 kohm held) it read 3.6 kohm at 10 MHz and 3.35 kohm at 30 MHz, which no T
holds. Not in the model: the node's own voltage acting on the core (the idle segments'
gates, the replica) and the coupling of vbb into vbt through the replica loop (each node's
Z_own is read with the other held).

CMRR: a common-mode EMF gives each half (gm1*T_top - k*gm2*T_bus)/G (T in common mode, the
bias nodes in series with Rb); the halves differ only
by mismatch, and since the top and the bottom of a half carry one current, a threshold
mismatch moves both transconductances alike (square law) and the ratio k*gm2/gm1 moves with
the devices' beta mismatch alone. Assumed, from the kit's mismatch figures (per instance:
mobility 0.5 %*um/sqrt(W*L), length 2 nm): sigma(d(gm2/gm1)/(gm2/gm1)) = 1/2 * sqrt(sb_top^2 +
sb_bot^2), sb of a group = sqrt(mob^2 + (2 nm/L)^2)/sqrt(units). Printed at 1 and 3 sigma.

Distortion: a memoryless polynomial of one half's DC transfer v_outp(v_gta, v_gba) (a 2-D
fit of a DC sweep of both gates, over the region the drive reaches), driven by the gate
voltages of the linear network above at the tone's frequency (a single-line drive e on inp
is e/2 in differential and e/2 in common mode, each through its own T). Two charge terms from port runs
at DC offsets of each gate: the gates' capacitance against their level in the coupling
dividers, and outp's nonlinear charge, whose current is taken through G; each harmonic then
passes the output pole. Balanced drive cancels the even orders between matched halves, so the
model's balanced HD2 is zero and not printed. Not in the model: the single-line drive's
second harmonic that grows with frequency beyond what those small-signal charges give (the
model's single-line THD is 2 to 4 dB low at 10 MHz and 4 to 17 dB low at 100 MHz against
transistor runs at tt and ss_cold, doc/linearity.md).

Noise at 10 MHz, input-referred (per half, differential = 2 halves, over the gain squared):
drain noise 4kT*gamma*(gm1 + gm2_all) (gamma = 2/3; every bottom unit makes noise, on the bus
or not), Rg's 4kT*Rg at the gate, Rb's 4kT*Rb at the gate through Rb*Cc (|1/(1 + s*Rb*Cc)|),
each referred through its own path's gain; the 50 ohm sources' 4kT*50 each, printed apart
(the noise bench holds them noiseless). Not in it: the switches' channels, the bias nodes.

`python3 -m rsb.model bench` is the command bench (signoff/rsb.toml, bench model): it runs
the port runs and the DC transfer at the corner, the whole circuit's AC, THD and noise, and
prints the model's figures beside the transistors'. `python3 -m rsb.model highpass` (bench
model_hp) runs only the port runs that the differential paths need and prints the model's
high-pass corners. `python3 -m rsb.model params DIR` prints the model's figures from the
parameters that a bench run saved in DIR (model_params.json).
"""

from __future__ import annotations

import json
import math
import os
import subprocess
import sys
from dataclasses import asdict, dataclass, field

import numpy as np

from . import measure as m
from .measure import MeasureError
from .wrdata import InputError, read_params, read_wrdata

# the circuit around the core (the benches' conventions)
RS = 50.0  # ohm, source resistance per side
C_LOAD = 1e-12  # F, the ADC per side
E_DC_P, E_DC_N = 0.75, 0.0  # V, the sense lines' DC
F_REF = 10e6  # Hz, gains, CMRR, noise and THD
OUT_VPP = 0.4  # V, differential peak-to-peak output of the THD figures
DROP_DB = 3.0
CODES = (0, 1, 2, 3)
K_B = 1.380649e-23
GAMMA = 2.0 / 3.0  # channel noise factor taken for the core's devices

# the kit's mismatch figures (sg13g2_moslv_mismatch.lib, per instance)
MOB_PCT_UM = 0.5  # % * um / sqrt(W*L), mobility
DL_NM = 2.0  # nm of length, per instance
# the core's unit devices (ip/rsb_core.sp): W, L in um, units a half
TOP_UNIT = (3.76, 0.25, 6)
BOT_UNIT = (5.5, 0.5, 22)

# port runs
# probes of the core's six ports and of rsb_input's six
CORE_PORTS = ("gta", "gtb", "gba", "gbb", "outp", "outn")
INPUT_PORTS = ("inp", "inn", "gtai", "gtbi", "gbai", "gbbi")
# the bias nodes, probed like the ports but held (1 F to an AC ground) only in rsb_input's runs
# and their own: elsewhere their probe is 1 aF, and the nodes are free as in the circuit
BIAS_PORTS = ("vbt", "vbb")
# each bias node's paths in rsb_input: the far ports (line and gate) its paths end on
BIAS_PATH_PORTS = {"vbt": ("inp", "inn", "gtai", "gtbi"), "vbb": ("inp", "inn", "gbai", "gbbi")}
BIAS_SWEEP = "dec 20 10k 10g"  # the bias nodes' own runs: the model's whole sweep (sweep_f)
PORT_SWEEP = "dec 20 1meg 1g"
FIT_BAND = (1e6, 100e6)  # Hz, band of the g + jwC fits
FIT_TOL = 0.1  # largest misfit of a port admittance, relative to its largest value in the band
FIT_FLOOR = 0.01  # ... or to this share of the largest admittance of its run, if larger
T_CHECK_F = (3e6, 30e6)  # Hz, the T network's values must agree at these within T_TOL
T_TOL = 0.05

# DC transfer of half A: both gates offset from their bias over a square of +-DC_SPAN; a drive's
# polynomial is fitted over the diamond |t| + |b| it reaches, with a margin (0.8 Vppd out with
# the whole EMF on one line takes a gate 0.21 V from its bias at 200 MHz, tt)
DC_SPAN = 0.25
DC_STEP = 0.0125
DC_DEGREE = 9
DC_FIT_TOL = 2e-3  # largest RMS misfit of the polynomial, relative to its region's span
DC_MIN_SPAN = 0.1  # V, the smallest region a drive's polynomial is fitted over
DC_MARGIN = 1.2  # the region: this times the drive's largest |t| + |b| ...
DC_MIN_MARGIN = 1.1  # ... and never less than this where the sweep's edge cuts it

# gate capacitance against the gate's offset (code 3): offsets of the DC source in series
# with gta or gba (the gate moves by minus the source's value), and the AC of those runs
CV_OFFSETS = (-0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2)
CV_SWEEP = "dec 10 1meg 100meg"
CV_DEGREE = 3
CV_GATES = {"b": ("ob", "gba"), "t": ("ot", "gta")}
NL_ITER = 8  # fixed-point steps of the gates' charge balance

SW_BAND = (100e6, 1e9)  # Hz, where the switched segments' loss gives their switches' pole
SW_TOL = 0.25  # that pole's spread over the band, relative

TR_SWEEP = "dec 40 10k 10g"  # the whole circuit's AC, as benches/ac.sp
# the whole circuit's THD, as benches/thd.sp: spectrum from THD_START over THD_PERIODS periods,
# simulator steps of THD_STEP of a period
THD_START = 0.3e-6
THD_PERIODS = 10
THD_STEP = 0.015


class ModelError(RuntimeError):
    """A simulation failed or a parameter could not be measured."""


# measurement code: block runs to parameters (tested in tests/test_model.py)


def value_at(f, y, f0):
    """Complex y at f0: real and imaginary parts interpolated linearly against log10(f).
    f0 outside the sweep, NaN or a scale that does not increase is an error."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or y.shape != f.shape or len(f) < 2:
        raise MeasureError("frequency and values must be 1-D of one length, two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise MeasureError("NaN or infinity in the data")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must be positive and increasing")
    if not f[0] * (1 - 1e-12) <= f0 <= f[-1] * (1 + 1e-12):
        raise MeasureError(f"{f0:g} Hz is outside the sweep {f[0]:g} .. {f[-1]:g} Hz")
    lf, l0 = np.log10(f), math.log10(f0)
    return complex(np.interp(l0, lf, y.real), np.interp(l0, lf, y.imag))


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


@dataclass
class Path:
    """One coupling path of rsb_input: Cc from the line, Rb to the bias, Rg into the gate,
    and Cw, the wiring capacitance at the gate."""

    cc: float
    rb: float
    rg: float
    cw: float


def t_network(f0, y21, y22):
    """Cc, Rb, Rg and Cw of one path from its two-port admittances at f0 (port 1 the sense
    line, port 2 the gate; y21 with the gate shorted, y22 with the line shorted; currents
    into the ports). The path is a T: Z1 = 1/(s*Cc) from the line, Z2 = Rb to its bias node
    (held at AC ground in these runs: a free node would add its own impedance to Z2),
    Z3 = Rg to the gate, with Cw across port 2. Then

        z_b = -1/y21 = Z1 + Z3*(1 + Z1/Z2)           (Cw is shorted)
        r = -(y22 + y21)/y21 = Z1/Z2 + s*Cw*z_b

    so Rg = Re(z_b), Cw = -Re(r)/(w*Im(z_b)), 1/(w*Rb*Cc) = w*Cw*Rg - Im(r),
    1/Cc = -w*Im(z_b) - Rg/(Rb*Cc). Error: values that are not finite and positive."""
    w = 2 * math.pi * f0
    y21, y22 = complex(y21), complex(y22)
    if y21 == 0 or not (math.isfinite(abs(y21)) and math.isfinite(abs(y22))):
        raise MeasureError("y21 is zero or not finite")
    zb = -1.0 / y21
    r = -(y22 + y21) / y21
    rg = zb.real
    if zb.imag >= 0:
        raise MeasureError(f"the path is not capacitive at {f0:g} Hz (Im z = {zb.imag:g} ohm)")
    cw = -r.real / (w * zb.imag)
    inv_wtau = w * cw * rg - r.imag
    if inv_wtau <= 0:
        raise MeasureError(f"no Rb*Cc at {f0:g} Hz (1/(w*tau) = {inv_wtau:g})")
    tau = 1.0 / (w * inv_wtau)
    inv_cc = -w * zb.imag - rg / tau
    if inv_cc <= 0:
        raise MeasureError(f"no Cc at {f0:g} Hz")
    cc = 1.0 / inv_cc
    path = Path(cc=cc, rb=tau / cc, rg=rg, cw=cw)
    if not (path.rb > 0 and path.rg > 0 and path.cc > 0):
        raise MeasureError(f"a path value is not positive: {path}")
    return path


def t_y11(path, f):
    """y11 of the path's T at f (port 2 shorted): (Z2 + Z3)/(Z1*Z2 + Z2*Z3 + Z3*Z1)."""
    s = 2j * math.pi * f
    z1, z2, z3 = 1 / (s * path.cc), path.rb, path.rg
    return (z2 + z3) / (z1 * z2 + z2 * z3 + z3 * z1)


def t_y_bias(path, f):
    """The path's admittance from its bias end, line and gate shorted (Cw with them):
    1/(Rb + Z1*Z3/(Z1 + Z3)), Z1 = 1/(s*Cc), Z3 = Rg. f may be an array."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z1, z3 = 1 / (s * path.cc), path.rg
    return 1 / (path.rb + z1 * z3 / (z1 + z3))


def bias_node(f, v_drv, i_node, i_far, path, n_paths=2, check_f=(F_REF,) + T_CHECK_F, tol=T_TOL):
    """A bias node's own impedance Z_own(f) from its port run: the node driven (v_drv), every
    port of rsb_input AC-shorted; i_node the current driven into the node, i_far the
    currents into the far ports (lines and gates) on which its n_paths paths end, summed.
    The paths take -i_far, so the node's own admittance (the bias block or the OTA, the
    core's gates on the node, its wiring) is

        Y_own = (i_node + i_far) / v_drv,    Z_own = 1/Y_own

    The paths' share must be n_paths times the T's t_y_bias (the Rb, Cc and Rg read with the
    node held) within tol at check_f: a node whose paths are not those of the T is an error.
    Returns Z_own over f (complex array). Error: arrays of other lengths, NaN, frequencies
    not positive and increasing, a drive of zero, or a disagreement."""
    f = np.asarray(f, dtype=float)
    arrs = [np.asarray(a, dtype=complex) for a in (v_drv, i_node, i_far)]
    if f.ndim != 1 or len(f) < 2 or any(a.shape != f.shape for a in arrs):
        raise MeasureError("frequency and the bias node's currents must be 1-D of one length, two points or more")
    v, i_node, i_far = arrs
    if not (np.all(np.isfinite(f)) and all(np.all(np.isfinite(a)) for a in arrs)):
        raise MeasureError("NaN or infinity in the bias node's run")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must be positive and increasing")
    if np.any(v == 0):
        raise MeasureError("the bias node's drive is zero")
    y_paths = -i_far / v
    for f0 in check_f:
        got = value_at(f, y_paths, f0)
        want = n_paths * complex(t_y_bias(path, f0))
        if abs(got - want) > tol * abs(want):
            raise MeasureError(
                f"the bias node's paths take {abs(got):.4g} S at {f0:g} Hz, the T's {n_paths} paths"
                f" {abs(want):.4g} S: not the paths of the T")
    y_own = (i_node + i_far) / v
    if np.any(y_own == 0):
        raise MeasureError("the bias node's own admittance is zero")
    return 1 / y_own


def z_at(table, f):
    """A bias node's Z_own at frequencies f from its table {"f", "re", "im"} (real and
    imaginary parts interpolated against log10(f)); f outside the table is an error."""
    tf = np.asarray(table["f"], dtype=float)
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if np.any(f < tf[0] * (1 - 1e-9)) or np.any(f > tf[-1] * (1 + 1e-9)):
        raise MeasureError(f"a frequency outside the bias node's run {tf[0]:g} .. {tf[-1]:g} Hz")
    lf, l0 = np.log10(tf), np.log10(f)
    return np.interp(l0, lf, np.asarray(table["re"], dtype=float)) + 1j * np.interp(
        l0, lf, np.asarray(table["im"], dtype=float))


class Poly2:
    """v(t, b) = sum of c_ij * (t/span)^i * (b/span)^j over i + j <= degree."""

    def __init__(self, coef, degree, span):
        self.coef = np.asarray(coef, dtype=float)
        self.degree = int(degree)
        self.span = float(span)

    @staticmethod
    def terms(degree):
        return [(i, n - i) for n in range(degree + 1) for i in range(n, -1, -1)]

    def basis(self, t, b):
        x = np.asarray(t, dtype=float) / self.span
        y = np.asarray(b, dtype=float) / self.span
        return np.stack([x**i * y**j for i, j in self.terms(self.degree)], axis=-1)

    def __call__(self, t, b):
        return self.basis(t, b) @ self.coef

    def to_dict(self):
        return {"coef": self.coef.tolist(), "degree": self.degree, "span": self.span}

    @classmethod
    def from_dict(cls, d):
        return cls(d["coef"], d["degree"], d["span"])


def fit_transfer(t, b, v, degree=DC_DEGREE, tol=DC_FIT_TOL):
    """Least-squares 2-D polynomial of total degree `degree` through the samples v(t, b)
    (t, b the gate offsets from the bias, V). Returns (Poly2, rms misfit in V). Error: fewer
    than twice as many points as coefficients, NaN, or an RMS misfit above tol."""
    t = np.asarray(t, dtype=float).ravel()
    b = np.asarray(b, dtype=float).ravel()
    v = np.asarray(v, dtype=float).ravel()
    if not (len(t) == len(b) == len(v)):
        raise MeasureError("t, b and v differ in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(b)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinity in the DC transfer")
    nterm = len(Poly2.terms(degree))
    if len(v) < 2 * nterm:
        raise MeasureError(f"{len(v)} points for {nterm} coefficients")
    span = float(max(np.max(np.abs(t)), np.max(np.abs(b))))
    if span <= 0:
        raise MeasureError("the sweep has no extent")
    p = Poly2(np.zeros(nterm), degree, span)
    a = p.basis(t, b)
    coef, *_ = np.linalg.lstsq(a, v, rcond=None)
    p.coef = coef
    rms = float(np.sqrt(np.mean((a @ coef - v) ** 2)))
    if rms > tol:
        raise MeasureError(f"the DC transfer's fit misses by {rms:.3g} V RMS (tolerance {tol:g} V)")
    return p, rms


def harmonics_of(y, f0, periods):
    """THD (harmonics 2 to 7) and HD2, HD3 in dBc of a uniformly sampled periodic waveform y
    holding `periods` whole periods of f0 (the endpoint left out), by rsb.measure.thd_dbc.
    Returns (thd_dbc, hd2_dbc, hd3_dbc); an HD that is exactly zero is None."""
    y = np.asarray(y, dtype=float)
    n = len(y)
    t = np.arange(n + 1) / (n / periods) / f0
    res = m.thd_dbc(t, np.append(y, y[0]), f0, 0.0, min_periods=min(periods, 5))
    a1 = res.fundamental

    def db(a):
        return None if a <= 1e-15 * a1 else 20 * math.log10(a / a1)

    return res.thd_dbc, db(res.harmonics[2]), db(res.harmonics[3])


# the model


@dataclass
class Core:
    """One half in differential mode at one code (SI units); see the module's equations."""

    gm1: float
    c_ft: float
    kgm2: float
    c_fb: float
    g: float
    c_out: float
    c_tt: float
    c_to: float
    c_tb: float
    c_bb: float
    c_bo: float
    c_bt: float
    # the switched segments' share (code c less code 0) and their switches' pole Ron*Cseg
    gm_seg: float = 0.0
    c_seg: float = 0.0
    tau_sw: float = 0.0


@dataclass
class Params:
    corner: str
    vdd: float
    temp_c: float
    top: Path
    bus: Path
    cp: float  # F, each sense line's own capacitance to ground
    core: dict  # code -> Core
    ihalf: float  # A, one half's current (the core's supply current * 6/13)
    transfer: dict = field(default_factory=dict)  # half A's DC grid at code 3: t, b, v lists (V)
    cv: dict = field(default_factory=dict)  # gate "t"/"b": polynomial of C (F) in the offset (V), code 3
    # bias node "vbt"/"vbb": its own impedance Z_own (ohm) over its run, {"f", "re", "im"} lists
    bias: dict = field(default_factory=dict)

    def to_json(self):
        d = asdict(self)
        d["core"] = {str(c): asdict(v) for c, v in self.core.items()}
        return json.dumps(d, indent=1)

    @classmethod
    def from_json(cls, text):
        d = json.loads(text)
        return cls(
            corner=d["corner"],
            vdd=d["vdd"],
            temp_c=d["temp_c"],
            top=Path(**d["top"]),
            bus=Path(**d["bus"]),
            cp=d["cp"],
            core={int(c): Core(**v) for c, v in d["core"].items()},
            ihalf=d["ihalf"],
            transfer=d["transfer"],
            cv=d["cv"],
            bias=d.get("bias", {}),
        )


def gain_lf(k: Core):
    """A(c) = (gm1 + k_c*gm2)/G, the half's gain without the coupling paths."""
    return (k.gm1 + k.kgm2) / k.g


def gate_caps(k: Core):
    """Gate capacitances in differential mode with the Miller share at the half's gain A:
    the top gate sees v_o = A*v_t and v_b = -v_t, the bus v_o = -A*v_b and v_t = -v_b."""
    a = gain_lf(k)
    c_top = k.c_tt + k.c_to * a - k.c_tb
    c_bus = k.c_bb - k.c_bo * a - k.c_bt
    return c_top, c_bus


def bus_admittances(k: Core, s):
    """The bus's transconductance to the output and its own admittance, with the switched
    segments behind their switches (gate-code transmission gates, Ron into Cseg):

        Y_ob = (k*gm2 - gm_seg) + gm_seg/(1 + s*tau) - s*(C_fb - gm_seg*tau)
        Y_bb = s*(C_bb - C_seg) + s*C_seg/(1 + s*tau)

    (at low frequency the plain k*gm2 - s*C_fb and s*C_bb)."""
    sw = 1 / (1 + s * k.tau_sw)
    y_ob = (k.kgm2 - k.gm_seg) + k.gm_seg * sw - s * (k.c_fb - k.gm_seg * k.tau_sw)
    y_bb = s * (k.c_bb - k.c_seg) + s * k.c_seg * sw
    return y_ob, y_bb


def bias_series(p: Params, f, mode):
    """(Z_b top, Z_b bus): what each path's Rb returns through. In differential mode the two
    paths on a bias node carry opposite currents and the node stays at AC ground: 0. In
    common mode both push one current into it: 2*Z_own of vbt (top) and of vbb (bus)."""
    f = np.asarray(f, dtype=float)
    if mode == "dm":
        return np.zeros(f.shape, dtype=complex), np.zeros(f.shape, dtype=complex)
    if mode != "cm":
        raise ValueError(f"mode {mode!r}")
    for node in BIAS_PORTS:
        if node not in p.bias:
            raise ModelError(f"no impedance of the bias node {node} in the parameters")
    return (2 * z_at(p.bias["vbt"], f).reshape(f.shape), 2 * z_at(p.bias["vbb"], f).reshape(f.shape))


def path_transfers(p: Params, code, f, mode="dm"):
    """(T_top, T_bus): gate voltage over the line's EMF for each path, at frequencies f, in
    differential ("dm": EMFs +e and -e on the lines) or common mode ("cm": e on both)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    zb_t, zb_b = bias_series(p, f, mode)
    k = p.core[code]
    a = gain_lf(k)
    _, y_bb = bus_admittances(k, s)
    y_gt = s * (k.c_tt + k.c_to * a - k.c_tb + p.top.cw)
    y_gb = y_bb + s * (-k.c_bo * a - k.c_bt + p.bus.cw)

    def rest(path, y_g, zb):
        zg = 1 / y_g
        return 1 / (1 / (path.rb + zb) + 1 / (path.rg + zg)), zg

    zr_t, zg_t = rest(p.top, y_gt, zb_t)
    zr_b, zg_b = rest(p.bus, y_gb, zb_b)
    zp_t = 1 / (s * p.top.cc) + zr_t
    zp_b = 1 / (s * p.bus.cc) + zr_b
    v_line = 1 / (1 + RS * (s * p.cp + 1 / zp_t + 1 / zp_b))
    t_top = v_line * (zr_t / zp_t) * zg_t / (p.top.rg + zg_t)
    t_bus = v_line * (zr_b / zp_b) * zg_b / (p.bus.rg + zg_b)
    return t_top, t_bus


def output_pole(k: Core, f):
    """G / (G + s*(C_out + C_L)): the output node, normalised to 1 at DC."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return k.g / (k.g + s * (k.c_out + C_LOAD))


def response(p: Params, code, f):
    """Differential gain H(f) = v(outp,outn) / differential EMF, balanced drive."""
    k = p.core[code]
    s = 2j * np.pi * np.asarray(f, dtype=float)
    t_top, t_bus = path_transfers(p, code, f)
    y_ob, _ = bus_admittances(k, s)
    num = (k.gm1 + s * k.c_ft) * t_top + y_ob * t_bus
    return num / (k.g + s * (k.c_out + C_LOAD))


def sweep_f(lo=10e3, hi=10e9, per_decade=40):
    n = int(round(math.log10(hi / lo) * per_decade))
    return lo * 10 ** (np.arange(n + 1) / per_decade)


def poles_mhz(p: Params, code=3):
    """The single poles the bandwidth is made of, MHz: output (G against C_out + C_L), bus and
    top gate ((Rs + Rg) against the gate capacitance in series with Cc)."""
    k = p.core[code]
    c_top, c_bus = gate_caps(k)

    def series(a, b):
        return a * b / (a + b)

    f_out = k.g / (2 * math.pi * (k.c_out + C_LOAD))
    # (the switches' pole, 1/(2*pi*tau_sw), is printed apart: par_f_switch_c3_ghz)
    f_bus = 1 / (2 * math.pi * (RS + p.bus.rg) * abs(series(p.bus.cc, c_bus + p.bus.cw)))
    f_gate = 1 / (2 * math.pi * (RS + p.top.rg) * abs(series(p.top.cc, c_top + p.top.cw)))
    return f_out / 1e6, f_bus / 1e6, f_gate / 1e6


def gain_db(p: Params, code):
    return m.gain_at(*_curve(p, code), F_REF)[1]


def _curve(p: Params, code):
    f = sweep_f()
    return f, response(p, code, f)


def bandwidth_mhz(p: Params, code=3):
    return m.upper_edge(*_curve(p, code), F_REF, DROP_DB) / 1e6


def highpass_khz(p: Params, code):
    return m.lower_edge(*_curve(p, code), F_REF, DROP_DB) / 1e3


def mismatch_sigma():
    """1-sigma relative error of k*gm2/gm1 between the halves, from the kit's figures."""

    def group(unit):
        w, l, n = unit
        mob = MOB_PCT_UM / 100 / math.sqrt(w * l)
        dl = DL_NM * 1e-3 / l
        return math.hypot(mob, dl) / math.sqrt(n)

    return 0.5 * math.hypot(group(TOP_UNIT), group(BOT_UNIT))


def cmrr_db(p: Params, n_sigma=1.0, code=3, f0=F_REF):
    """Differential gain over the common-mode-to-differential gain that an n-sigma error of
    k*gm2/gm1 between the halves leaves: d(A_cm) = k*gm2*T_bus/G * d(ratio)/ratio, in both
    halves with opposite signs (sqrt(2) for two independent halves); T_bus in common mode."""
    k = p.core[code]
    _, t_bus = path_transfers(p, code, np.array([f0]), "cm")
    h = abs(response(p, code, np.array([f0]))[0])
    d_acm = abs(k.kgm2 * t_bus[0] / k.g) * math.sqrt(2) * n_sigma * mismatch_sigma()
    return 20 * math.log10(h / d_acm)


def noise_nv(p: Params, code=3, f0=F_REF, sources=False, temp_c=None):
    """Input-referred differential noise density at f0, nV/rtHz (see the module's text).
    sources=True adds the two 50 ohm source resistors."""
    k = p.core[code]
    k3 = p.core[3]
    t_k = 273.15 + (p.temp_c if temp_c is None else temp_c)
    ft = 4 * K_B * t_k
    t_top, t_bus = (abs(x[0]) for x in path_transfers(p, code, np.array([f0])))
    w = 2 * math.pi * f0
    # gate-referred densities of each path's resistors, V^2/Hz
    top = ft * p.top.rg + ft * p.top.rb / (1 + (w * p.top.rb * p.top.cc) ** 2)
    bus = ft * p.bus.rg + ft * p.bus.rb / (1 + (w * p.bus.rb * p.bus.cc) ** 2)
    # drain noise of the half's devices, every bottom unit (k*gm2 at code 3), A^2/Hz
    idev = ft * GAMMA * (k.gm1 + k3.kgm2)
    half_out = (k.gm1 * t_top) ** 2 * top / t_top**2 + (k.kgm2 * t_bus) ** 2 * bus / t_bus**2 + idev
    half_out /= k.g**2
    gain = abs(response(p, code, np.array([f0]))[0])
    e2 = 2 * half_out / gain**2
    if sources:
        e2 += 2 * ft * RS
    return math.sqrt(e2) * 1e9


def gate_waves(p: Params, code, f0, e_pk, drive, periods=8, spp=256):
    """Gate offsets of halves A and B over `periods` periods of f0 for an EMF of peak e_pk:
    drive 'bal' (half the EMF on each line, opposite) or 'se' (the whole EMF on inp). The
    lines' EMFs split into a differential part +-d = +-(e_p - e_n)/2 and a common part
    c = (e_p + e_n)/2, each through its own transfers (path_transfers, "dm" and "cm")."""
    ph = 2 * np.pi * np.arange(periods * spp) / spp
    if drive == "bal":
        ep, en = 0.5 * e_pk, -0.5 * e_pk
    elif drive == "se":
        ep, en = e_pk, 0.0
    else:
        raise ValueError(f"drive {drive!r}")
    dm, cm = (ep - en) / 2, (ep + en) / 2
    td_top, td_bus = (x[0] for x in path_transfers(p, code, np.array([f0]), "dm"))
    if cm != 0:
        tc_top, tc_bus = (x[0] for x in path_transfers(p, code, np.array([f0]), "cm"))
    else:
        tc_top = tc_bus = 0.0

    def wave(phasor):
        return abs(phasor) * np.sin(ph + np.angle(phasor))

    # half A: top from inp, bus from inn; half B: top from inn, bus from inp
    return ((wave(td_top * dm + tc_top * cm), wave(-td_bus * dm + tc_bus * cm)),
            (wave(-td_top * dm + tc_top * cm), wave(td_bus * dm + tc_bus * cm)))


def transfer_poly(p: Params, reach):
    """The half's DC transfer as a polynomial of degree DC_DEGREE, fitted over the grid's
    points with |t| + |b| <= span, span = DC_MARGIN * reach (at least DC_MIN_SPAN, at most
    the grid's DC_SPAN): the region the drive reaches and a margin. A drive that comes within
    DC_MIN_MARGIN of the grid's edge is an error. Returns (Poly2, span)."""
    if not p.transfer:
        raise ModelError("no DC transfer in the parameters")
    t, b, v = (np.asarray(p.transfer[k], dtype=float) for k in ("t", "b", "v"))
    span = min(max(DC_MARGIN * reach, DC_MIN_SPAN), DC_SPAN)
    if DC_MIN_MARGIN * reach > DC_SPAN + 1e-9:
        raise ModelError(f"the drive reaches {reach:.3g} V, beyond the DC sweep's {DC_SPAN / DC_MIN_MARGIN:.3g} V")
    sel = np.abs(t) + np.abs(b) <= span + 1e-9
    poly, _ = fit_transfer(t[sel], b[sel], v[sel], DC_DEGREE, DC_FIT_TOL * span)
    return poly, span


def gate_charge_balance(p: Params, code, poly, t_lin, b_lin, n_iter=NL_ITER):
    """The gates' waves with their nonlinear charge: on each path's series node, in band,

        Cc*(v_line - x) = Q(x, v_o) + Cw*x,   dQ = C_gg(x)*dx + C_go(x)*dv_o

    with C_gg and C_go against the gate's level from port runs at offsets (C_go < 0: the
    gate-drain capacitance, nonlinear as the bottom nears triode at the output's low peak).
    Against the linear network's x_lin (which holds C_gg(0) and C_go(0)), x = x_lin + d with

        d = -[Q_nl + C_go(0)*(v_o - v_o_lin)] / (Cc + C_gg(0) + Cw),
        Q_nl = integral of (C_gg(x) - C_gg(0)) dx + integral of (C_go(x) - C_go(0)) dv_o

    along the waveform, v_o = poly(t, b), v_o_lin its linear part at the bias; d loses its
    mean (Cc carries no DC; Rb holds the gate's mean at its bias). Fixed-point steps.
    Returns (t, b)."""
    gt, gb = _slopes(poly)
    v_lin = gt * t_lin + gb * b_lin
    cvt, cvb = p.cv["t"], p.cv["b"]
    t, b = t_lin.copy(), b_lin.copy()
    for _ in range(n_iter):
        v_o = poly(t, b)
        dv = v_o - v_lin
        dt = -(charge_nl(cvt, t, v_o) + np.polyval(cvt["coef_o"], 0.0) * dv) / (
            p.top.cc + np.polyval(cvt["coef"], 0.0) + p.top.cw)
        db = -(charge_nl(cvb, b, v_o) + np.polyval(cvb["coef_o"], 0.0) * dv) / (
            p.bus.cc + np.polyval(cvb["coef"], 0.0) + p.bus.cw)
        t = t_lin + dt - np.mean(dt)
        b = b_lin + db - np.mean(db)
    return t, b


def _slopes(poly):
    """d(poly)/dt and d(poly)/db at the bias, by central differences of 1 mV."""
    h = 1e-3
    gt = (poly(h, 0.0) - poly(-h, 0.0)) / (2 * h)
    gb = (poly(0.0, h) - poly(0.0, -h)) / (2 * h)
    return float(gt), float(gb)


def distortion(p: Params, f0=F_REF, vout_pp=OUT_VPP, drive="bal", code=3, periods=8, spp=256, charge=True):
    """(THD, HD2, HD3) in dBc of v(outp,outn) for a tone at f0 whose EMF is set from the
    linear gain for vout_pp differential peak-to-peak (as the thd bench sets it): the gate
    waves of the linear network, corrected by the gates' nonlinear charge (charge=True), through
    the polynomial of the DC transfer (fitted over the region they reach), each harmonic then
    through the output pole."""
    k = p.core[code]
    e_pk = vout_pp / 2 / abs(response(p, code, np.array([f0]))[0])
    (ta, ba), (tb, bb) = gate_waves(p, code, f0, e_pk, drive, periods, spp)
    reach = float(max(np.max(np.abs(ta) + np.abs(ba)), np.max(np.abs(tb) + np.abs(bb))))
    poly, _ = transfer_poly(p, reach)
    fbin = np.fft.rfftfreq(len(ta), 1.0 / (spp * f0))

    def half(t, b):
        """A half's output: the DC transfer, less the current of outp's nonlinear charge
        through the output's conductance, v = f(t, b) - (1/G)*dQ_nl/dt."""
        v = poly(t, b)
        if charge:
            q = output_charge_nl(p, t, b, v)
            v = v - np.fft.irfft(np.fft.rfft(q) * 2j * np.pi * fbin, n=len(q)) / k.g
        return v

    if charge:
        if not p.cv:
            raise ModelError("no gate capacitance against offset in the parameters")
        ta, ba = gate_charge_balance(p, code, poly, ta, ba)
        tb, bb = gate_charge_balance(p, code, poly, tb, bb)
    y = half(ta, ba) - half(tb, bb)
    spec = np.fft.rfft(y)
    spec *= output_pole(k, fbin)
    y = np.fft.irfft(spec, n=len(y))
    return harmonics_of(y, f0, periods)


# the bench: decks, runs, figures


def _env(name):
    v = os.environ.get(name)
    if not v:
        raise ModelError(f"{name} is not set (the bench runs under signoff)")
    return v


def _blocks(bias=False):
    """The IP's blocks wired as rsb_top wires them, with rsb_input's gate ports fed to the
    core through 1 kH (a short at DC, open in band) and DC offset sources on gta (vota lowers
    it, vota2 raises it) and gba (voba lowers it); the sense lines at their DC through 1 kH; every port probed by 1 F to an AC source
    (ac 0: an AC ground; 1 F and 1 kH stay out of the band from 1 MHz). With bias=True
    (input_deck) the bias nodes vbt and vbb get a capacitor to ground of 1 aF (the node free)
    plus hold_NODE F (1: held at AC ground) and an AC current source into the node (a_NODE A,
    0 A at DC). Only input_deck has them: with these capacitors in the netlist the operating
    point at code 2 failed at tt (true gmin and source stepping failed; an operating-point
    deck of these blocks at codes 0 to 3), where without them it converges."""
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
        f"Vlp lp 0 {E_DC_P}",
        f"Vln ln 0 {E_DC_N}",
        "Llp lp inp 1k",
        "Lln ln inn 1k",
        "Xin inp inn vbt vbb gtai gtbi gbai gbbi 0 rsb_input",
        "Lta gtai fta 1k",
        "Vota fta fta2 dc {ot}",
        "Vota2 gta fta2 dc 0",
        "Ltb gtbi gtb 1k",
        "Lba gbai fba 1k",
        "Voba fba gba dc {ob}",
        "Lbb gbbi gbb 1k",
        "Xcore gta gtb gba gbb vbt vbb s1 s1b s2 s2b outp outn vrep vddc 0 rsb_core",
        "Xota vref vrep vbt vbp vbn pd pdb vdd 0 rsb_ota",
        "Xbias iref pd pdb vbb vbn vbp vref vdd 0 rsb_bias",
        "Xctrl en g1 g0 s1 s1b s2 s2b pd pdb vdd 0 rsb_ctrl",
    ]
    for port in CORE_PORTS + INPUT_PORTS:
        lines.append(f".param a_{port}=0")
        lines.append(f"Cp{port} {port} p{port} 1")
        lines.append(f"Vp{port} p{port} 0 dc 0 ac {{a_{port}}}")
    # the bias nodes: held at AC ground by 1 F with hold_NODE=1, driven by a_NODE A
    for port in BIAS_PORTS if bias else ():
        lines.append(f".param hold_{port}=1 a_{port}=0")
        lines.append(f"Ch{port} {port} 0 {{1e-18+hold_{port}}}")
        lines.append(f"Ih{port} 0 {port} dc 0 ac {{a_{port}}}")
    return lines


_OP_CHECK = """op
let vcm = (v(outp)+v(outn))/2
if abs(vcm-0.3) > 0.1
  echo "ERROR: operating point: output common mode $&vcm V"
  quit 1
end
if v(vbt) > v(vdd) - 0.02
  echo "ERROR: operating point: vbt at the supply"
  quit 1
end"""


def _deck(title, header, cells, body, control):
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


def ports_deck(header, cells, cv=True):
    ctl = []
    for c in CODES:
        ctl += [f"alterparam code={c}", "reset", _OP_CHECK]
        ctl += [
            "let ihalf = i(vmc)*6/13",
            f'echo "ihalf = $&ihalf" > model_op_c{c}.txt',
        ]
        for drv in CORE_PORTS:
            ctl += [f"alterparam a_{drv}=1", "reset", f"ac {PORT_SWEEP}"]
            ctl += _currents(CORE_PORTS)
            ctl += [f"let v_drv = v({drv})"]
            ctl += [f"wrdata model_core_c{c}_{drv}.txt v_drv " + " ".join(f"i_{q}" for q in CORE_PORTS)]
            ctl += [f"alterparam a_{drv}=0", "destroy all"]
    # the capacitances among each gate and outp (the other ports AC-shorted) against the gate's
    # DC offset, code 3: the gate driven (model_cv_G_K.txt), then outp (model_cvo_G_K.txt)
    for name, (par, port) in CV_GATES.items() if cv else ():
        for k, off in enumerate(CV_OFFSETS):
            ctl += [f"alterparam {par}={off}", f"alterparam a_{port}=1", "reset", "op",
                    f"let vg = v({port})", f'echo "v = $&vg" > model_cv_{name}_{k}_op.txt',
                    f"ac {CV_SWEEP}", f"let i_{port} = -i(vp{port})", "let i_outp = -i(vpoutp)",
                    f"let v_drv = v({port})",
                    f"wrdata model_cv_{name}_{k}.txt v_drv i_{port} i_outp",
                    f"alterparam a_{port}=0", "destroy all",
                    "alterparam a_outp=1", "reset",
                    f"ac {CV_SWEEP}", f"let i_{port} = -i(vp{port})", "let i_outp = -i(vpoutp)",
                    "let v_drv = v(outp)",
                    f"wrdata model_cvo_{name}_{k}.txt v_drv i_{port} i_outp",
                    "alterparam a_outp=0", f"alterparam {par}=0", "destroy all"]
    return _deck("model_ports: port runs of rsb_core", header, cells, _blocks(), ctl)


def input_deck(header, cells, bias=True):
    """rsb_input's paths and the bias nodes at code 3 (the code does not reach the paths).
    The paths from the line inp (top to gtai, bus to gbbi) with both bias nodes held at AC
    ground: each a T whose Rb returns to its node; then each node driven by 1 A, free, with
    the other node and rsb_input's ports held (bias_node)."""
    ctl = ["alterparam code=3", "reset", _OP_CHECK]
    for drv in ("inp", "gtai", "gbbi"):
        ctl += [f"alterparam a_{drv}=1", "reset", f"ac {PORT_SWEEP}"]
        ctl += _currents(("inp", "gtai", "gbbi"))
        ctl += [f"let v_drv = v({drv})"]
        ctl += [f"wrdata model_input_{drv}.txt v_drv i_inp i_gtai i_gbbi"]
        ctl += [f"alterparam a_{drv}=0", "destroy all"]
    # each bias node driven by 1 A, free, the other node and rsb_input's ports held: the
    # node's voltage and the currents at its paths' far ends
    for drv in BIAS_PORTS if bias else ():
        far = BIAS_PATH_PORTS[drv]
        ctl += [f"alterparam hold_{drv}=0", f"alterparam a_{drv}=1", "reset", f"ac {BIAS_SWEEP}"]
        ctl += _currents(far)
        ctl += [f"let v_drv = v({drv})", f"let i_{drv} = 0*v_drv + 1"]
        ctl += [f"wrdata model_bias_{drv}.txt v_drv i_{drv} " + " ".join(f"i_{q}" for q in far)]
        ctl += [f"alterparam a_{drv}=0", f"alterparam hold_{drv}=1", "destroy all"]
    return _deck("model_input: port runs of rsb_input and the bias nodes", header, cells, _blocks(bias=True), ctl)


def dc_deck(header, cells):
    """Half A's DC transfer at code 3: one nested DC sweep, the top gate's offset (vota2,
    raising gta) inside, the bus's (voba, lowering gba) outside, over a square of +-DC_SPAN;
    a sweep carries each solution to the next point, which converges where operating points
    solved from scratch at the corners' extremes do not. Written against a point index."""
    n = int(round(DC_SPAN / DC_STEP))
    span = n * DC_STEP
    ctl = [
        "alterparam code=3",
        "reset",
        _OP_CHECK,
        "let vt0 = v(gta)",
        "let vb0 = v(gba)",
        "let vo0 = v(outp)",
        'echo "vt0 = $&vt0" > model_dc_op.txt',
        'echo "vb0 = $&vb0" >> model_dc_op.txt',
        'echo "vo0 = $&vo0" >> model_dc_op.txt',
        f"dc vota2 {-span:.6f} {span:.6f} {DC_STEP:.6f} voba {-span:.6f} {span:.6f} {DC_STEP:.6f}",
        "let vt = v(gta)",
        "let vb = v(gba)",
        "let vo = v(outp)",
        "let idx = vector(length(vo))",
        "setscale idx",
        "wrdata model_dc.txt vt vb vo",
    ]
    # tight tolerances: the harmonics are read from a fit whose misfit is a few uV
    body = _blocks() + [".options reltol=1e-5 vntol=1e-9"]
    return _deck("model_dc: DC transfer of half A at code 3", header, cells, body, ctl)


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
        "Xdut inp inn outp outn iref en g1 g0 vdd 0 rsb_top",
    ]


def tr_ac_deck(header, cells, top):
    body = [f".include {top}", ".param code=3 c0={code-2*floor(code/2)} c1={floor(code/2)}",
            "Vdd vdd 0 {vdd}"] + _top_lines("0.5", "0.5 180") + [
        "Vg01 pg0 0 {c0*vdd}", "Vg11 pg1 0 {c1*vdd}", "Rpg0 pg0 g0 1k", "Rpg1 pg1 g1 1k"]
    ctl = []
    for c in CODES:
        ctl += [f"alterparam code={c}", "reset", _OP_CHECK.replace("v(vbt)", "v(xdut.vbt)"),
                f"ac {TR_SWEEP}", f"wrdata model_tr_ac_c{c}.txt v(outp,outn)", "destroy all"]
    return _deck("model_tr_ac: the whole circuit's AC, codes 0 to 3", header, cells, body, ctl)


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
        _OP_CHECK.replace("v(vbt)", "v(xdut.vbt)"),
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
    return _deck(f"{name}: the whole circuit at {f0 / 1e6:g} MHz, 0.4 Vppd, code 3", header, cells, body, ctl)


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
        "Xdut inp inn outp outn iref en g1 g0 vdd 0 rsb_top",
    ]
    ctl = [_OP_CHECK.replace("v(vbt)", "v(xdut.vbt)"), "noise v(outp,outn) vemf dec 20 1meg 100meg",
           "setplot noise1", "wrdata model_tr_noise.txt inoise_spectrum"]
    return _deck("model_tr_noise: the whole circuit's input-referred noise, code 3", header, cells, body, ctl)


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


# reading the block runs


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
    line's own capacitance, at F_REF; checked for agreement at T_CHECK_F. The runs hold the
    bias nodes at AC ground (input_deck), so Rb is the resistor alone."""
    runs = {drv: _port_file(d, f"model_input_{drv}.txt", ("inp", "gtai", "gbbi")) for drv in ("inp", "gtai", "gbbi")}

    def y(i, drv, f0):
        r = runs[drv]
        return value_at(r.scale, r[f"i_{i}"] / r["v_drv"], f0)

    def paths(f0):
        top = t_network(f0, y("gtai", "inp", f0), y("gtai", "gtai", f0))
        bus = t_network(f0, y("gbbi", "inp", f0), y("gbbi", "gbbi", f0))
        return top, bus

    top, bus = paths(F_REF)
    for f0 in T_CHECK_F:
        t2, b2 = paths(f0)
        for a, b, what in ((top, t2, "top"), (bus, b2, "bus")):
            for name in ("cc", "rb", "rg"):
                x0, x1 = getattr(a, name), getattr(b, name)
                if abs(x1 - x0) > T_TOL * abs(x0):
                    raise MeasureError(
                        f"the {what} path's {name} is {x0:.4g} at {F_REF:g} Hz but {x1:.4g} at {f0:g} Hz:"
                        " not a T of Cc, Rb and Rg"
                    )
    yin = y("inp", "inp", F_REF)
    cp = (yin - t_y11(top, F_REF) - t_y11(bus, F_REF)).imag / (2 * math.pi * F_REF)
    return top, bus, cp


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
    """Half A's DC transfer: {t, b, v} lists of v(outp) - vo0 against the gates' offsets."""
    op = read_params(os.path.join(d, "model_dc_op.txt"), ["vt0", "vb0", "vo0"])
    data = read_wrdata(os.path.join(d, "model_dc.txt"), "idx", ["vt", "vb", "vo"])
    t, b, v = data["vt"] - op["vt0"], data["vb"] - op["vb0"], data["vo"] - op["vo0"]
    n = int(round(DC_SPAN / DC_STEP))
    if len(t) != (2 * n + 1) ** 2:
        raise InputError(f"{data.path}: {len(t)} points, the sweep has {(2 * n + 1) ** 2}")
    # the grid's centre must be smooth (a garbled or noisy sweep fails here)
    sel = np.abs(t) + np.abs(b) <= DC_MIN_SPAN + 1e-9
    fit_transfer(t[sel], b[sel], v[sel], DC_DEGREE, DC_FIT_TOL * DC_MIN_SPAN)
    return {"t": t.tolist(), "b": b.tolist(), "v": v.tolist()}


def read_cv(d):
    """The capacitances among a gate and outp against the gate's offset (port runs at
    CV_OFFSETS, each admittance fitted g + jwC; the other ports AC-shorted), as polynomials
    in the offset (fit_cv): {"t": .., "b": ..}, each {"v0", "coef": C_gg (gate to ground),
    "coef_o": C_go (into the gate per volt at outp, < 0), "coef_og": C_og (into outp per volt
    at the gate: the transconductance's quadrature part), "coef_oo": C_oo (outp's own)}."""
    out = {}
    for name, (_, port) in CV_GATES.items():
        vs = []
        cols = {"coef": [], "coef_o": [], "coef_og": [], "coef_oo": []}
        for k in range(len(CV_OFFSETS)):
            vs.append(read_params(os.path.join(d, f"model_cv_{name}_{k}_op.txt"), ["v"])["v"])
            for fname, pairs in ((f"model_cv_{name}_{k}.txt", (("coef", port), ("coef_og", "outp"))),
                                 (f"model_cvo_{name}_{k}.txt", (("coef_o", port), ("coef_oo", "outp")))):
                data = read_wrdata(os.path.join(d, fname), "frequency", ["v_drv", f"i_{port}", "i_outp"], True)
                for key, q in pairs:
                    cols[key].append(fit_g_c(data.scale, data[f"i_{q}"] / data["v_drv"])[1])
        cv = {}
        for key, cs in cols.items():
            sign = -1.0 if np.median(cs) < 0 else 1.0  # fit_cv takes positive capacitances
            fit = fit_cv(vs, [sign * c for c in cs])
            cv["v0"] = fit["v0"]
            cv[key] = [sign * c for c in fit["coef"]]
        out[name] = cv
    return out


def fit_cv(v, c, degree=CV_DEGREE):
    """C(v) of a gate from its values at DC levels v (V): the polynomial in the offset from
    the level nearest the middle of the list (the bias), numpy.polyfit order. Error: fewer
    points than degree + 2, levels that repeat, or a capacitance that is not positive."""
    v = np.asarray(v, dtype=float)
    c = np.asarray(c, dtype=float)
    if len(v) != len(c) or len(v) < degree + 2:
        raise MeasureError(f"{len(v)} capacitance points for degree {degree}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(c))) or np.any(c <= 0):
        raise MeasureError("a gate capacitance is not finite and positive")
    if len(np.unique(np.round(v, 9))) != len(v):
        raise MeasureError("the offsets repeat")
    v0 = v[len(v) // 2]
    return {"v0": float(v0), "coef": np.polyfit(v - v0, c, degree).tolist()}


def loop_integral(c, v):
    """Integral of c dv along periodic samples (whole periods): the current-like integrand
    c*dv/dn by the spectral derivative, integrated back spectrally without its mean. Where c
    and v trace a loop, that mean (a net charge each period, a DC current no capacitor
    carries) is dropped; the result is periodic and of zero mean."""
    n = len(v)
    k = 2j * np.pi * np.fft.rfftfreq(n)
    dv = np.fft.irfft(np.fft.rfft(v) * k, n=n)
    spec = np.fft.rfft(c * dv)
    spec[0] = 0.0
    spec[1:] /= k[1:]
    return np.fft.irfft(spec, n=n)


def charge_nl(cv, x, v_o=None):
    """The nonlinear part of a gate's charge along a waveform (samples of whole periods):
    the integral of C_gg(u) - C_gg(0) from 0 to x, plus, with v_o, the integral of
    (C_go(x) - C_go(0)) dv_o along the samples."""
    coef = np.asarray(cv["coef"], dtype=float)
    q = np.polyval(np.polyint(coef), x) - np.polyval(coef, 0.0) * x
    if v_o is not None:
        co = np.asarray(cv["coef_o"], dtype=float)
        q = q + loop_integral(np.polyval(co, x) - np.polyval(co, 0.0), v_o)
    return q


def output_charge_nl(p: Params, t, b, v_o):
    """The nonlinear part of outp's charge along a waveform: C_oo taken as C_oo(0) plus its
    change with each gate's offset, and each gate's C_og against its own offset:
    integral of (C_oo(t, b) - C_oo(0)) dv_o + (C_og(b) - C_og(0)) db + (C_og(t) - C_og(0)) dt."""
    q = np.zeros_like(v_o)
    c_oo = np.zeros_like(v_o)
    for name, x in (("t", t), ("b", b)):
        cv = p.cv[name]
        coo = np.asarray(cv["coef_oo"], dtype=float)
        c_oo += np.polyval(coo, x) - np.polyval(coo, 0.0)
        cog = np.asarray(cv["coef_og"], dtype=float)
        q += loop_integral(np.polyval(cog, x) - np.polyval(cog, 0.0), x)
    return q + loop_integral(c_oo, v_o)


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
    # the high-pass bench reads the differential paths alone
    more = dict(transfer=read_transfer(d), cv=read_cv(d), bias=read_bias(d, top, bus)) if whole else {}
    return Params(corner=corner, vdd=vdd, temp_c=temp_c, top=top, bus=bus, cp=cp, core=core, ihalf=ihalf, **more)


# figures


class Figures:
    def __init__(self):
        self.values = {}
        self.errors = []

    def add(self, name, fn):
        try:
            val = fn()
            val = None if val is None else float(val)
        except (MeasureError, InputError, ModelError, ZeroDivisionError, ValueError) as exc:
            self.errors.append(f"{name}: {exc}")
            return None
        if val is None:
            return None
        if not math.isfinite(val):
            self.errors.append(f"{name}: not a finite number ({val})")
            return None
        self.values[name] = val
        return val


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
        print(f"rsb.model: {e}", file=sys.stderr)
    return 1 if figs.errors else 0


def highpass():
    """The command bench model_hp: the core's and rsb_input's port runs without the C-V and bias
    node runs, and the model's high-pass corners from them."""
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
            print(f"rsb.model: {exc}", file=sys.stderr)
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
            print(f"rsb.model: {e}", file=sys.stderr)
        return 1 if figs.errors else 0
    print("usage: python3 -m rsb.model bench | highpass | params RUN_DIR", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
