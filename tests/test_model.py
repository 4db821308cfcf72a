import math
import os

import numpy as np
import pytest

from rsb import bench as B
from rsb import model as M
from rsb import ports as P
from rsb.measure import MeasureError
from rsb.wrdata import InputError

W = lambda f: 2 * math.pi * np.asarray(f, dtype=float)  # noqa: E731
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
THROUGH = M.Selector(ron=0.0, c_in=0.0, c_out=0.0)  # a selector that is a wire


# port admittances


def test_fit_g_c_recovers_conductance_and_capacitance():
    f = np.logspace(6, 9, 61)
    y = 4.7e-3 + 1j * W(f) * 180e-15
    g, c = P.fit_g_c(f, y)
    assert g == pytest.approx(4.7e-3, rel=1e-9)
    assert c == pytest.approx(180e-15, rel=1e-9)
    # a negative transconductance with its feed-forward capacitance keeps its signs
    g, c = P.fit_g_c(f, -(3.8e-3 + 1j * W(f) * 27e-15))
    assert g == pytest.approx(-3.8e-3, rel=1e-9)
    assert c == pytest.approx(-27e-15, rel=1e-9)


def test_fit_g_c_rejects_a_single_pole_rc_beyond_its_corner():
    # R in series with C: y = jwC/(1 + jwRC), corner 1/(2 pi R C) = 15.9 MHz, inside the band
    r, c = 1e3, 10e-12
    f = np.logspace(6, 9, 61)
    y = 1j * W(f) * c / (1 + 1j * W(f) * r * c)
    with pytest.raises(MeasureError):
        P.fit_g_c(f, y)
    # far below its corner (1.59 GHz) it is a capacitance, and the fit says so
    r = 10.0
    y = 1j * W(f) * c / (1 + 1j * W(f) * r * c)
    _, cfit = P.fit_g_c(f, y)
    assert cfit == pytest.approx(c, rel=0.01)


def test_fit_g_c_bad_input():
    f = np.logspace(6, 9, 61)
    y = 1e-3 + 1j * W(f) * 1e-13
    y[5] = np.nan
    with pytest.raises(MeasureError):
        P.fit_g_c(f, y)
    with pytest.raises(MeasureError):
        P.fit_g_c(np.logspace(9, 10, 5), np.ones(5))  # nothing in the band
    with pytest.raises(MeasureError):
        P.fit_g_c(f, np.zeros(61, dtype=complex))


def test_switch_pole_of_a_series_rc():
    # a segment gate of 560 fF behind a 90 ohm switch: tau = 50.4 ps (3.16 GHz)
    c, r = 560e-15, 90.0
    f = np.logspace(6, 9, 61)
    s = 1j * W(f)
    tau = P.switch_pole(f, s * c / (1 + s * r * c), c)
    assert tau == pytest.approx(r * c, rel=1e-9)
    # a plain capacitance has no loss: no pole to find
    with pytest.raises(MeasureError):
        P.switch_pole(f, s * c, c)
    # a loss that grows faster than one pole allows (two poles far apart) is refused
    y2 = s * c / 2 / (1 + s * 5e-12) + s * c / 2 / (1 + s * 400e-12)
    with pytest.raises(MeasureError):
        P.switch_pole(f, y2, c)


def test_bus_admittances_reduce_to_the_plain_ones_below_the_pole():
    k = M.Core(gm1=4e-3, c_ft=0.0, kgm2=6e-3, c_fb=200e-15, g=5e-3, c_out=0.0, c_tt=1e-18,
               c_to=0.0, c_tb=0.0, c_bb=800e-15, c_bo=0.0, c_bt=0.0, gm_seg=4.5e-3,
               c_seg=560e-15, tau_sw=50e-12)
    s = 2j * math.pi * 1e6
    y_ob, y_bb = M.bus_admittances(k, s)
    assert y_ob == pytest.approx(6e-3 - s * 200e-15, rel=1e-4)
    assert y_bb == pytest.approx(s * 800e-15, rel=1e-3)
    # at the pole the segments' share has lost 3 dB
    s = 1j / 50e-12
    y_ob, _ = M.bus_admittances(k, s)
    seg = y_ob - (1.5e-3 - s * (200e-15 - 4.5e-3 * 50e-12))
    assert abs(seg) == pytest.approx(4.5e-3 / math.sqrt(2), rel=1e-9)


def test_value_at_interpolates_and_checks():
    f = np.array([1e6, 1e7, 1e8])
    y = np.array([1 + 1j, 2 + 3j, 3 + 5j])
    assert M.value_at(f, y, 1e7) == pytest.approx(2 + 3j)
    assert M.value_at(f, y, math.sqrt(1e7 * 1e8)) == pytest.approx(2.5 + 4j)
    with pytest.raises(MeasureError):
        M.value_at(f, y, 2e8)
    with pytest.raises(MeasureError):
        M.value_at(f[::-1], y, 1e7)


# rsb_input's T network


def t_two_port(path, f):
    """y21 (gate shorted) and y22 (line shorted) of Cc - Rb - Rg with Cw at the gate."""
    s = 2j * math.pi * f
    z1, z2, z3 = 1 / (s * path.cc), path.rb, path.rg
    d = z1 * z2 + z2 * z3 + z3 * z1
    return -z2 / d, (z1 + z2) / d + s * path.cw


@pytest.mark.parametrize("f0", [1e6, 1e7, 1e8])
def test_t_network_recovers_the_path(f0):
    true = M.Path(cc=2.0e-12, rb=150e3, rg=200.0, cw=25e-15)
    got = M.t_network(f0, *t_two_port(true, f0))
    assert got.cc == pytest.approx(true.cc, rel=1e-6)
    assert got.rb == pytest.approx(true.rb, rel=1e-6)
    assert got.rg == pytest.approx(true.rg, rel=1e-6)
    assert got.cw == pytest.approx(true.cw, rel=1e-4)


