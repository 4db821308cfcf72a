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
bus's feed-forward (Cgd) and Y_bb the bus's own admittance. Each sense line of rail 0 (EMF e
behind Rs = 50 ohm, with its own capacitance Cp) drives two paths of rail 0's rsb_input, one
top gate and one bus, each a coupling capacitor Cc, a bias resistor Rb to its bias node and a
series Rg, then one selector of rsb_mux to the core's gate: Ron between C_in on the network's
side and C_out on the core's (the idle rail's off selector and the wiring included). The top
paths' Rb return to vbt (the replica loop's OTA output), the bus paths' to vbb (the bias
block's diode-connected mirror node and its decoupling); neither is an AC ground. Each node
carries the paths of both lines, so with its own impedance Z_own(f) (the node without rail 0's
paths, rail 1's idle network included)

    Z_b = 0 in differential mode (the two lines' currents into the node cancel),
    Z_b = 2*Z_own(f) in common mode (both push one current into it)

    Y_c = s*C_out + Y_g,   Y_p = s*(Cw + C_in) + Y_c / (1 + Ron*Y_c)
    Z_rest = (Rb + Z_b) || (Rg + 1/Y_p),   Z_path = 1/(s*Cc) + Z_rest
    v_line = e / (1 + Rs * (s*Cp + 1/Z_path_top + 1/Z_path_bus))
    v_gate = v_line * (Z_rest / Z_path) * 1 / (1 + Rg * Y_p) * 1 / (1 + Ron * Y_c)

Y_g is the core gate's admittance with its Miller share at the half's gain A: the top gate
s*(C_tt + C_to*A) (C_to = -Cgs: the follower bootstraps its Cgs), the bus Y_bb + s*Cgd*A. Cw
is rsb_input's wiring at its gate port. In band this is the coupling divider
Cc/(Cc + C_gate + Cw + C_in + C_out); above it, the output pole G/(C_out + C_L), the bus and
gate poles ((Rs + Rg + Ron) against the gate's, wiring's and selector's capacitance in series
with Cc) and the switches' pole; below it each path's high-pass corner,
Rb*(Cc + C_gate + Cw + C_in + C_out). The differential gain (balanced drive, Z_b = 0) is
H = [(gm1 + s*C_ft)*T_top + Y_ob*T_bus] / (G + s*(C_out + C_L)), T the paths' v_gate/e.

Each path is read as a T of Cc, Rb and Rg with both bias nodes held at AC ground, each
selector as a pi of C_in, Ron and C_out from its two-port runs at its operating point, and
each node's Z_own with the other node and rsb_input's ports held, its paths' share checked
against the T's. Not in the model: the node's own voltage acting on the core (the idle
segments' gates, the replica), the coupling of vbb into vbt through the replica loop, and the
selectors' Ron against the signal's level.

CMRR: a common-mode EMF gives each half (gm1*T_top - k*gm2*T_bus)/G (T in common mode, the
bias nodes in series with Rb); the halves differ only by mismatch, and since the top and the
bottom of a half carry one current, a threshold mismatch moves both transconductances alike
(square law) and the ratio k*gm2/gm1 moves with the devices' beta mismatch alone. Assumed,
from the kit's mismatch figures (per instance: mobility 0.5 %*um/sqrt(W*L), length 2 nm):
sigma(d(gm2/gm1)/(gm2/gm1)) = 1/2 * sqrt(sb_top^2 + sb_bot^2), sb of a group =
sqrt(mob^2 + (2 nm/L)^2)/sqrt(units).

Distortion: one half's DC transfer v_o = f(v_t, v_b, i_o), i_o a current into outp, from DC
sweeps of both gates at no current (a 2-D polynomial over the region the drive reaches) and at
four current levels (the change quadratic in i_o, its two coefficients 2-D polynomials over
the same region). The gates are driven by the linear network above at the tone's frequency
(a single-line drive e on inp is e/2 in differential and e/2 in common mode, each through its
own T), corrected by the gates' capacitance against their level in the coupling dividers.
Each half's output is then solved over one period,

    v_o = f(v_t, v_b, i_o)
    i_o = -(C_out + C_L + dC_oo)*dv_o/dt + C_ft*dv_t/dt + C_fb*dv_b/dt - dQ_og/dt

by Newton steps, dC_oo and Q_og being outp's nonlinear charge against the gates' levels. C_fb
holds the bus's Cgd and the delay of its transconductance (the bottom devices' own and the
switched segments' behind their switches, which dominates at the slow corners), and Q_og its
change with the bus's level. The capacitances against level come from port runs at DC
offsets of each gate, fitted over the offsets the drive reaches. With f linear in i_o at
slope 1/G the solve is the output pole G/(G + s*(C_out + C_L)). Balanced drive cancels the
even orders between matched halves, so the model's balanced HD2 is zero. Not in the model:
the output current in the gates' charge balance (it takes the output at no current), the
switches' pole beyond its delay, the bias nodes' response to the signal, and the selectors' Ron
against the signal's level.

Noise at 10 MHz, input-referred (per half, differential = 2 halves, over the gain squared):
drain noise 4kT*gamma*(gm1 + gm2_all) (gamma = 2/3; every bottom unit makes noise, on the bus
or not), 4kT*(Rg + Ron) of Rg and the selector at the gate, Rb's 4kT*Rb at the gate through
Rb*Cc (|1/(1 + s*Rb*Cc)|), each referred through its own path's gain; the 50 ohm sources'
4kT*50 each, apart. Not in it: the gain-code switches' channels, the bias nodes.
"""

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np

from . import measure as m
from .measure import MeasureError

# the circuit around the core
RS = 50.0  # ohm, source resistance per side
C_LOAD = 1e-12  # F, the ADC per side
F_REF = 10e6  # Hz, gains, CMRR, noise and THD
OUT_VPP = 0.4  # V, differential peak-to-peak output of the THD figures
DROP_DB = 3.0
CODES = (0, 1, 2, 3)
K_B = 1.380649e-23
GAMMA = 2.0 / 3.0  # channel noise factor taken for the core's devices

# the kit's mismatch figures (per instance)
MOB_PCT_UM = 0.5  # % * um / sqrt(W*L), mobility
DL_NM = 2.0  # nm of length, per instance
# the core's unit devices (ip/rsb_core.sp): W, L in um, units a half
TOP_UNIT = (3.76, 0.25, 6)
BOT_UNIT = (5.5, 0.5, 22)

# the bias nodes; each path's T must hold within T_TOL at these frequencies
BIAS_PORTS = ("vbt", "vbb")
T_CHECK_F = (3e6, 30e6)  # Hz
T_TOL = 0.05
# Rb is read and checked at the bottom of the band instead. Above about 10 MHz its branch
# carries under 1/(w*Rb*Cc) of the path's current, and the top Rb's own distributed
# capacitance then reads it 6% low at 30 MHz.
F_RB = 1e6  # Hz
RB_CHECK_F = (3e6,)  # Hz

# DC transfer of half A: both gates offset from their bias over a square of +-DC_SPAN; a drive's
# polynomial is fitted over the diamond |t| + |b| it reaches, with a margin (0.8 Vppd out with
# the whole EMF on one line takes a gate 0.21 V from its bias at 200 MHz, tt)
DC_SPAN = 0.25
DC_DEGREE = 9
DC_FIT_TOL = 2e-3  # largest RMS misfit of the polynomial, relative to its region's span
DC_MIN_SPAN = 0.1  # V, the smallest region a drive's polynomial is fitted over
DC_MARGIN = 1.2  # the region: this times the drive's largest |t| + |b| ...
DC_MIN_MARGIN = 1.1  # ... and never less than this where the sweep's edge cuts it
NL_ITER = 8  # fixed-point steps of the gates' charge balance

# the gates' C-V polynomials, fitted over the offsets the drive reaches
CV_DEGREE = 4
CV_MIN_SPAN = 0.1  # V

# the output's solve
SOLVE_SPP = 64  # samples a period: harmonics to the 31st, and small dense Newton steps
NEWTON_STEPS = 30
NEWTON_TOL = 1e-9  # V, the last step
I_FIT_TOL = 0.01  # RMS misfit of the quadratic in the output current, relative to its largest change
# The output current may reach 4 times the largest level of the sweeps, which stay small so
# that the half can sink them (rsb.ports.I_LEVELS). Single-line THD at 10 to 100 MHz moved by
# less than 0.2 dB between a quadratic read at +-40 uA and one read at +-50 uA.
I_REACH = 4.0


class ModelError(RuntimeError):
    """A simulation failed or a parameter could not be measured."""


# rsb_input's paths and the bias nodes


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


@dataclass
class Selector:
    """One rail selector of rsb_mux as a path passes it: the on switch's Ron between rail 0's
    side (c_in, the on devices' own capacitance there) and the core's (c_out, the on devices',
    the idle rail's off switch's and the wiring's)."""

    ron: float
    c_in: float
    c_out: float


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


# the half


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
    sel_top: Selector
    sel_bus: Selector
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
            sel_top=Selector(**d["sel_top"]),
            sel_bus=Selector(**d["sel_bus"]),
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


# the network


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
    """(T_top, T_bus): core gate voltage over the line's EMF for each path, at frequencies f,
    in differential ("dm": EMFs +e and -e on the lines) or common mode ("cm": e on both)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    zb_t, zb_b = bias_series(p, f, mode)
    k = p.core[code]
    a = gain_lf(k)
    _, y_bb = bus_admittances(k, s)
    y_gt = s * (k.c_tt + k.c_to * a - k.c_tb)
    y_gb = y_bb + s * (-k.c_bo * a - k.c_bt)

    def one(path, sel, y_g, zb):
        y_c = s * sel.c_out + y_g
        z_port = 1 / (s * (path.cw + sel.c_in) + y_c / (1 + sel.ron * y_c))
        z_rest = 1 / (1 / (path.rb + zb) + 1 / (path.rg + z_port))
        z_path = 1 / (s * path.cc) + z_rest
        return (z_rest / z_path) * z_port / (path.rg + z_port) / (1 + sel.ron * y_c), z_path

    t_top, zp_t = one(p.top, p.sel_top, y_gt, zb_t)
    t_bus, zp_b = one(p.bus, p.sel_bus, y_gb, zb_b)
    v_line = 1 / (1 + RS * (s * p.cp + 1 / zp_t + 1 / zp_b))
    return v_line * t_top, v_line * t_bus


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
    top gate ((Rs + Rg + Ron) against the gate's, wiring's and selector's capacitance in series
    with Cc)."""
    k = p.core[code]
    c_top, c_bus = gate_caps(k)

    def series(a, b):
        return a * b / (a + b)

    def gate(path, sel, c_gate):
        c = series(path.cc, c_gate + path.cw + sel.c_in + sel.c_out)
        return 1 / (2 * math.pi * (RS + path.rg + sel.ron) * abs(c))

    f_out = k.g / (2 * math.pi * (k.c_out + C_LOAD))
    # (the switches' pole, 1/(2*pi*tau_sw), is printed apart: par_f_switch_c3_ghz)
    return f_out / 1e6, gate(p.bus, p.sel_bus, c_bus) / 1e6, gate(p.top, p.sel_top, c_top) / 1e6


def gain_db(p: Params, code):
    return m.gain_at(*_curve(p, code), F_REF)[1]


def _curve(p: Params, code):
    f = sweep_f()
    return f, response(p, code, f)


def bandwidth_mhz(p: Params, code=3):
    return m.upper_edge(*_curve(p, code), F_REF, DROP_DB) / 1e6


def highpass_khz(p: Params, code):
    return m.lower_edge(*_curve(p, code), F_REF, DROP_DB) / 1e3


# mismatch and CMRR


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


# noise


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
    top = ft * (p.top.rg + p.sel_top.ron) + ft * p.top.rb / (1 + (w * p.top.rb * p.top.cc) ** 2)
    bus = ft * (p.bus.rg + p.sel_bus.ron) + ft * p.bus.rb / (1 + (w * p.bus.rb * p.bus.cc) ** 2)
    # drain noise of the half's devices, every bottom unit (k*gm2 at code 3), A^2/Hz
    idev = ft * GAMMA * (k.gm1 + k3.kgm2)
    half_out = (k.gm1 * t_top) ** 2 * top / t_top**2 + (k.kgm2 * t_bus) ** 2 * bus / t_bus**2 + idev
    half_out /= k.g**2
    gain = abs(response(p, code, np.array([f0]))[0])
    e2 = 2 * half_out / gain**2
    if sources:
        e2 += 2 * ft * RS
    return math.sqrt(e2) * 1e9


# distortion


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


def fit_cv(x, c, degree=CV_DEGREE):
    """C(x) of a gate against its offset x from the bias (V) as a polynomial, numpy.polyfit
    order. Error: fewer points than degree + 1, offsets that repeat, or NaN."""
    x = np.asarray(x, dtype=float)
    c = np.asarray(c, dtype=float)
    if len(x) != len(c) or len(x) < degree + 1:
        raise MeasureError(f"{len(x)} capacitance points for degree {degree}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(c))):
        raise MeasureError("a capacitance is not finite")
    if len(np.unique(np.round(x, 9))) != len(x):
        raise MeasureError("the offsets repeat")
    return np.polyfit(x, c, degree).tolist()


def charge_polys(p: Params, reach):
    """Each gate's C_gg, C_go, C_og and C_oo against its offset, fitted (degree CV_DEGREE)
    over the C-V runs' offsets within span = DC_MARGIN * reach (at least CV_MIN_SPAN): the
    region the drive reaches. At ss_cold the bus's C_og (the switched segments' delayed
    transconductance) grows from -0.23 to -1.9 pF between offsets of -0.05 and +0.1 V, which a
    cubic over the whole +-0.2 V misses by 0.5 pF at -0.1 V. Returns {gate: {key: coef}}."""
    if not p.cv:
        raise ModelError("no gate capacitance against offset in the parameters")
    span = max(DC_MARGIN * reach, CV_MIN_SPAN)
    out = {}
    for name, table in p.cv.items():
        x = np.asarray(table["x"], dtype=float)
        if span > np.max(np.abs(x)) * DC_MARGIN + 1e-9:
            raise ModelError(f"the drive reaches {reach:.3g} V, beyond the C-V runs' {np.max(np.abs(x)):.3g} V")
        sel = np.abs(x) <= span + 1e-9
        out[name] = {key: fit_cv(x[sel], np.asarray(table[key])[sel]) for key in ("gg", "go", "og", "oo")}
    return out


def _change(coef, x):
    """A fitted capacitance's change from the bias along x."""
    return np.polyval(coef, x) - np.polyval(coef, 0.0)


def charge_nl(cv, x, v_o=None):
    """The nonlinear part of a gate's charge along a waveform (samples of whole periods):
    the integral of C_gg(u) - C_gg(0) from 0 to x, plus, with v_o, the integral of
    (C_go(x) - C_go(0)) dv_o along the samples. cv: the gate's fitted polynomials."""
    coef = np.asarray(cv["gg"], dtype=float)
    q = np.polyval(np.polyint(coef), x) - np.polyval(coef, 0.0) * x
    if v_o is not None:
        q = q + loop_integral(_change(cv["go"], x), v_o)
    return q


def output_charge(cv, t, b):
    """outp's nonlinear charge along a waveform: C_oo's change with the gates' offsets (F at
    each sample) and the charge of each gate's C_og against its own offset, the integral of
    (C_og(x) - C_og(0)) dx. Returns (dC_oo, Q_og)."""
    c_oo = np.zeros_like(t)
    q_og = np.zeros_like(t)
    for name, x in (("t", t), ("b", b)):
        c_oo += _change(cv[name]["oo"], x)
        q_og += loop_integral(_change(cv[name]["og"], x), x)
    return c_oo, q_og


def _slopes(poly):
    """d(poly)/dt and d(poly)/db at the bias, by central differences of 1 mV."""
    h = 1e-3
    gt = (poly(h, 0.0) - poly(-h, 0.0)) / (2 * h)
    gb = (poly(0.0, h) - poly(0.0, -h)) / (2 * h)
    return float(gt), float(gb)


def gate_charge_balance(p: Params, poly, cv, t_lin, b_lin, n_iter=NL_ITER):
    """The gates' waves with their nonlinear charge: on each path's series node, in band,

        Cc*(v_line - x) = Q(x, v_o) + (Cw + C_in + C_out)*x,   dQ = C_gg(x)*dx + C_go(x)*dv_o

    with C_gg and C_go against the gate's level from port runs at offsets (C_go < 0: the
    gate-drain capacitance, nonlinear as the bottom nears triode at the output's low peak).
    Against the linear network's x_lin (which holds C_gg(0) and C_go(0)), x = x_lin + d with

        d = -[Q_nl + C_go(0)*(v_o - v_o_lin)] / (Cc + C_gg(0) + Cw + C_in + C_out),
        Q_nl = integral of (C_gg(x) - C_gg(0)) dx + integral of (C_go(x) - C_go(0)) dv_o

    along the waveform, v_o = poly(t, b) (the output at no output current), v_o_lin its
    linear part at the bias; d loses its mean (Cc carries no DC; Rb holds the gate's mean at
    its bias). Fixed-point steps. Returns (t, b)."""
    gt, gb = _slopes(poly)
    v_lin = gt * t_lin + gb * b_lin
    t, b = t_lin.copy(), b_lin.copy()
    for _ in range(n_iter):
        v_o = poly(t, b)
        dv = v_o - v_lin
        dt = -(charge_nl(cv["t"], t, v_o) + np.polyval(cv["t"]["go"], 0.0) * dv) / (
            p.top.cc + np.polyval(cv["t"]["gg"], 0.0) + p.top.cw + p.sel_top.c_in + p.sel_top.c_out)
        db = -(charge_nl(cv["b"], b, v_o) + np.polyval(cv["b"]["go"], 0.0) * dv) / (
            p.bus.cc + np.polyval(cv["b"]["gg"], 0.0) + p.bus.cw + p.sel_bus.c_in + p.sel_bus.c_out)
        t = t_lin + dt - np.mean(dt)
        b = b_lin + db - np.mean(db)
    return t, b


class OutputTransfer:
    """The half's DC transfer with a current i into outp, quadratic in i:
    v(t, b, i) = f(t, b) + r1(t, b)*i + r2(t, b)*i^2."""

    def __init__(self, f, r1, r2):
        self.f, self.r1, self.r2 = f, r1, r2

    def __call__(self, t, b, i):
        return self.f(t, b) + (self.r1(t, b) + self.r2(t, b) * i) * i

    def slope(self, t, b, i):
        """dv/di."""
        return self.r1(t, b) + 2 * self.r2(t, b) * i


def output_transfer(p: Params, poly, span):
    """The half's transfer with output current from the DC sweeps at the current levels
    (Params.transfer["current"]: each level's grid, a centred part of the grid at no current
    with its step): at each grid point with |t| + |b| <= span, the changes from no current
    are fitted as r1*i + r2*i^2 over the levels (least squares, RMS misfit at most I_FIT_TOL
    of the largest change), then r1 and r2 as polynomials like the transfer itself. Error: no
    such sweeps, a drive beyond their square, a misfit."""
    levels = p.transfer.get("current") if p.transfer else None
    if not levels:
        raise ModelError("no DC transfer with output current in the parameters")
    v0 = np.asarray(p.transfer["v"], dtype=float)
    n = int(round(math.sqrt(len(v0))))
    rows = []
    for level in levels:
        t, b, v = (np.asarray(level[k], dtype=float) for k in ("t", "b", "v"))
        m_side = int(round(math.sqrt(len(v))))
        if m_side**2 != len(v) or n**2 != len(v0) or m_side > n or (n - m_side) % 2:
            raise ModelError("the output-current grid is not a centred part of the DC grid")
        rows.append((float(level["i"]), t, b, v))
    cut = (n - m_side) // 2
    v_base = v0.reshape(n, n)[cut:n - cut, cut:n - cut].ravel()
    t, b = rows[0][1], rows[0][2]
    if span > float(np.max(np.abs(t))) / DC_MIN_MARGIN + 1e-9:
        raise ModelError(f"the drive's region {span:.3g} V is beyond the output-current sweep's"
                         f" {float(np.max(np.abs(t))) / DC_MIN_MARGIN:.3g} V")
    sel = np.abs(t) + np.abs(b) <= span + 1e-9
    i = np.array([r[0] for r in rows])
    dv = np.array([r[3][sel] - v_base[sel] for r in rows])  # level x point
    a = np.stack([i, i**2], axis=1)
    coef, *_ = np.linalg.lstsq(a, dv, rcond=None)
    misfit = float(np.sqrt(np.mean((a @ coef - dv) ** 2))) / float(np.max(np.abs(dv)))
    if misfit > I_FIT_TOL:
        raise ModelError(f"the output current's effect is not quadratic over the levels (misfit {misfit:.3g})")
    # each coefficient's RMS misfit within I_FIT_TOL of the largest change at the largest level
    i_level = float(np.max(np.abs(i)))
    largest = float(np.max(np.abs(dv)))
    fits = [fit_transfer(t[sel], b[sel], c, DC_DEGREE, I_FIT_TOL * largest / i_level**power)[0]
            for power, c in ((1, coef[0]), (2, coef[1]))]
    return OutputTransfer(poly, *fits), i_level


def derivative_matrix(n, f0):
    """d/dt of n samples of one period of f0, spectrally, as an n x n matrix."""
    s = 2j * np.pi * np.fft.rfftfreq(n, 1.0 / (n * f0))
    if n % 2 == 0:
        s[-1] = 0.0  # the Nyquist bin has no real derivative
    return np.fft.irfft(np.fft.rfft(np.eye(n), axis=0) * s[:, None], n=n, axis=0)


def solve_output(k: Core, out, t, b, f0, cv=None, c_load=C_LOAD, i_max=None):
    """One half's output v over one period of f0 (n samples of t and b) with the current into
    outp that its capacitances and the gates' feed-forward make:

        v = out(t, b, i),   i = -(C_out + C_L + dC_oo(t, b))*dv/dt + C_ft*dt/dt + C_fb*db/dt - dQ_og/dt

    (dC_oo and Q_og, outp's nonlinear charge, from cv; none without it). i is linear in v, so
    Newton steps on v - out(t, b, i(v)) solve it; with out linear in i at slope 1/G this is
    the output pole G/(G + s*(C_out + C_L)) exactly. Error: no convergence within
    NEWTON_STEPS, or an |i| above i_max."""
    n = len(t)
    d = derivative_matrix(n, f0)
    drive = k.c_ft * (d @ t) + k.c_fb * (d @ b)
    c_oo = np.zeros(n)
    if cv is not None:
        c_oo, q_og = output_charge(cv, t, b)
        drive = drive - d @ q_og
    # the current's part in v; the nonlinear charge's mean is dropped, as loop_integral drops it
    centre = np.eye(n) - 1.0 / n
    lin = -(k.c_out + c_load) * d - centre @ (c_oo[:, None] * d)
    v = out(t, b, np.zeros(n))
    for _ in range(NEWTON_STEPS):
        i = lin @ v + drive
        resid = v - out(t, b, i)
        jac = np.eye(n) - out.slope(t, b, i)[:, None] * lin
        step = np.linalg.solve(jac, -resid)
        if not np.all(np.isfinite(step)):
            raise ModelError("the output's solve is not finite")
        v = v + step
        if float(np.max(np.abs(step))) < NEWTON_TOL:
            break
    else:
        raise ModelError(f"the output's solve did not converge in {NEWTON_STEPS} steps")
    i = lin @ v + drive
    if i_max is not None and float(np.max(np.abs(i))) > i_max:
        raise ModelError(f"the output current reaches {float(np.max(np.abs(i))) * 1e6:.3g} uA,"
                         f" beyond the {i_max * 1e6:.3g} uA the sweeps hold")
    return v


def distortion(p: Params, f0=F_REF, vout_pp=OUT_VPP, drive="bal", code=3, spp=SOLVE_SPP, charge=True):
    """(THD, HD2, HD3) in dBc of v(outp,outn) for a tone at f0 whose EMF is set from the
    linear gain for vout_pp differential peak-to-peak (as the thd bench sets it): the gate
    waves of the linear network over one period, corrected by the gates' nonlinear charge
    (charge=True), then each half's output solved with its output current (solve_output)
    through the DC transfer with output current, fitted over the region the gates reach."""
    k = p.core[code]
    e_pk = vout_pp / 2 / abs(response(p, code, np.array([f0]))[0])
    (ta, ba), (tb, bb) = gate_waves(p, code, f0, e_pk, drive, 1, spp)
    reach = float(max(np.max(np.abs(ta) + np.abs(ba)), np.max(np.abs(tb) + np.abs(bb))))
    poly, span = transfer_poly(p, reach)
    out, i_level = output_transfer(p, poly, span)
    cv = None
    if charge:
        cv = charge_polys(p, reach)
        ta, ba = gate_charge_balance(p, poly, cv, ta, ba)
        tb, bb = gate_charge_balance(p, poly, cv, tb, bb)
    i_max = I_REACH * i_level
    y = solve_output(k, out, ta, ba, f0, cv, i_max=i_max) - solve_output(k, out, tb, bb, f0, cv, i_max=i_max)
    return period_harmonics(y, f0)


def period_harmonics(y, f0):
    """harmonics_of for one period of samples (an even number, at most 256), brought
    spectrally to the 256 points a period that rsb.measure.thd_dbc reads exactly."""
    n = len(y)
    if n % 2 or n > 256:
        raise ValueError(f"{n} samples a period")
    spec = np.fft.rfft(np.asarray(y, dtype=float))
    fine = np.zeros(129, dtype=complex)
    fine[:n // 2] = spec[:n // 2]
    return harmonics_of(np.fft.irfft(fine, n=256) * (256 / n), f0, 1)
