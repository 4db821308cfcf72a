# rsb_core layout: the gain core of ip/rsb_core.sp drawn from the kit's PCells.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/rsb_core.py
#   (make gds) prints the placement and the centroid table, and writes build/gds/rsb_core.gds;
#   it stops with status 1 and writes nothing if a group's halves have centroids more than one
#   pitch apart, or if a strap or a column finds no track of its net to land on.
#
# Placement: rows of unit devices on a PX grid, each row a palindrome of interleaved half-A and
# half-B units, so every matched group has its centroid at the row's centre in both halves;
# the replica's top unit sits at the centre of the top row and its three bottom units at the
# centre of the middle bottom row, between two rows of equal content. Dummies close every row.
# Wiring: each row has Metal2 tracks over its diffusion (drains, sources) and beside its gate
# hats (gates); the columns drop Via1 on their own net's track, and Metal3 verticals drop Via2
# on their own net's tracks. Sources of the bottom units and all dummy terminals run on Metal1
# to the substrate-tap rail under each row; the top units' drains run on Metal1 to vdd.
# The switches are transmission gates: each NMOS sits above its PMOS twin, their columns one
# Metal1 strip; the PMOS share one n-well tied to vbb by an ntap1.
# Usage of the kit's PCells follows its own test, libs.tech/klayout/sg13g2_tests/pycell_test.py
# (library SG13_dev, parameters as strings).
import os
import sys
import pya

# ---- unit sizes and counts (ip/rsb_core.sp); a sizing change is a one-line edit ----
TOP = {"w": "3.76u", "l": "0.25u", "ng": "2"}      # XTA*, XTB*, XTR1
BOT = {"w": "5.5u", "l": "0.5u", "ng": "2"}        # XBA*, XBB*
REPB = {"w": "6.72u", "l": "0.5u", "ng": "2"}      # XBR1..3
N_TOP, N_BASE, N_SEG1, N_SEG2, N_REPB = 6, 4, 6, 12, 3
SW_L = "0.13u"
SW = {"S1": ("24u", 4), "R1": ("4u", 1), "S2": ("48u", 8), "R2": ("8u", 2)}  # w, ng
PX = 2.5            # placement pitch of the matched units (um)
OUT = "build/gds/rsb_core.gds"