def test_t_network_bus_path_and_bad_input():
    true = M.Path(cc=12.2e-12, rb=24.7e3, rg=25.0, cw=20e-15)
    got = M.t_network(1e7, *t_two_port(true, 1e7))
    assert got.rb * got.cc == pytest.approx(24.7e3 * 12.2e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        M.t_network(1e7, 0.0, 1e-3)
    # an inductive "path" is no coupling capacitor
    with pytest.raises(MeasureError):
        M.t_network(1e7, -1 / (1j * 2 * math.pi * 1e7 * 1e-6), 1e-3)


# bias nodes, not AC ground


def rc_node(r, c):
    """The own impedance of a bias node that is r in parallel with c."""
    return lambda f: r / (1 + 1j * W(f) * r * c)


def bias_run(path, z_own, f, n_paths=2):
    """A bias node's port run (node driven by 1 V, lines and gates shorted): the node's
    current and the summed currents into the paths' far ports (line through Cc, gate
    through Rg: the path's current splits between them and leaves the circuit there)."""
    s = 1j * W(f)
    z1, z3 = 1 / (s * path.cc), path.rg
    i_path = 1 / (path.rb + z1 * z3 / (z1 + z3))
    i_line = -i_path * z3 / (z1 + z3)
    i_gate = -i_path * z1 / (z1 + z3)
    i_node = 1 / z_own(f) + n_paths * i_path
    return np.ones_like(s), i_node, {"line": n_paths * i_line, "gate": n_paths * i_gate}


BUS_FAULT = M.Path(cc=12.2e-12, rb=2.5e3, rg=25.0, cw=20e-15)  # Rb a decade short
VBB = rc_node(1.8e3, 3.1e-12)  # a diode-connected mirror node with its decoupling


def test_bias_node_recovers_an_rc_node_behind_two_paths():
    f = np.logspace(4, 10, 121)
    v, i_node, far = bias_run(BUS_FAULT, VBB, f)
    z = M.bias_node(f, v, i_node, far["line"] + far["gate"], BUS_FAULT)
    assert np.allclose(z, VBB(f), rtol=1e-9)
    # a node that is only a resistance, behind the top paths
    top = M.Path(cc=2.0e-12, rb=150e3, rg=200.0, cw=25e-15)
    v, i_node, far = bias_run(top, lambda f: 4e3 + 0 * f, f)
    z = M.bias_node(f, v, i_node, far["line"] + far["gate"], top)
    assert np.allclose(z, 4e3, rtol=1e-9)


def test_the_t_of_a_free_node_is_rb_plus_the_node_and_of_a_held_one_rb():
    """The fault's symptom and its cure: with the bias node free, the path from its line
    (the other path on the node held at both ends) reads Z2 = Rb + Z_node(f), and the T's Rb
    moves with frequency; held, the T is Cc, Rb, Rg at every frequency."""
    p = BUS_FAULT
    rbs = []
    for f0 in (3e6, 1e7, 3e7):
        s = 2j * math.pi * f0
        z_other = p.rb + (1 / (s * p.cc)) * p.rg / (1 / (s * p.cc) + p.rg)
        z_node = 1 / (1 / VBB(f0) + 1 / z_other)
        free = M.Path(cc=p.cc, rb=p.rb + z_node, rg=p.rg, cw=p.cw)  # Z2 complex: t_two_port holds it
        rbs.append(M.t_network(f0, *t_two_port(free, f0)).rb)
        held = M.t_network(f0, *t_two_port(p, f0))
        assert held.rb == pytest.approx(p.rb, rel=1e-6)
        assert held.cc == pytest.approx(p.cc, rel=1e-6)
        assert held.rg == pytest.approx(p.rg, rel=1e-6)
    assert max(rbs) - min(rbs) > M.T_TOL * p.rb  # the free node fails the T's check


def test_bias_node_garbled_input_fails():
    f = np.logspace(4, 10, 121)
    v, i_node, far = bias_run(BUS_FAULT, VBB, f)
    # paths that are not those of the T (Rb read 30 % high)
    wrong = M.Path(cc=BUS_FAULT.cc, rb=1.3 * BUS_FAULT.rb, rg=BUS_FAULT.rg, cw=BUS_FAULT.cw)
    with pytest.raises(MeasureError):
        M.bias_node(f, v, i_node, far["line"] + far["gate"], wrong)
    # the gates' share lost (a column dropped)
    with pytest.raises(MeasureError):
        M.bias_node(f, v, i_node, far["line"], BUS_FAULT)
    bad = i_node.copy()
    bad[40] = np.nan
    with pytest.raises(MeasureError):
        M.bias_node(f, v, bad, far["line"] + far["gate"], BUS_FAULT)
    with pytest.raises(MeasureError):
        M.bias_node(f, v, i_node[:-1], far["line"] + far["gate"], BUS_FAULT)
    with pytest.raises(MeasureError):
        M.bias_node(f[::-1], v, i_node, far["line"] + far["gate"], BUS_FAULT)
    with pytest.raises(MeasureError):
        M.bias_node(f, 0 * v, i_node, far["line"] + far["gate"], BUS_FAULT)


def write_bias_runs(d, top, bus, z_vbt, z_vbb, f):
    for node, path, z in (("vbt", top, z_vbt), ("vbb", bus, z_vbb)):
        v, i_node, far = bias_run(path, z, f)
        ports = (node,) + P.BIAS_PATH_PORTS[node]
        # the lines take the line share, the gates the gate share (split between the two each)
        cur = {node: i_node}
        for q in P.BIAS_PATH_PORTS[node]:
            cur[q] = (far["line"] if q in ("inp", "inn") else far["gate"]) / 2
        write_port_run(os.path.join(d, f"model_bias_{node}.txt"), f, 1.0 + 0j, cur, ports)


def test_read_bias_on_synthetic_runs_and_a_missing_or_garbled_file(tmp_path):
    f = np.logspace(4, 10, 121)
    top = M.Path(cc=2.0e-12, rb=150e3, rg=200.0, cw=25e-15)
    vbt = lambda f: 120.0 + 1j * W(f) * 60e-6 / (1 + 1j * W(f) * 15e-9)  # noqa: E731
    write_bias_runs(tmp_path, top, BUS_FAULT, vbt, VBB, f)
    got = P.read_bias(str(tmp_path), top, BUS_FAULT)
    assert np.allclose(M.z_at(got["vbb"], f), VBB(f), rtol=1e-6)
    assert np.allclose(M.z_at(got["vbt"], f), vbt(f), rtol=1e-6)
    with pytest.raises(MeasureError):
        M.z_at(got["vbb"], [1e3])  # below the run
    # the T read elsewhere does not match the bias run's paths
    with pytest.raises(MeasureError):
        P.read_bias(str(tmp_path), top, M.Path(cc=12.2e-12, rb=24.7e3, rg=25.0, cw=20e-15))
    p = tmp_path / "model_bias_vbb.txt"
    text = p.read_text()
    p.write_text(text[: len(text) // 2])
    with pytest.raises(InputError):
        P.read_bias(str(tmp_path), top, BUS_FAULT)
    os.remove(p)
    with pytest.raises(InputError):
        P.read_bias(str(tmp_path), top, BUS_FAULT)


def test_bias_node_enters_common_mode_only():
    """Differential drive leaves the bias nodes at AC ground; common mode puts 2*Z_own in
    series with each Rb (both lines' paths push into the node)."""
    f = np.logspace(4, 9, 51)
    p = single_pole_params(cc=12.2e-12, rb=2.5e3, rg=25.0)
    k = M.Core(gm1=4e-3, c_ft=0.0, kgm2=6e-3, c_fb=0.0, g=5e-3, c_out=0.0, c_tt=50e-15,
               c_to=0.0, c_tb=0.0, c_bb=800e-15, c_bo=0.0, c_bt=0.0)
    p.core = {c: k for c in M.CODES}
    held = [x.copy() for x in M.path_transfers(p, 3, f, "dm")]
    # the table holds the checked frequencies: no interpolation in the comparison below
    ft = np.unique(np.concatenate([np.logspace(2, 11, 91), [3e6, 3e7, 3e8]]))
    p.bias = {"vbt": bias_table(700.0, ft), "vbb": bias_table(VBB, ft)}
    dm = M.path_transfers(p, 3, f, "dm")
    assert np.allclose(dm[0], held[0], rtol=1e-12) and np.allclose(dm[1], held[1], rtol=1e-12)
    # at each frequency the common mode is the held network with Rb + 2*Z_own: a flat 700
    # ohm node on the top paths, the RC node on the bus paths
    for f0 in (1e5, 3e6, 3e7, 3e8):
        pb = single_pole_params(cc=12.2e-12, rb=2.5e3, rg=25.0)
        pb.core = p.core
        # a complex Rb is outside Path's meaning but inside the equations: the same network
        pb.top = M.Path(cc=12.2e-12, rb=2.5e3 + 1400.0, rg=25.0, cw=0.0)
        pb.bus = M.Path(cc=12.2e-12, rb=2.5e3 + 2 * VBB(f0), rg=25.0, cw=0.0)
        want = M.path_transfers(pb, 3, np.array([f0]), "dm")
        got = M.path_transfers(p, 3, np.array([f0]), "cm")
        assert got[0][0] == pytest.approx(want[0][0], rel=1e-9)
        assert got[1][0] == pytest.approx(want[1][0], rel=1e-9)
    # and there the node matters: near the fault's corner it moves the bus path by percents
    d3 = M.path_transfers(p, 3, np.array([3e6]), "dm")[1][0]
    c3 = M.path_transfers(p, 3, np.array([3e6]), "cm")[1][0]
    assert abs(c3 - d3) > 0.05 * abs(d3)
    # the balanced response does not see the node; with no node in the parameters, the
    # common mode is an error and the differential mode is not
    h_node = M.response(p, 3, f)
    p.bias = {}
    assert np.allclose(M.response(p, 3, f), h_node, rtol=1e-12)
    with pytest.raises(M.ModelError):
        M.path_transfers(p, 3, f, "cm")


# rail selectors


def pi_runs(sel, f, bridge=0.0):
    """y11, y21, y12, y22 of a selector's pi (c_in, Ron, c_out), with a bridging capacitance
    across Ron."""
    s = 1j * W(f)
    y_s = 1 / sel.ron + s * bridge
    return s * sel.c_in + y_s, -y_s, -y_s, s * sel.c_out + y_s


def test_selector_pi_recovers_ron_and_both_sides():
    f = np.logspace(6, 9, 61)
    true = M.Selector(ron=43.0, c_in=240e-15, c_out=410e-15)
    got = P.selector_pi(f, *pi_runs(true, f), P.SEL_BAND, P.FIT_TOL, P.FIT_FLOOR)
    assert got.ron == pytest.approx(43.0, rel=1e-9)
    assert got.c_in == pytest.approx(240e-15, rel=1e-6)
    assert got.c_out == pytest.approx(410e-15, rel=1e-6)
    # the sides in the other order are read in the other order
    y11, y21, y12, y22 = pi_runs(true, f)
    got = P.selector_pi(f, y22, y21, y12, y11, P.SEL_BAND, P.FIT_TOL, P.FIT_FLOOR)
    assert got.c_in == pytest.approx(410e-15, rel=1e-6) and got.c_out == pytest.approx(240e-15, rel=1e-6)


def test_selector_pi_refuses_an_open_switch_and_garbled_runs():
    f = np.logspace(6, 9, 61)
    true = M.Selector(ron=43.0, c_in=240e-15, c_out=410e-15)
    y11, y21, y12, y22 = pi_runs(true, f)
    # an open selector: only its off capacitance bridges the sides
    s = 1j * W(f)
    with pytest.raises(MeasureError):
        P.selector_pi(f, s * 250e-15, -s * 5e-15, -s * 5e-15, s * 420e-15, P.SEL_BAND, P.FIT_TOL, P.FIT_FLOOR)
    # y12 is not y21 (a run of another two-port)
    with pytest.raises(MeasureError):
        P.selector_pi(f, y11, y21, 2 * y12, y22, P.SEL_BAND, P.FIT_TOL, P.FIT_FLOOR)
    # the core's side read as an inductance
    with pytest.raises(MeasureError):
        P.selector_pi(f, y11, y21, y12, -y22 - 2 * y21, P.SEL_BAND, P.FIT_TOL, P.FIT_FLOOR)
    bad = y11.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError):
        P.selector_pi(f, bad, y21, y12, y22, P.SEL_BAND, P.FIT_TOL, P.FIT_FLOOR)
    with pytest.raises(MeasureError):
        P.selector_pi(f, y11, y21, y12, y22, (2e9, 5e9), P.FIT_TOL, P.FIT_FLOOR)


def write_mux_runs(d, sels, f):
    for name, sel in sels.items():
        side, core = P.SELECTORS[name]
        y11, y21, y12, y22 = pi_runs(sel, f)
        write_port_run(os.path.join(d, f"model_mux_{side}.txt"), f, 1.0 + 0j, {side: y11, core: y21}, (side, core))
        write_port_run(os.path.join(d, f"model_mux_{core}.txt"), f, 1.0 + 0j, {side: y12, core: y22}, (side, core))


def test_read_mux_on_synthetic_runs_and_a_missing_file(tmp_path):
    f = np.logspace(6, 9, 61)
    sels = {"top": M.Selector(ron=310.0, c_in=18e-15, c_out=31e-15),
            "bus": M.Selector(ron=43.0, c_in=240e-15, c_out=410e-15)}
    write_mux_runs(tmp_path, sels, f)
    got = P.read_mux(str(tmp_path))
    for name, sel in sels.items():
        assert got[name].ron == pytest.approx(sel.ron, rel=1e-6)
        assert got[name].c_in == pytest.approx(sel.c_in, rel=1e-5)
        assert got[name].c_out == pytest.approx(sel.c_out, rel=1e-5)
    os.remove(tmp_path / "model_mux_gbbm.txt")
    with pytest.raises(InputError):
        P.read_mux(str(tmp_path))


def ladder(f, r1, c1, ron, c2):
    """v2/e of R1 into C1, then Ron into C2: 1/(1 + s*R1*(C1 + C2) + s*Ron*C2 + s^2*R1*Ron*C1*C2)."""
    s = 1j * W(f)
    return 1 / (1 + s * r1 * (c1 + c2) + s * ron * c2 + s**2 * r1 * ron * c1 * c2)


def test_the_selector_in_the_path_is_the_ladder_of_its_sides():
    """With coupling capacitors that pass everything, the top path is Rs + Rg into C_in, then
    Ron into C_out and the gate: a ladder whose answer changes when the sides swap."""
    f = np.logspace(7, 10, 31)
    p = single_pole_params(rg=100.0)
    k = p.core[3]
    p.core = {c: M.Core(**{**k.__dict__, "c_tt": 120e-15}) for c in M.CODES}
    p.sel_top = M.Selector(ron=60.0, c_in=50e-15, c_out=80e-15)
    got = M.path_transfers(p, 3, f)[0]
    assert np.allclose(got, ladder(f, M.RS + 100.0, 50e-15, 60.0, 200e-15), rtol=1e-4)
    p.sel_top = M.Selector(ron=60.0, c_in=80e-15, c_out=50e-15)
    assert not np.allclose(M.path_transfers(p, 3, f)[0], got, rtol=1e-2)
    # a plain Ron into the gate alone is one pole at (Rs + Rg + Ron)*C
    p.sel_top = M.Selector(ron=60.0, c_in=0.0, c_out=0.0)
    fc = 1 / (2 * math.pi * (M.RS + 160.0) * 120e-15)
    assert abs(M.path_transfers(p, 3, np.array([fc]))[0][0]) == pytest.approx(1 / math.sqrt(2), rel=1e-4)


# synthetic half, known poles


def bias_table(z, f=np.logspace(2, 11, 91)):
    """A bias node's Z_own table (Params.bias) of z(f) (a number: flat)."""
    zz = np.broadcast_to(z(f) if callable(z) else np.asarray(z, dtype=complex), f.shape)
    return {"f": f.tolist(), "re": np.real(zz).tolist(), "im": np.imag(zz).tolist()}


def single_pole_params(g=5e-3, c_out=250e-15, cc=1e-6, rb=1e9, rg=1e-3, z_bias=1e-3):
    """A half with no bus (k*gm2 = 0, gm1 = G: A = 1), no gate capacitance, coupling
    capacitors so large that the paths pass everything in band: H = 1/(1 + s*(C_out + C_L)/G).
    The bias nodes are z_bias each (1 mohm: AC ground)."""
    k = M.Core(gm1=g, c_ft=0.0, kgm2=0.0, c_fb=0.0, g=g, c_out=c_out, c_tt=1e-18, c_to=0.0,
               c_tb=0.0, c_bb=1e-18, c_bo=0.0, c_bt=0.0)
    path = M.Path(cc=cc, rb=rb, rg=rg, cw=0.0)
    return M.Params(corner="test", vdd=1.2, temp_c=27.0, top=path, bus=path, cp=0.0,
                    core={c: k for c in M.CODES}, ihalf=400e-6, sel_top=THROUGH, sel_bus=THROUGH,
                    bias={n: bias_table(z_bias) for n in M.BIAS_PORTS})


def test_bandwidth_of_a_single_pole_rc():
    p = single_pole_params()
    fc = 5e-3 / (2 * math.pi * (250e-15 + M.C_LOAD))  # 636.6 MHz
    assert M.bandwidth_mhz(p) == pytest.approx(fc / 1e6, rel=0.005)
    assert M.poles_mhz(p)[0] == pytest.approx(fc / 1e6, rel=1e-9)
    assert M.gain_db(p, 3) == pytest.approx(20 * math.log10(abs(1 / (1 + 1j * 1e7 / fc))), abs=1e-4)
    # twice the load capacitance halves the bandwidth
    p2 = single_pole_params(c_out=2 * (250e-15 + M.C_LOAD) - M.C_LOAD)
    assert M.bandwidth_mhz(p2) == pytest.approx(fc / 2e6, rel=0.005)


def test_highpass_of_a_single_rc():
    # Rb*Cc = 300 ns: corner 530.5 kHz; the gate and the line take nothing
    p = single_pole_params(cc=2e-12, rb=150e3, rg=1e-3)
    assert M.highpass_khz(p, 3) == pytest.approx(1 / (2 * math.pi * 300e-9) / 1e3, rel=0.01)


def test_highpass_figures_take_the_highest_code_and_need_no_bias_node():
    # Rb*Cc = 300 ns at every code: 530.5 kHz, without the bias nodes' impedance
    p = single_pole_params(cc=2e-12, rb=150e3, rg=1e-3)
    p.bias = {}
    figs = B.Figures()
    B.highpass_figures(p, figs)
    assert figs.errors == []
    assert figs.values["model_hp_khz"] == max(figs.values[f"model_hp_c{c}_khz"] for c in M.CODES)
    assert figs.values["model_hp_khz"] == pytest.approx(530.5, rel=0.01)


def test_the_highpass_runs_leave_out_the_cv_and_bias_node_runs():
    whole = P.ports_deck("h", "c") + P.input_deck("h", "c")
    part = P.ports_deck("h", "c", cv=False) + P.input_deck("h", "c", bias=False)
    assert "model_cv_" in whole and "model_bias_" in whole
    assert "model_cv_" not in part and "model_bias_" not in part
    assert all(f"model_core_c{c}_gta.txt" in part for c in M.CODES) and "model_input_gbbi.txt" in part
    assert all(f"model_mux_{q}.txt" in part for ends in P.SELECTORS.values() for q in ends)


def subckt_ports():
    """{name: number of ports} of every block in ip/."""
    out = {}
    for name in os.listdir(os.path.join(ROOT, "ip")):
        with open(os.path.join(ROOT, "ip", name)) as fh:
            for line in fh:
                if line.lower().startswith(".subckt"):
                    words = line.split()
                    out[words[1]] = len(words) - 2
    return out


def instances(lines):
    """(cell, number of nodes) of each subcircuit instance of rsb_* in deck lines."""
    out = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].startswith("rsb_"):
            out.append((words[-1], len(words) - 2))
    return out


def test_the_decks_wire_the_blocks_as_rsb_top_does():
    ports = subckt_ports()
    with open(os.path.join(ROOT, "ip", "rsb_top.sp")) as fh:
        top = sorted(cell for cell, _ in instances(fh))
    for lines in (P.blocks(), P.blocks(bias=True)):
        got = instances(lines)
        assert sorted(cell for cell, _ in got) == top
        for cell, n in got:
            assert n == ports[cell], cell
    # rail 1 idle behind 50 ohm a side at its own DC, sel held low
    text = "\n".join(P.blocks())
    assert "Rlp1 lp1 inp1 50" in text and "Rln1 0 inn1 50" in text and "Rsel sel 0 1k" in text
    for deck in (B.tr_ac_deck("h", "c", "t"), B.tr_noise_deck("h", "c", "t"), B.tr_thd_deck("h", "c", "t")):
        (cell, n), = instances(deck.split("\n"))
        assert cell == "rsb_top" and n == ports["rsb_top"]
        assert "Rsel sel 0 1k" in deck and "Ri1p emfp1 inp1 50" in deck


def test_gain_and_coupling_divider():
    # A = (gm1 + k*gm2)/G = 2; a bus capacitance of Cc/9 loses a tenth of the bus share
    g = 5e-3
    k = M.Core(gm1=4e-3, c_ft=0.0, kgm2=6e-3, c_fb=0.0, g=g, c_out=0.0, c_tt=1e-18, c_to=0.0,
               c_tb=0.0, c_bb=1e-12, c_bo=0.0, c_bt=0.0)
    big = M.Path(cc=1.0, rb=1e12, rg=1e-6, cw=0.0)
    bus = M.Path(cc=9e-12, rb=1e12, rg=1e-6, cw=0.0)
    p = M.Params(corner="test", vdd=1.2, temp_c=27.0, top=big, bus=bus, cp=0.0,
                 core={c: k for c in M.CODES}, ihalf=400e-6, sel_top=THROUGH, sel_bus=THROUGH)
    assert M.gain_lf(k) == pytest.approx(2.0)
    h = abs(M.response(p, 3, np.array([1e5]))[0])  # C_out = C_L only: far below the pole
    assert h == pytest.approx((4e-3 + 6e-3 * 0.9) / g, rel=1e-3)
    # the bus selector's capacitance on both sides joins the divider: 9/(9 + 1 + 0.4 + 0.6)
    p.sel_bus = M.Selector(ron=40.0, c_in=0.4e-12, c_out=0.6e-12)
    h = abs(M.response(p, 3, np.array([1e5]))[0])
    assert h == pytest.approx((4e-3 + 6e-3 * 9 / 11) / g, rel=1e-3)


# distortion of known polynomials


def test_period_harmonics_of_one_period():
    ph = period()
    y = np.sin(ph) + 0.01 * np.sin(2 * ph + 0.3) + 0.003 * np.cos(3 * ph)
    thd, hd2, hd3 = M.period_harmonics(y, 10e6)
    assert hd2 == pytest.approx(-40.0, abs=1e-6)
    assert hd3 == pytest.approx(20 * math.log10(0.003), abs=1e-6)
    with pytest.raises(ValueError):
        M.period_harmonics(y[:-1], 10e6)


def test_harmonics_of_a_sine_with_known_harmonics():
    n, periods = 256 * 8, 8
    ph = 2 * np.pi * periods * np.arange(n) / n
    y = np.sin(ph) + 0.01 * np.sin(2 * ph + 0.3) + 0.003 * np.cos(3 * ph)
    thd, hd2, hd3 = M.harmonics_of(y, 10e6, periods)
    assert hd2 == pytest.approx(-40.0, abs=1e-6)
    assert hd3 == pytest.approx(20 * math.log10(0.003), abs=1e-6)
    assert thd == pytest.approx(10 * math.log10(0.01**2 + 0.003**2), abs=1e-6)
    # a pure sine has no HD2: None, not a made-up number
    _, hd2, _ = M.harmonics_of(np.sin(ph) + 0.001 * np.sin(3 * ph), 10e6, periods)
    assert hd2 is None


# DC transfer of the synthetic half
G1, G2, A2, C2, A3, C3 = 0.8, 1.2, 0.3, -0.5, -0.4, 0.6


def f_known(t, b):
    return G1 * t - G2 * b + A2 * t**2 + C2 * b**2 + A3 * t**3 + C3 * b**3


def square(span, step=P.DC_STEP):
    """A DC sweep's square grid (the top gate inside, the bus outside), flattened."""
    x = np.arange(-span, span + step / 2, step)
    b, t = np.meshgrid(x, x, indexing="ij")
    return t.ravel(), b.ravel()


def known_grid(f=f_known, r1=lambda t, b: 1.0 + 0 * t, r2=lambda t, b: 0 * t):
    """The DC sweeps of a half whose transfer is f(t, b) + r1*i + r2*i^2: the square at no
    current and, at each current level, its centred part."""
    t, b = square(M.DC_SPAN)
    grid = {"t": t.tolist(), "b": b.tolist(), "v": f(t, b).tolist(), "current": []}
    t, b = square(P.DCI_SPAN)
    for i in P.I_LEVELS:
        v = f(t, b) + r1(t, b) * i + r2(t, b) * i**2
        grid["current"].append({"i": i, "t": t.tolist(), "b": b.tolist(), "v": v.tolist()})
    return grid


def cv_table(gg=1e-18, go=0.0, og=0.0, oo=0.0):
    """A gate's C-V table (Params.cv) at the runs' offsets; each entry a number or f(x)."""
    x = -np.sort(np.asarray(P.CV_OFFSETS))[::-1]

    def col(c):
        return (c(x) if callable(c) else c + 0 * x).tolist()

    return {"v0": 0.0, "x": x.tolist(), "gg": col(gg), "go": col(go), "og": col(og), "oo": col(oo)}


def test_fit_transfer_recovers_a_polynomial():
    g = known_grid()
    poly, rms = M.fit_transfer(g["t"], g["b"], g["v"], degree=5)
    assert rms < 1e-12
    x = np.linspace(-0.1, 0.1, 7)
    assert np.allclose(poly(x, -x / 2), f_known(x, -x / 2), atol=1e-12)
    with pytest.raises(MeasureError):
        M.fit_transfer(g["t"][:10], g["b"][:10], g["v"][:10], degree=5)  # too few points
    v = np.array(g["v"])
    v[3] = np.nan
    with pytest.raises(MeasureError):
        M.fit_transfer(g["t"], g["b"], v, degree=5)
    # a step is no polynomial: the misfit check fails it
    with pytest.raises(MeasureError):
        M.fit_transfer(g["t"], g["b"], np.sign(g["t"]) * 0.1, degree=5, tol=1e-3)


def distortion_params():
    p = single_pole_params(g=1.0, c_out=0.0)  # output pole far above the tone
    p.core = {c: M.Core(gm1=G1, c_ft=0.0, kgm2=G2, c_fb=0.0, g=1.0, c_out=0.0, c_tt=1e-18,
                        c_to=0.0, c_tb=0.0, c_bb=1e-18, c_bo=0.0, c_bt=0.0) for c in M.CODES}
    p.transfer = known_grid()
    p.cv = {k: cv_table() for k in ("t", "b")}
    return p


def expected_hd(x_pk, a1, a2, a3):
    """HD2, HD3 of a1*x + a2*x^2 + a3*x^3 for x = x_pk*sin: the fundamental is
    a1*X + 3/4*a3*X^3, the second a2*X^2/2, the third a3*X^3/4."""
    fund = a1 * x_pk + 0.75 * a3 * x_pk**3
    hd2 = None if a2 == 0 else 20 * math.log10(abs(a2) * x_pk**2 / 2 / fund)
    return hd2, 20 * math.log10(abs(a3) * x_pk**3 / 4 / fund)


def test_distortion_single_line_drive_known_hd2_hd3():
    # whole EMF on inp: out = f(x, 0) - f(0, x) = (G1+G2)x + (A2-C2)x^2 + (A3-C3)x^3
    p = distortion_params()
    x_pk = 0.2 / (G1 + G2)  # the EMF for 0.4 Vppd out from the linear gain
    hd2, hd3 = expected_hd(x_pk, G1 + G2, A2 - C2, A3 - C3)
    thd, got2, got3 = M.distortion(p, 10e6, 0.4, "se")
    assert got2 == pytest.approx(hd2, abs=0.02)
    assert got3 == pytest.approx(hd3, abs=0.02)
    assert thd == pytest.approx(10 * math.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10)), abs=0.02)