# ---- placement table: per row, units of each group per half, and the centre units ----
# groups: T top, B0 base, S1 seg1, S2 seg2; TR, BR the replica's top and bottom units.
# seg2 is split over the outer rows and seg1 over all three, so each half's bottom centroid
# is the middle row's, where the replica's bottom units are.
ROWS = [
    ("top", TOP, {"T": N_TOP}, ["TR"]),
    ("bot1", BOT, {"S2": N_SEG2 // 2, "S1": N_SEG1 // 3}, []),
    ("bot2", BOT, {"B0": N_BASE, "S1": N_SEG1 - 2 * (N_SEG1 // 3)}, ["BR"] * N_REPB),
    ("bot3", BOT, {"S2": N_SEG2 - N_SEG2 // 2, "S1": N_SEG1 // 3}, []),
]
# netlist names and nets of each group (half h = "A" or "B"; n is the unit's number in its half)
GATE = {"T": "gt{h}", "B0": "gb{h}", "S1": "s{h}1", "S2": "s{h}2"}
FIRST = {"T": 1, "B0": 1, "S1": N_BASE + 1, "S2": N_BASE + N_SEG1 + 1}
OUTNET = {"A": "outp", "B": "outn"}
# switches of half A from the array's edge to its centre; half B mirrored
SW_ORDER = ["R2", "S2", "S1", "R1"]
# switch: (bus-side net, segment net, NMOS gate, PMOS gate)
SW_NETS = {"S1": ("gb{b}", "s{h}1", "s1", "s1b"), "R1": ("vbb", "s{h}1", "s1b", "s1"),
           "S2": ("gb{b}", "s{h}2", "s2", "s2b"), "R2": ("vbb", "s{h}2", "s2b", "s2")}

# ---- drawing rules used (um) ----
G = 0.005
L_ACT, L_POLY, L_CONT, L_M1, L_M1P = (1, 0), (5, 0), (6, 0), (8, 0), (8, 2)
L_V1, L_M2, L_M2P, L_V2, L_M3, L_M3P = (19, 0), (10, 0), (10, 2), (29, 0), (30, 0), (30, 2)
L_NW, L_PSD = (31, 0), (14, 0)
COLW = 0.26         # Metal1 over a source/drain column, wide enough for Via1 (0.19 + 2 x 0.035)
TRK_G, TRK_P = 0.4, 0.8   # gate track width and pitch
HAT0 = 0.75         # first gate track from the diffusion edge


def fail(msg):
    """Stop with a message and a non-zero status (KLayout takes sys.exit's string as status 0)."""
    sys.stderr.write("rsb_core.py: " + msg + "\n")
    sys.stderr.flush()
    sys.exit(1)


def sn(v):
    return round(v / G) * G


class Drawing:
    def __init__(self):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("rsb_core")
        self.li = {}
        self.tracks = []   # (net, DBox) on Metal2
        self.cells = {}

    def layer(self, ld):
        if ld not in self.li:
            self.li[ld] = self.ly.layer(ld[0], ld[1])
        return self.li[ld]

    def box(self, ld, x0, y0, x1, y1):
        self.top.shapes(self.layer(ld)).insert(
            pya.DBox(sn(min(x0, x1)), sn(min(y0, y1)), sn(max(x0, x1)), sn(max(y0, y1))))

    def label(self, ld, net, x, y):
        self.top.shapes(self.layer(ld)).insert(pya.DText(net, sn(x), sn(y)))

    def vias(self, ld, x0, y0, x1, y1, size=0.19, space=0.29):
        """As many cuts as fit in the box, centred; at least one (the caller sizes the box)."""
        x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        nx = max(1, int((x1 - x0 + space) // (size + space)))
        ny = max(1, int((y1 - y0 + space) // (size + space)))
        ox = (x0 + x1 - nx * size - (nx - 1) * space) / 2
        oy = (y0 + y1 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = ox + i * (size + space), oy + j * (size + space)
                self.box(ld, x, y, x + size, y + size)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            c = self.ly.create_cell(name, "SG13_dev", params)
            if c is None:
                fail("the kit's PCell %s did not load (KLAYOUT_PATH?)" % name)
            self.cells[key] = c
        return self.cells[key]

    def track(self, net, x0, y0, x1, y1):
        self.box(L_M2, x0, y0, x1, y1)
        self.tracks.append((net, pya.DBox(sn(min(x0, x1)), sn(min(y0, y1)), sn(max(x0, x1)), sn(max(y0, y1)))))

    def drop(self, net, x0, x1, y0, y1):
        """Via1 from a Metal1 strip (x0..x1, y0..y1) onto every Metal2 track of its net that it crosses."""
        n = 0
        for tnet, t in self.tracks:
            if tnet != net or t.left > x0 or t.right < x1:
                continue
            a, b = max(y0 + 0.06, t.bottom + 0.03), min(y1 - 0.06, t.top - 0.03)
            if b - a >= 0.19:
                self.vias(L_V1, x0 + 0.035, a, x1 - 0.035, b)
                n += 1
        if not n:
            fail("a Metal1 strip of %s at x %.2f finds no track of its net" % (net, x0))

    def vertical(self, net, x, w, y0, y1, label=False):
        """A Metal3 strap with Via2 on every Metal2 track of its net that it crosses."""
        self.box(L_M3, x - w / 2, y0, x + w / 2, y1)
        n = 0
        for tnet, t in self.tracks:
            if tnet == net and t.left <= x - w / 2 and t.right >= x + w / 2 and t.bottom >= y0 and t.top <= y1:
                self.vias(L_V2, x - w / 2 + 0.06, t.bottom + 0.06, x + w / 2 - 0.06, t.top - 0.06)
                n += 1
        if n < 2:
            fail("the Metal3 strap of %s at x %.2f joins %d track(s), not two or more" % (net, x, n))
        if label:
            self.label(L_M3P, net, x, (y0 + y1) / 2)
            self.box(L_M3P, x - w / 2, y0, x + w / 2, y1)


class Device:
    """One PCell instance placed with its diffusion centred on x and the diffusion's edge away
    from the gate contacts at y_far; hat = +1 puts the gate contacts above the diffusion, -1 below."""

    def __init__(self, d, name, kind, params, x, y_far, hat):
        self.name, self.hat = name, hat
        c = d.pcell(kind, params)
        act = [s.dbox for s in c.shapes(d.layer(L_ACT)).each() if s.dbox.height() > 0.31]
        a = act[0]
        if hat > 0:
            t = pya.DTrans(pya.DTrans.R0, sn(x - a.width() / 2), sn(y_far))
        else:
            t = pya.DTrans(pya.DTrans.M0, sn(x - a.width() / 2), sn(y_far))
        d.top.insert(pya.DCellInstArray(c.cell_index(), t))
        ab = t * a
        self.x0, self.x1, self.y0, self.y1 = ab.left, ab.right, ab.bottom, ab.top
        self.edge = self.y1 if hat > 0 else self.y0       # the hat side
        self.far = self.y0 if hat > 0 else self.y1
        xs = sorted(set(round((t * s.dbox).center().x, 3) for s in c.shapes(d.layer(L_CONT)).each()))
        self.cols = xs
        fing = sorted(set((round((t * s.dbox).left, 3), round((t * s.dbox).right, 3))
                          for s in c.shapes(d.layer(L_POLY)).each()))
        self.fingers = fing
        self.cx = (self.x0 + self.x1) / 2

    def column(self, d, i, ya=None):
        """Metal1 over column i, stretched from the diffusion to ya when given."""
        x = self.cols[i]
        lo, hi = self.y0, self.y1
        if ya is not None:
            lo, hi = min(lo, ya), max(hi, ya)
        d.box(L_M1, x - COLW / 2, lo, x + COLW / 2, hi)
        return x - COLW / 2, x + COLW / 2

    def gate_hat(self, d):
        """Poly bar joining the fingers beyond the diffusion, one contact a finger, a Metal1 pad."""
        e, h = self.edge, self.hat
        cxs = [(f0 + f1) / 2 for f0, f1 in self.fingers]
        for f0, f1 in self.fingers:
            d.box(L_POLY, f0, e, f1, e + h * 0.50)
        bx0 = min(self.fingers[0][0], cxs[0] - 0.15)
        bx1 = max(self.fingers[-1][1], cxs[-1] + 0.15)
        d.box(L_POLY, bx0, e + h * 0.20, bx1, e + h * 0.50)
        for c in cxs:
            d.box(L_CONT, c - 0.08, e + h * 0.27, c + 0.08, e + h * 0.43)
        d.box(L_M1, cxs[0] - 0.13, e + h * 0.22, cxs[-1] + 0.13, e + h * 0.48)

    def gate_to(self, d, net, y_track):
        """Metal1 stub from the hat pad to a gate track centred at y_track, with its Via1."""
        x = self.cx
        e, h = self.edge, self.hat
        d.box(L_M1, x - 0.13, e + h * 0.22, x + 0.13, y_track + h * (TRK_G / 2 + 0.06))
        d.drop(net, x - 0.13, x + 0.13, min(y_track - TRK_G / 2, y_track + TRK_G / 2) - 0.06,
               max(y_track - TRK_G / 2, y_track + TRK_G / 2) + 0.06)

    def dummy(self, d, y_rail):
        """Every terminal to vss: the columns join the hat pad, and the pad runs to the tap rail."""
        self.gate_hat(d)
        e, h = self.edge, self.hat
        for i in range(len(self.cols)):
            self.column(d, i, e + h * 0.30)
        d.box(L_M1, self.cols[0] - COLW / 2, e + h * 0.22, self.cols[-1] + COLW / 2, e + h * 0.48)
        # the outermost column carries the pad to the rail
        i = 0 if self.cx < 0 else len(self.cols) - 1
        self.column(d, i, y_rail)
        return self


def row_order(groups, centre):
    """A palindrome: the left side interleaves A and B units of every group, the right side
    mirrors it, the centre units sit between. Returns a list of (group, half) or (centre, None)."""
    slots = []
    for g, k in groups.items():
        if k % 2:
            fail("group %s needs an even count per half in a row (has %d)" % (g, k))
        toks = [(g, "A" if i % 2 == 0 else "B") for i in range(k)]
        for i, tkn in enumerate(toks):
            slots.append(((i + 0.5) / k, g, tkn))
    slots.sort(key=lambda s: (s[0], s[1]))
    left = [s[2] for s in slots]
    return left + [(c, None) for c in centre] + left[::-1]


def build():
    d = Drawing()
    units = []          # (name, group, half, x, y) for the centroid check
    count = {}

    def next_name(g, h):
        k = (g, h)
        count[k] = count.get(k, 0) + 1
        if g in ("TR", "BR"):
            return "X%s%d" % (g, count[k])
        return "%s%s%d" % ("XT" if g == "T" else "XB", h, FIRST[g] + count[k] - 1)

    # ---- vertical plan (um, from the top down) ----
    TAP_H, GAP = 0.78, 0.6
    vdd_rail = (-1.6, 0.0)
    top_wf = float(TOP["w"][:-1]) / int(TOP["ng"])
    bot_wf = max(float(p["w"][:-1]) / int(p["ng"]) for p in (BOT, REPB))
    # gate tracks from the diffusion outward: the outer rows swap the halves' segment gates, and
    # the buses sit either side of vbb, so that each half's nets see alike neighbours
    trk = {"top": ["gta", "gtb", "vbt"],
           "bot1": ["sa2", "sb2", "sa1", "sb1"],
           "bot2": ["sa1", "gba", "vbb", "gbb", "sb1"],
           "bot3": ["sb2", "sa2", "sb1", "sa1"]}
    ntrk = max(len(trk[r]) for r in ("bot1", "bot2", "bot3"))
    hats = lambda n: HAT0 + TRK_P * (n - 1) + TRK_G     # from a diffusion edge past its last track
    y = vdd_rail[0] - GAP
    far = {"top": y}
    tap = {"top": y - top_wf - hats(len(trk["top"])) - GAP}        # top of each row's tap
    # the bottom rows in equal bands, so the outer rows sit symmetric about the middle one
    band = TAP_H + GAP + bot_wf + hats(ntrk) + GAP
    for i, r in enumerate(("bot1", "bot2", "bot3")):
        tap[r] = tap["top"] - TAP_H - (i + 1) * band + TAP_H
        far[r] = tap[r] + GAP
    xspan = {}
    tracks_y = {}
    placed = {}         # row -> names from left to right, D for a dummy

    # ---- matched rows ----
    for rname, params, groups, centre in ROWS:
        order = row_order(groups, centre)
        n = len(order) + 2
        xs = [(i - (n - 1) / 2) * PX for i in range(n)]
        xl, xr = xs[0] - PX / 2, xs[-1] + PX / 2
        xspan[rname] = (xl, xr)
        hat = -1 if rname == "top" else 1
        y_far, tap_y1 = far[rname], tap[rname]
        wf = top_wf if rname == "top" else bot_wf
        edge = y_far + hat * wf if rname == "top" else y_far + wf
        y_trk = [edge + hat * (HAT0 + TRK_G / 2 + k * TRK_P) for k in range(len(trk[rname]))]
        tracks_y[rname] = dict(zip(trk[rname], y_trk))
        t = d.pcell("ptap1", {"w": "%.3fu" % (xr - xl), "l": "%.2fu" % TAP_H})
        d.top.insert(pya.DCellInstArray(t.cell_index(), pya.DTrans(pya.DTrans.R0, sn(xl), sn(tap_y1 - TAP_H))))
        for net, yt in zip(trk[rname], y_trk):
            d.track(net, xl, yt - TRK_G / 2, xr, yt + TRK_G / 2)
        # source/drain tracks over the diffusion (um from its bottom): the outputs with a quiet
        # track between them, which turns most of their mutual capacitance into capacitance to
        # an AC ground (a mutual one counts twice for a differential signal): vrep, full length, in
        # the top row; vss, on the sources, in the bottom rows, whose replica has its own vrep
        # track over its taller units only
        a0 = y_far - wf if rname == "top" else y_far
        if rname == "top":
            sd = [("outp", 0.05, 0.40, "row"), ("vrep", 0.74, 1.14, "row"), ("outn", 1.48, 1.83, "row")]
        else:
            sd = [("outp", 0.16, 0.56, "row"), ("vss", 1.08, 1.62, "row"), ("outn", 2.15, 2.55, "row"),
                  ("vrep", 2.90, 3.30, "centre")]
        for net, t0, t1, span in sd:
            k = len(centre)
            if span == "row":
                d.track(net, xl + 0.2, a0 + t0, xr - 0.2, a0 + t1)
            elif k:
                d.track(net, -(k / 2) * PX + 0.3, a0 + t0, (k / 2) * PX - 0.3, a0 + t1)
            else:
                continue
            tracks_y[rname][net] = a0 + (t0 + t1) / 2
        placed[rname] = []
        for i, x in enumerate(xs):
            if i in (0, n - 1):
                Device(d, "dummy", "nmos", params, x, y_far, hat).dummy(d, tap_y1 - 0.3)
                placed[rname].append("D")
                continue
            g, h = order[i - 1]
            name = next_name(g, h)
            placed[rname].append(name[1:])
            dv = Device(d, name, "nmos", REPB if g == "BR" else params, x, y_far, hat)
            dv.gate_hat(d)
            if g == "TR":
                gnet, mid, outer = "vbt", "vrep", "vdd"
            elif g == "BR":
                gnet, mid, outer = "vbb", "vrep", "vss"
            else:
                gnet = GATE[g].format(h=h.lower())
                mid, outer = OUTNET[h], ("vdd" if g == "T" else "vss")
            dv.gate_to(d, gnet, tracks_y[rname][gnet])
            for ci in range(len(dv.cols)):
                if ci % 2:          # the middle column: a bottom unit's drain, a top unit's source
                    x0, x1 = dv.column(d, ci)
                    d.drop(mid, x0, x1, dv.y0, dv.y1)
                elif outer == "vdd":  # the outer columns run to vdd, or to the tap rail and
                    dv.column(d, ci, vdd_rail[0] + 0.3)     # the vss track between the outputs
                else:
                    x0, x1 = dv.column(d, ci, tap_y1 - 0.3)
                    d.drop(outer, x0, x1, dv.y0, dv.y1)
            units.append((name, g, h, x, dv.far))

    # ---- gain-code switches: NMOS above, PMOS twin below in the vbb well ----
    SWG, NPG = 1.5, 1.0
    sw_prm = {k: {"w": w, "l": SW_L, "ng": str(ng)} for k, (w, ng) in SW.items()}
    sw_act = {k: [s.dbox for s in d.pcell("nmos", p).shapes(d.layer(L_ACT)).each()
                  if s.dbox.height() > 0.31][0] for k, p in sw_prm.items()}
    wmax = max(a.height() for a in sw_act.values())
    sel = ["s1", "s1b", "s2", "s2b"]
    n_top = tap["bot3"] - TAP_H - GAP                  # below the last row's tap
    n_edge = n_top - hats(len(sel))                    # top of the tallest NMOS
    ys = n_edge - wmax                                 # NMOS diffusion bottoms
    p_top = ys - NPG                                   # PMOS diffusion tops
    p_edge = p_top - wmax
    ntap_top = p_edge - hats(len(sel)) - GAP
    NTAP_H = 1.0
    sw_x = {}
    x = -0.9
    for k in reversed(SW_ORDER):
        w = sw_act[k].width()
        sw_x[k] = x - w / 2
        x -= w + SWG
    sw_xl = x + SWG - 0.35
    sx0, sx1 = sw_xl - 3.9, -sw_xl + 3.9                # the select tracks reach the select straps
    tracks_y["nsw"] = {}
    tracks_y["psw"] = {}
    for k, net in enumerate(sel):
        yn = n_edge + HAT0 + TRK_G / 2 + k * TRK_P
        yp = p_edge - HAT0 - TRK_G / 2 - k * TRK_P
        d.track(net, sx0, yn - TRK_G / 2, sx1, yn + TRK_G / 2)
        d.track(net, sx0, yp - TRK_G / 2, sx1, yp + TRK_G / 2)
        tracks_y["nsw"][net], tracks_y["psw"][net] = yn, yp
    slots = [(0.08, 0.83), (1.08, 1.83), (2.08, 2.83), (3.08, 3.83)]
    for h, b, sg in (("a", "a", -1), ("b", "b", 1)):
        x0, x1 = sorted((sg * 0.7, sg * (-sw_xl + 0.35)))
        for net, (t0, t1) in zip(("gb" + b, "s%s1" % h, "s%s2" % h), slots):
            d.track(net, x0, ys + t0, x1, ys + t1)
    d.track("vbb", sw_xl - 0.35, ys + slots[3][0], -sw_xl + 0.35, ys + slots[3][1])
    for h, sg in (("A", -1), ("B", 1)):
        for k in SW_ORDER:
            bus, seg, ng_net, pg_net = SW_NETS[k]
            bus, seg = bus.format(b=h.lower()), seg.format(h=h.lower())
            prm = sw_prm[k]
            nd = Device(d, "X%s%s%sN" % (k[0], h, k[1]), "nmos", prm, -sg * sw_x[k], ys, 1)
            pd = Device(d, nd.name[:-1] + "P", "pmos", prm, nd.cx, p_top, -1)
            for dv, gnet, yt in ((nd, ng_net, tracks_y["nsw"][ng_net]), (pd, pg_net, tracks_y["psw"][pg_net])):
                dv.gate_hat(d)
                dv.gate_to(d, gnet, yt)
            # pSD over the PMOS gate hat
            d.box(L_PSD, pd.x0 - 0.18, pd.edge + 0.3, pd.x1 + 0.18, pd.edge - 0.62)
            for ci in range(len(nd.cols)):
                if k[0] == "S":
                    net = seg if ci % 2 == 0 else bus
                else:
                    net = "vbb" if ci % 2 == 0 else seg
                x0, x1 = nd.column(d, ci, p_top)
                pd.column(d, ci)
                d.drop(net, x0, x1, nd.y0, nd.y1)
    # the n-well of the switches' PMOS, tied to vbb by an ntap1 under them
    nw = (sw_xl - 0.9, ntap_top - NTAP_H - 0.4, -sw_xl + 0.9, p_top + 0.4)
    d.box(L_NW, *nw)
    t = d.pcell("ntap1", {"w": "%.3fu" % (-2 * sw_xl), "l": "%.2fu" % NTAP_H})
    d.top.insert(pya.DCellInstArray(t.cell_index(), pya.DTrans(pya.DTrans.R0, sn(sw_xl), sn(ntap_top - NTAP_H))))

    # ---- vss: the tap rails, joined at both ends by Metal1 straps ----
    xv = max(abs(v) for s in xspan.values() for v in s) + 0.8
    for r in ("top", "bot1", "bot2", "bot3"):
        d.box(L_M1, -xv - 0.5, tap[r] - TAP_H + 0.09, xv + 0.5, tap[r] - 0.09)
    for sg in (-1, 1):
        d.box(L_M1, sg * xv - 0.5, tap["bot3"] - TAP_H + 0.09, sg * xv + 0.5, tap["top"] - 0.09)
    xlt, xrt = xspan["top"]
    d.box(L_M1, xlt, vdd_rail[0], xrt, vdd_rail[1])

    # ---- Metal3 verticals (x in pitches, width um, from, to): half B's mirror half A's ----
    ty = tracks_y
    top_of = lambda r: max(ty[r].values()) + 0.5
    bot_of = lambda r: min(ty[r].values()) - 0.6
    W_OUT = 1.5       # two straps an output, 3 um of Metal3 for its 0.45 mA and the load's charging
    V = [("vrep", 0.0, 0.5, bot_of("bot2"), top_of("top")),
         ("outp", -4.5 * PX, W_OUT, bot_of("bot3"), top_of("top")),
         ("outp", 1.5 * PX, W_OUT, bot_of("bot3"), top_of("top")),
         ("outn", 4.5 * PX, W_OUT, bot_of("bot3"), top_of("top")),
         ("outn", -1.5 * PX, W_OUT, bot_of("bot3"), top_of("top")),
         ("vbb", -0.5 * PX, 0.5, ntap_top - NTAP_H, top_of("bot2")),
         ("gba", -2.5 * PX, 0.5, ys, top_of("bot2")),
         ("gbb", 2.5 * PX, 0.5, ys, top_of("bot2")),
         ("sa1", -3.5 * PX, 0.5, ys, top_of("bot1")),
         ("sb1", 3.5 * PX, 0.5, ys, top_of("bot1")),
         ("sa2", -5.5 * PX, 0.5, ys, top_of("bot1")),
         ("sb2", 5.5 * PX, 0.5, ys, top_of("bot1")),
         ("s1", sx0 + 0.6, 0.5, bot_of("psw"), top_of("nsw")),
         ("s1b", sx0 + 1.6, 0.5, bot_of("psw"), top_of("nsw")),
         ("s2", sx1 - 0.6, 0.5, bot_of("psw"), top_of("nsw")),
         ("s2b", sx1 - 1.6, 0.5, bot_of("psw"), top_of("nsw"))]
    # vbb reaches the n-well tap through a Metal2 pad
    xb = -0.5 * PX
    d.track("vbb", xb - 0.4, ntap_top - NTAP_H + 0.12, xb + 0.4, ntap_top - 0.12)
    d.drop("vbb", xb - 0.4, xb + 0.4, ntap_top - NTAP_H + 0.03, ntap_top - 0.03)
    for net, x, w, y0, y1 in V:
        d.vertical(net, x, w, y0, y1, label=net in PORTS)

    # ---- port labels on the Metal2 tracks and the Metal1 rails ----
    for r, nets in (("top", ("gta", "gtb", "vbt")), ("bot2", ("gba", "gbb", "vbb"))):
        for net in nets:
            yt = ty[r][net]
            d.label(L_M2P, net, xspan[r][0] + 0.6, yt)
            d.box(L_M2P, xspan[r][0] + 0.2, yt - TRK_G / 2, xspan[r][0] + 1.0, yt + TRK_G / 2)
    d.label(L_M1P, "vdd", xlt + 1.0, sum(vdd_rail) / 2)
    d.box(L_M1P, xlt, vdd_rail[0], xlt + 2.0, vdd_rail[1])
    d.label(L_M1P, "vss", -xv, tap["top"] - TAP_H / 2)
    d.box(L_M1P, -xv - 0.5, tap["top"] - TAP_H + 0.09, -xv + 0.5, tap["top"] - 0.09)
    return d, units, placed


PORTS = "gta gtb gba gbb vbt vbb s1 s1b s2 s2b outp outn vrep vdd vss".split()


def centroids(units):
    """Centroid of each matched group for halves A and B, and of the replica against the halves."""
    def cen(sel):
        pts = [(u[3], u[4]) for u in units if sel(u)]
        return (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts), len(pts))
    rows = []
    for g, label in (("T", "top"), ("B0", "base"), ("S1", "seg1"), ("S2", "seg2")):
        rows.append((label, cen(lambda u: u[1] == g and u[2] == "A"), cen(lambda u: u[1] == g and u[2] == "B")))
    rows.append(("replica top / halves' top", cen(lambda u: u[1] == "TR"), cen(lambda u: u[1] == "T")))
    rows.append(("replica bottom / halves' bottom", cen(lambda u: u[1] == "BR"),
                 cen(lambda u: u[1] in ("B0", "S1", "S2"))))
    return rows


if __name__ == "__main__":
    d, units, placed = build()
    for r, names in placed.items():
        print("%-5s %s" % (r, " ".join(names)))
    bad = 0
    print("%-32s %18s %18s %8s" % ("group (A / B)", "A: x, y (n)", "B: x, y (n)", "|dA-B|"))
    for label, a, b in centroids(units):
        dist = ((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2) ** 0.5
        bad += dist > PX
        print("%-32s %7.2f %6.2f (%2d) %7.2f %6.2f (%2d) %8.3f" % (label, a[0], a[1], a[2], b[0], b[1], b[2], dist))
    if bad:
        fail("%d centroid(s) differ by more than one pitch (%.2f um)" % (bad, PX))
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    d.ly.write(OUT)
    print("wrote", OUT)