def test_distortion_balanced_drive_cancels_even_orders():
    # half the EMF on each line: out = (G1+G2)x + (A3-C3)/4 x^3, no second harmonic
    p = distortion_params()
    x_pk = 0.2 / (G1 + G2)
    _, hd3 = expected_hd(x_pk, G1 + G2, 0.0, (A3 - C3) / 4)
    thd, got2, got3 = M.distortion(p, 10e6, 0.4, "bal")
    assert got2 is None
    assert got3 == pytest.approx(hd3, abs=0.02)
    assert thd == pytest.approx(hd3, abs=0.02)


def test_distortion_out_of_the_swept_region_fails():
    p = distortion_params()
    with pytest.raises(M.ModelError):
        M.distortion(p, 10e6, 2.0, "se")  # the gate would leave the DC sweep


def test_fit_cv_and_charge():
    x = np.array([-0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2])
    c = 700e-15 + 1.3e-12 * x
    cv = {"gg": M.fit_cv(x, c, 1)}
    assert np.polyval(cv["gg"], 0.0) == pytest.approx(700e-15)
    # the charge of C(x) - C(0) is 1.3 pF/V * x^2 / 2
    assert M.charge_nl(cv, 0.1) == pytest.approx(1.3e-12 * 0.01 / 2, rel=1e-6)
    assert M.charge_nl(cv, -0.1) == pytest.approx(1.3e-12 * 0.01 / 2, rel=1e-6)
    with pytest.raises(MeasureError):
        M.fit_cv(x[:3], c[:3])
    bad = c.copy()
    bad[2] = np.nan
    with pytest.raises(MeasureError):
        M.fit_cv(x, bad)


def test_charge_polys_fit_the_region_the_drive_reaches():
    # C_og bends beyond +-0.1 V; a drive reaching 0.08 V reads its slope inside
    p = distortion_params()
    p.cv["b"] = cv_table(og=lambda x: -0.4e-12 - 5e-12 * x + 40e-12 * np.maximum(np.abs(x) - 0.1, 0) ** 2)
    got = M.charge_polys(p, 0.08)["b"]["og"]
    assert np.polyval(got, 0.05) == pytest.approx(-0.4e-12 - 5e-12 * 0.05, rel=1e-9)
    whole = M.charge_polys(p, 0.18)["b"]["og"]
    assert abs(np.polyval(whole, 0.05) - (-0.4e-12 - 5e-12 * 0.05)) > 1e-16
    with pytest.raises(M.ModelError):
        M.charge_polys(p, 0.3)  # beyond the runs' offsets


def test_gate_charge_balance_known_second_harmonic():
    # a bus of C(x) = C0 + c1*x behind Cc, nothing else nonlinear (the transfer is linear):
    # Cc*(v_line - x) = C0*x + c1*x^2/2, so x = a*v - c1/2*(a*v)^2/(Cc + C0), a = the linear
    # divider's share; for v = V*sin the gate's HD2 is c1/4 * a*V/(Cc + C0), its phase such
    # that the positive peak is compressed (C grows with x)
    p = distortion_params()
    p.core = {c: M.Core(gm1=0.0, c_ft=0.0, kgm2=1.0, c_fb=0.0, g=1.0, c_out=0.0, c_tt=1e-18,
                        c_to=0.0, c_tb=0.0, c_bb=1e-18, c_bo=0.0, c_bt=0.0) for c in M.CODES}
    p.transfer = known_grid(f=lambda t, b: -b)
    cc, c0, c1 = 12e-12, 0.8e-12, 1.3e-12
    p.bus = M.Path(cc=cc, rb=1e12, rg=1e-6, cw=0.0)
    p.cv["b"] = cv_table(gg=lambda x: c0 + c1 * x)
    poly, _ = M.transfer_poly(p, 0.1)
    cv = M.charge_polys(p, 0.1)
    n = 256 * 8
    ph = 2 * np.pi * 8 * np.arange(n) / n
    amp = 0.1
    b_lin = amp * np.sin(ph)
    _, bb = M.gate_charge_balance(p, poly, cv, np.zeros(n), b_lin)
    spec = np.fft.rfft(bb) * 2 / n
    hd2 = abs(spec[16]) / abs(spec[8])
    assert hd2 == pytest.approx(c1 / 4 * amp / (cc + c0), rel=0.02)
    # compressed at the positive peak: x(+peak) + x(-peak) < 0 about the mean
    k_pos, k_neg = n // 32, 3 * n // 32
    assert bb[k_pos] + bb[k_neg] - 2 * np.mean(bb) < 0


# output solve with load current


def plain_half(g=5e-3, c_out=200e-15, c_ft=0.0, c_fb=0.0):
    return M.Core(gm1=4e-3, c_ft=c_ft, kgm2=6e-3, c_fb=c_fb, g=g, c_out=c_out, c_tt=1e-18, c_to=0.0,
                  c_tb=0.0, c_bb=1e-18, c_bo=0.0, c_bt=0.0)


def period(n=M.SOLVE_SPP):
    return 2 * np.pi * np.arange(n) / n


def test_solve_output_of_a_linear_transfer_is_the_output_pole():
    # v = a*t - c*b + i/G: each harmonic of the gates passes G/(G + s*(C_out + C_L)) exactly,
    # with the feed-forward (C_ft*s*t + C_fb*s*b)/(G + s*(C_out + C_L)) beside it
    k = plain_half(c_ft=30e-15, c_fb=200e-15)
    a, c, f0 = 0.8, 1.2, 100e6
    out = M.OutputTransfer(lambda t, b: a * t - c * b, lambda t, b: 1 / k.g + 0 * t, lambda t, b: 0 * t)
    ph = period()
    t = 0.1 * np.sin(ph) + 0.01 * np.cos(3 * ph)
    b = -0.05 * np.sin(ph + 0.3) + 0.004 * np.sin(2 * ph)
    v = M.solve_output(k, out, t, b, f0)
    n = len(t)
    for h in (1, 2, 3):
        s = 2j * math.pi * h * f0
        want = ((a * k.g + s * k.c_ft) * np.fft.rfft(t)[h] + (-c * k.g + s * k.c_fb) * np.fft.rfft(b)[h]) / (
            k.g + s * (k.c_out + M.C_LOAD))
        assert np.fft.rfft(v)[h] == pytest.approx(want, rel=1e-9, abs=1e-12 * n)


def test_solve_output_of_a_quadratic_in_the_current_gives_its_hd2():
    # v = a*t + q*i^2 (no conductance: i = -C*dv/dt flows with no drop of its own): to first
    # order in q, i = -C*a*w*A*cos, so v gains q*(C*a*w*A)^2/2 at 2f, an HD2 of
    # q*C^2*a*w^2*A/2 against a*A
    k = plain_half(c_out=0.0)
    a, amp, f0, q = 1.0, 0.1, 100e6, 5e4
    w = 2 * math.pi * f0
    out = M.OutputTransfer(lambda t, b: a * t, lambda t, b: 0 * t, lambda t, b: q + 0 * t)
    ph = period()
    v = M.solve_output(k, out, amp * np.sin(ph), 0 * ph, f0)
    _, hd2, _ = M.period_harmonics(v, f0)
    want = 20 * math.log10(q * M.C_LOAD**2 * a * w**2 * amp / 2)
    assert hd2 == pytest.approx(want, abs=0.005)


def test_solve_output_bounds_and_errors(monkeypatch):
    k = plain_half()
    out = M.OutputTransfer(lambda t, b: t, lambda t, b: 1 / k.g + 2e3 * t, lambda t, b: 0 * t)
    ph = period()
    t = 0.1 * np.sin(ph)
    M.solve_output(k, out, t, 0 * t, 100e6)
    # the current the load draws (about 60 uA) is beyond a bound of 10 uA
    with pytest.raises(M.ModelError):
        M.solve_output(k, out, t, 0 * t, 100e6, i_max=10e-6)
    # one Newton step does not converge on a transfer that bends with t
    monkeypatch.setattr(M, "NEWTON_STEPS", 1)
    with pytest.raises(M.ModelError):
        M.solve_output(k, out, t, 0 * t, 100e6)


def test_output_transfer_recovers_r1_and_r2_and_refuses_a_cubic():
    r1 = lambda t, b: 190.0 - 900.0 * b + 300.0 * t  # noqa: E731
    r2 = lambda t, b: 2e5 + 1e6 * b  # noqa: E731
    p = distortion_params()
    p.transfer = known_grid(r1=r1, r2=r2)
    poly, span = M.transfer_poly(p, 0.1)
    out, i_level = M.output_transfer(p, poly, span)
    assert i_level == pytest.approx(max(abs(x) for x in P.I_LEVELS))
    x = np.linspace(-0.05, 0.05, 5)
    for i in (-30e-6, 10e-6, 120e-6):
        assert np.allclose(out(x, -x, i), f_known(x, -x) + r1(x, -x) * i + r2(x, -x) * i**2, rtol=1e-6, atol=1e-9)
    assert np.allclose(out.slope(x, -x, 1e-5), r1(x, -x) + 2 * r2(x, -x) * 1e-5, rtol=1e-6)
    # a drive beyond the output-current square
    with pytest.raises(M.ModelError):
        M.output_transfer(p, poly, 0.2)
    # an effect of the current that is cubic is not the quadratic the solve takes
    for level in p.transfer["current"]:
        level["v"] = (np.asarray(level["v"]) + 1e11 * level["i"] ** 3).tolist()
    with pytest.raises(M.ModelError):
        M.output_transfer(p, poly, span)
    # parameters without the sweeps with current
    del p.transfer["current"]
    with pytest.raises(M.ModelError):
        M.output_transfer(p, poly, span)


def test_loop_integral():
    n = 512
    ph = 2 * np.pi * np.arange(n) / n
    v = 0.1 * np.sin(ph)
    # the integral of 2*v dv is v^2, less its mean
    q = M.loop_integral(2 * v, v)
    assert np.allclose(q, v**2 - np.mean(v**2), atol=1e-12)
    # a loop (c in quadrature with v): cos(ph)*d(0.1*sin(ph)) = 0.1*cos^2(ph) dph, whose
    # net 0.1*pi a period is dropped, leaving 0.1*sin(2*ph)/4
    q = M.loop_integral(np.cos(ph), v)
    assert np.allclose(q, 0.1 * np.sin(2 * ph) / 4, atol=1e-12)


# CMRR and noise


def test_mismatch_sigma_from_the_kit_figures():
    top = math.hypot(0.5e-2 / math.sqrt(3.76 * 0.25), 2e-3 / 0.25) / math.sqrt(6)
    bot = math.hypot(0.5e-2 / math.sqrt(5.5 * 0.5), 2e-3 / 0.5) / math.sqrt(22)
    assert M.mismatch_sigma() == pytest.approx(0.5 * math.hypot(top, bot), rel=1e-12)
    assert 0.0015 < M.mismatch_sigma() < 0.0025


def test_cmrr_from_the_gm_ratio_error():
    p = distortion_params()
    h = G1 + G2  # |H| in band (G = 1)
    d_acm = G2 * math.sqrt(2) * M.mismatch_sigma()
    assert M.cmrr_db(p, 1.0) == pytest.approx(20 * math.log10(h / d_acm), abs=0.01)
    assert M.cmrr_db(p, 1.0) - M.cmrr_db(p, 3.0) == pytest.approx(20 * math.log10(3), abs=1e-9)


def test_noise_of_the_devices_and_resistors():
    g, gm1, kgm2 = 5e-3, 4e-3, 6e-3
    k = M.Core(gm1=gm1, c_ft=0.0, kgm2=kgm2, c_fb=0.0, g=g, c_out=0.0, c_tt=1e-18, c_to=0.0,
               c_tb=0.0, c_bb=1e-18, c_bo=0.0, c_bt=0.0)
    path = M.Path(cc=1.0, rb=1e12, rg=100.0, cw=0.0)  # Rb's noise shunted by a huge Cc
    p = M.Params(corner="test", vdd=1.2, temp_c=27.0, top=path, bus=path, cp=0.0,
                 core={c: k for c in M.CODES}, ihalf=400e-6, sel_top=THROUGH, sel_bus=THROUGH)
    ft = 4 * M.K_B * 300.15
    half = (gm1**2 + kgm2**2) * ft * 100.0 + ft * M.GAMMA * (gm1 + kgm2)
    e2 = 2 * half / g**2 / ((gm1 + kgm2) / g) ** 2
    assert M.noise_nv(p, f0=1e3) == pytest.approx(math.sqrt(e2) * 1e9, rel=1e-3)
    with_src = math.sqrt(e2 + 2 * ft * M.RS) * 1e9
    assert M.noise_nv(p, f0=1e3, sources=True) == pytest.approx(with_src, rel=1e-3)


# block run files


def write_port_run(path, f, vdrv, currents, ports):
    def fld(x):
        return f"{x: .10e}"

    head = ["frequency", "v_drv", "v_drv"] + [n for q in ports for n in (f"i_{q}", f"i_{q}")]
    with open(path, "w") as fh:
        fh.write(" ".join(head) + " \n")
        for i, fi in enumerate(f):
            row = [fi, vdrv.real, vdrv.imag] + [x for q in ports for x in (currents[q][i].real, currents[q][i].imag)]
            fh.write(" ".join(fld(x) for x in row) + " \n")


def synthetic_core_runs(d, code=3):
    """Port runs of a half with gm1 = 4 mS, k*gm2 = 6 mS, G = 5 mS, C_out = 200 fF, gate
    60 fF, bus 800 fF; half B mirrors half A; no coupling between the halves."""
    f = np.logspace(6, 9, 61)
    s = 1j * W(f)
    y = {
        ("gta", "gta"): s * 60e-15, ("outp", "gta"): -(4e-3 + s * 27e-15),
        ("gta", "outp"): -s * 35e-15, ("gba", "gba"): s * 800e-15,
        ("outp", "gba"): 6e-3 - s * 200e-15, ("gba", "outp"): -s * 60e-15,
        ("outp", "outp"): 5e-3 + s * 200e-15,
    }
    mirror = {"gta": "gtb", "gba": "gbb", "outp": "outn"}
    for drv in P.CORE_PORTS:
        cur = {}
        for q in P.CORE_PORTS:
            a_drv = {v: k for k, v in mirror.items()}.get(drv, drv)
            a_q = {v: k for k, v in mirror.items()}.get(q, q)
            same_half = (drv in mirror) == (q in mirror)
            cur[q] = y.get((a_q, a_drv), np.zeros_like(s)) if same_half else np.zeros_like(s)
        write_port_run(os.path.join(d, f"model_core_c{code}_{drv}.txt"), f, 1.0 + 0j, cur, P.CORE_PORTS)


def test_read_core_on_synthetic_runs(tmp_path):
    synthetic_core_runs(tmp_path)
    k = P.read_core(str(tmp_path), 3)
    assert k.gm1 == pytest.approx(4e-3, rel=1e-6)
    assert k.kgm2 == pytest.approx(6e-3, rel=1e-6)
    assert k.g == pytest.approx(5e-3, rel=1e-6)
    assert k.c_out == pytest.approx(200e-15, rel=1e-4)
    assert k.c_bb == pytest.approx(800e-15, rel=1e-4)
    assert k.c_bo == pytest.approx(-60e-15, rel=1e-4)
    assert M.gain_lf(k) == pytest.approx(2.0, rel=1e-6)


def test_read_core_missing_or_garbled_file_fails(tmp_path):
    synthetic_core_runs(tmp_path)
    os.remove(tmp_path / "model_core_c3_gbb.txt")
    with pytest.raises(InputError):
        P.read_core(str(tmp_path), 3)
    synthetic_core_runs(tmp_path)
    p = tmp_path / "model_core_c3_outp.txt"
    text = p.read_text()
    p.write_text(text[: len(text) // 2])  # cut in the middle of a line
    with pytest.raises(InputError):
        P.read_core(str(tmp_path), 3)
    synthetic_core_runs(tmp_path)
    p.write_text(p.read_text().replace("e-03", "e-0x", 1))
    with pytest.raises(InputError):
        P.read_core(str(tmp_path), 3)


def test_read_core_sign_of_the_bus_is_checked(tmp_path):
    # a bus that does not invert (k*gm2 < 0 after the sign convention) is refused
    synthetic_core_runs(tmp_path)
    p = tmp_path / "model_core_c3_gba.txt"
    lines = p.read_text().split("\n")
    out = [lines[0]]
    for ln in lines[1:]:
        if not ln.strip():
            out.append(ln)
            continue
        fl = ln.split()
        # i_outp's real part is the 11th field (frequency, v_drv x2, 4 ports x2 before it)
        fl[11] = f"{-float(fl[11]): .10e}"
        out.append(" ".join(fl) + " ")
    p.write_text("\n".join(out))
    with pytest.raises(MeasureError):
        P.read_core(str(tmp_path), 3)


def test_bench_without_signoff_fails(monkeypatch, capsys):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert B.main(["bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert B.main(["nonsense"]) == 2


def test_the_dc_deck_sweeps_each_current_level_and_the_port_runs_need_no_reset():
    deck = P.dc_deck("h", "c")
    assert "Iout 0 outp dc 0" in deck
    for k, level in enumerate(P.I_LEVELS):
        assert f"alter @iout[dc] = {level:g}" in deck and f"model_dci_{k}.txt" in deck
    ports = P.ports_deck("h", "c")
    assert ports.count("reset") == len(M.CODES)
