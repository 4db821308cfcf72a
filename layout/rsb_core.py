# rsb_core layout from the kit's PCells (make gds)
import os
import sys
import pya

# devices (ip/rsb_core.sp)
TOP_UNIT = {"w": "3.76u", "l": "0.25u", "ng": "2"}
BOTTOM_UNIT = {"w": "5.5u", "l": "0.5u", "ng": "2"}
TOP_FINGER = {"w": "1.88u", "l": "0.25u", "ng": "1"}
BOTTOM_FINGER = {"w": "2.75u", "l": "0.5u", "ng": "1"}
TOP_COUNT, BASE_COUNT, SEG1_COUNT, SEG2_COUNT = 6, 4, 6, 12
REPLICA_TOP, REPLICA_BOTTOM, REPLICA_OUTER_ROW = 3, 11, 2
SWITCH_LENGTH = "0.13u"
SWITCHES = {"S1": ("24u", 4), "R1": ("4u", 1), "S2": ("48u", 8), "R2": ("8u", 2)}  # w, ng
PITCH = 2.5
OUTPUT = "build/gds/rsb_core.gds"
PORTS = "gta gtb gba gbb vbt vbb s1 s1b s2 s2b outp outn vrep vdd vss".split()

# rows: unit and finger, units of each group per half, replica fingers
# groups: T top, B0 base, S1 seg1, S2 seg2, TR and BR the replica's top and bottom fingers.
# seg2 is split over the outer rows and seg1 over all three, so each half's bottom centroid is
# the middle row's; the replica's bottom fingers are split the same way.
ROWS = [
    ("top", TOP_UNIT, TOP_FINGER, {"T": TOP_COUNT}, REPLICA_TOP),
    ("bottom1", BOTTOM_UNIT, BOTTOM_FINGER, {"S2": SEG2_COUNT // 2, "S1": SEG1_COUNT // 3},
     REPLICA_OUTER_ROW),
    ("bottom2", BOTTOM_UNIT, BOTTOM_FINGER, {"B0": BASE_COUNT, "S1": SEG1_COUNT - 2 * (SEG1_COUNT // 3)},
     REPLICA_BOTTOM - 2 * REPLICA_OUTER_ROW),
    ("bottom3", BOTTOM_UNIT, BOTTOM_FINGER, {"S2": SEG2_COUNT - SEG2_COUNT // 2, "S1": SEG1_COUNT // 3},
     REPLICA_OUTER_ROW),
]

# names and nets (h is the half, a or b)
GATE = {"T": "gt{h}", "B0": "gb{h}", "S1": "s{h}1", "S2": "s{h}2"}
FIRST = {"T": 1, "B0": 1, "S1": BASE_COUNT + 1, "S2": BASE_COUNT + SEG1_COUNT + 1}
OUTPUT_NET = {"A": "outp", "B": "outn"}

# switches of half A from the array's edge to its centre, half B mirrored
SWITCH_ORDER = ["R2", "S2", "S1", "R1"]
# bus-side net, segment net, NMOS gate, PMOS gate
SWITCH_NETS = {"S1": ("gb{b}", "s{h}1", "s1", "s1b"), "R1": ("vbb", "s{h}1", "s1b", "s1"),
               "S2": ("gb{b}", "s{h}2", "s2", "s2b"), "R2": ("vbb", "s{h}2", "s2b", "s2")}

# layers and drawing rules (um)
GRID = 0.005
ACTIVE, POLY, CONTACT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL1_PIN, VIA1, METAL2, METAL2_PIN = (8, 0), (8, 2), (19, 0), (10, 0), (10, 2)
VIA2, METAL3, METAL3_PIN = (29, 0), (30, 0), (30, 2)
COLUMN_WIDTH = 0.26     # Via1 (0.19) with 0.035 on each side
TRACK_WIDTH, TRACK_PITCH = 0.4, 0.8
FIRST_TRACK = 0.75      # from the diffusion edge


def fail(message):
    # KLayout turns the string of sys.exit into status 0, so the status is given as a number.
    sys.stderr.write("rsb_core.py: " + message + "\n")
    sys.stderr.flush()
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def snapped_box(x0, y0, x1, y1):
    return pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def finger_width(params):
    return float(params["w"][:-1]) / int(params["ng"])


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rsb_core")
        self.layers = {}
        self.tracks = []        # (net, box) on Metal2
        self.cells = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(spec[0], spec[1])
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        self.top.shapes(self.layer(spec)).insert(snapped_box(x0, y0, x1, y1))

    def label(self, spec, net, x, y):
        self.top.shapes(self.layer(spec)).insert(pya.DText(net, snap(x), snap(y)))

    def vias(self, spec, x0, y0, x1, y1, size=0.19, space=0.29):
        """as many cuts as fit, centred, and at least one"""
        x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        nx = max(1, int((x1 - x0 + space) // (size + space)))
        ny = max(1, int((y1 - y0 + space) // (size + space)))
        left = (x0 + x1 - nx * size - (nx - 1) * space) / 2
        bottom = (y0 + y1 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(spec, x, y, x + size, y + size)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                fail("the kit's PCell %s did not load (KLAYOUT_PATH?)" % name)
            self.cells[key] = cell
        return self.cells[key]

    def diffusion(self, name, params):
        shapes = self.pcell(name, params).shapes(self.layer(ACTIVE))
        return [s.dbox for s in shapes.each() if s.dbox.height() > 0.31][0]

    def track(self, net, x0, y0, x1, y1):
        self.box(METAL2, x0, y0, x1, y1)
        self.tracks.append((net, snapped_box(x0, y0, x1, y1)))

    def drop(self, net, x0, x1, y0, y1):
        """Via1 from a Metal1 strip onto every Metal2 track of its net that it crosses"""
        count = 0
        for track_net, t in self.tracks:
            if track_net != net or t.left > x0 or t.right < x1:
                continue
            low, high = max(y0 + 0.06, t.bottom + 0.03), min(y1 - 0.06, t.top - 0.03)
            if high - low >= 0.19:
                self.vias(VIA1, x0 + 0.035, low, x1 - 0.035, high)
                count += 1
        if not count:
            fail("a Metal1 strip of %s at x %.2f finds no track of its net" % (net, x0))

    def strap(self, net, x, width, y0, y1, label=False):
        """Metal3 with Via2 on every Metal2 track of its net that it crosses"""
        self.box(METAL3, x - width / 2, y0, x + width / 2, y1)
        count = 0
        for track_net, t in self.tracks:
            if (track_net == net and t.left <= x - width / 2 and t.right >= x + width / 2
                    and t.bottom >= y0 and t.top <= y1):
                self.vias(VIA2, x - width / 2 + 0.06, t.bottom + 0.06, x + width / 2 - 0.06, t.top - 0.06)
                count += 1
        if count < 2:
            fail("the Metal3 strap of %s at x %.2f joins %d track(s), not two or more" % (net, x, count))
        if label:
            self.label(METAL3_PIN, net, x, (y0 + y1) / 2)
            self.box(METAL3_PIN, x - width / 2, y0, x + width / 2, y1)


class Device:
    """a PCell with its diffusion centred on x and its edge away from the gate contacts at
    y_far; hat +1 puts the gate contacts above the diffusion, -1 below"""

    def __init__(self, drawing, name, kind, params, x, y_far, hat):
        self.name, self.hat = name, hat
        cell = drawing.pcell(kind, params)
        active = drawing.diffusion(kind, params)
        mirror = pya.DTrans.R0 if hat > 0 else pya.DTrans.M0
        t = pya.DTrans(mirror, snap(x - active.width() / 2), snap(y_far))
        drawing.top.insert(pya.DCellInstArray(cell.cell_index(), t))
        placed = t * active
        self.x0, self.x1, self.y0, self.y1 = placed.left, placed.right, placed.bottom, placed.top
        self.edge = self.y1 if hat > 0 else self.y0
        self.cx, self.cy = (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2
        self.columns = sorted(set(round((t * s.dbox).center().x, 3)
                                  for s in cell.shapes(drawing.layer(CONTACT)).each()))
        self.fingers = sorted(set((round((t * s.dbox).left, 3), round((t * s.dbox).right, 3))
                                  for s in cell.shapes(drawing.layer(POLY)).each()))

    def column(self, drawing, i, reach=None):
        x = self.columns[i]
        low, high = self.y0, self.y1
        if reach is not None:
            low, high = min(low, reach), max(high, reach)
        drawing.box(METAL1, x - COLUMN_WIDTH / 2, low, x + COLUMN_WIDTH / 2, high)
        return x - COLUMN_WIDTH / 2, x + COLUMN_WIDTH / 2

    def gate_hat(self, drawing):
        """poly bar over the fingers beyond the diffusion, a contact a finger, a Metal1 pad"""
        e, h = self.edge, self.hat
        centres = [(f0 + f1) / 2 for f0, f1 in self.fingers]
        for f0, f1 in self.fingers:
            drawing.box(POLY, f0, e, f1, e + h * 0.50)
        left = min(self.fingers[0][0], centres[0] - 0.15)
        right = max(self.fingers[-1][1], centres[-1] + 0.15)
        drawing.box(POLY, left, e + h * 0.20, right, e + h * 0.50)
        for c in centres:
            drawing.box(CONTACT, c - 0.08, e + h * 0.27, c + 0.08, e + h * 0.43)
        drawing.box(METAL1, centres[0] - 0.13, e + h * 0.22, centres[-1] + 0.13, e + h * 0.48)

    def gate_to(self, drawing, net, y_track):
        x, e, h = self.cx, self.edge, self.hat
        drawing.box(METAL1, x - 0.13, e + h * 0.22, x + 0.13, y_track + h * (TRACK_WIDTH / 2 + 0.06))
        drawing.drop(net, x - 0.13, x + 0.13, y_track - TRACK_WIDTH / 2 - 0.06,
                     y_track + TRACK_WIDTH / 2 + 0.06)

    def dummy(self, drawing, y_rail):
        """every terminal on vss: the columns join the hat pad, the outermost runs to the tap"""
        self.gate_hat(drawing)
        e, h = self.edge, self.hat
        for i in range(len(self.columns)):
            self.column(drawing, i, e + h * 0.30)
        drawing.box(METAL1, self.columns[0] - COLUMN_WIDTH / 2, e + h * 0.22,
                    self.columns[-1] + COLUMN_WIDTH / 2, e + h * 0.48)
        self.column(drawing, 0 if self.cx < 0 else len(self.columns) - 1, y_rail)


def row_order(groups, replica, replica_group):
    """a palindrome of (group, half), every group spread evenly, halves alternating"""
    slots = []
    for group, count in groups.items():
        if count % 2:
            fail("group %s needs an even count per half in a row (has %d)" % (group, count))
        slots += [((i + 0.5) / count, group, "A" if i % 2 == 0 else "B") for i in range(count)]
    side = replica // 2
    slots += [((i + 0.5) / side, replica_group, None) for i in range(side)]
    slots.sort(key=lambda s: (s[0], s[1]))
    left = [(group, half) for _, group, half in slots]
    return left + [(replica_group, None)] * (replica % 2) + left[::-1]


def build():
    drawing = Drawing()
    units = []          # (name, group, half, x, y) for the centroid check
    placed = {}         # row: names from left to right, D for a dummy
    count = {}

    def next_name(group, half):
        key = (group, half)
        count[key] = count.get(key, 0) + 1
        if half is None:
            return "X%s%d" % (group, count[key])
        return "%s%s%d" % ("XT" if group == "T" else "XB", half, FIRST[group] + count[key] - 1)

    # vertical plan (um, from the top down)
    TAP_HEIGHT, GAP = 0.78, 0.6
    vdd_rail = (-1.6, 0.0)
    top_width = finger_width(TOP_UNIT)
    bottom_width = finger_width(BOTTOM_UNIT)
    # gate tracks from the diffusion outward. The outer rows swap the halves' segment gates and
    # the buses sit either side of vbb, so each half's nets see alike neighbours. The replica's
    # drains reach vrep on the outermost track, beyond the quiet vbb.
    gate_tracks = {"top": ["gta", "gtb", "vbt"],
                   "bottom1": ["sa2", "sb2", "sa1", "sb1", "vbb", "vrep"],
                   "bottom2": ["sa1", "gba", "vbb", "gbb", "sb1"],
                   "bottom3": ["sb2", "sa2", "sb1", "sa1", "vbb", "vrep"]}
    # The middle row keeps the order that balances sa1 and sb1, so its replica drains cross the
    # tap below it on Metal2 and land on the last row's vrep track.
    vrep_row = {"top": "top", "bottom1": "bottom1", "bottom2": "bottom3", "bottom3": "bottom3"}
    bottom_tracks = max(len(gate_tracks[r]) for r in ("bottom1", "bottom2", "bottom3"))

    def hat_height(n):
        return FIRST_TRACK + TRACK_PITCH * (n - 1) + TRACK_WIDTH

    far = {"top": vdd_rail[0] - GAP}
    tap = {"top": far["top"] - top_width - hat_height(len(gate_tracks["top"])) - GAP}
    # equal bands, so the outer bottom rows sit symmetric about the middle one
    band = TAP_HEIGHT + GAP + bottom_width + hat_height(bottom_tracks) + GAP
    for i, r in enumerate(("bottom1", "bottom2", "bottom3")):
        tap[r] = tap["top"] - (i + 1) * band
        far[r] = tap[r] + GAP
    tracks_y = {}
    for row in far:
        hat = -1 if row == "top" else 1
        edge = far[row] + hat * (top_width if row == "top" else bottom_width)
        tracks_y[row] = {net: edge + hat * (FIRST_TRACK + TRACK_WIDTH / 2 + k * TRACK_PITCH)
                         for k, net in enumerate(gate_tracks[row])}

    # horizontal plan. A finger's slot is narrower than a unit's, so every diffusion gap in a
    # row is the same and a replica finger sees its neighbours as a unit does.
    plan = {}
    span = {}
    replica_x = {}
    for row, unit, finger, groups, replica in ROWS:
        replica_group = "TR" if row == "top" else "BR"
        order = [("D", None)] + row_order(groups, replica, replica_group) + [("D", None)]
        unit_width = drawing.diffusion("nmos", unit).width()
        finger_slot = drawing.diffusion("nmos", finger).width() + PITCH - unit_width
        widths = [finger_slot if group == replica_group else PITCH for group, _ in order]
        left = -sum(widths) / 2
        xs = [left + sum(widths[:i]) + widths[i] / 2 for i in range(len(order))]
        plan[row] = (order, xs, replica_group, finger_slot)
        span[row] = (left, -left)
        replica_x[row] = [x for x, (group, _) in zip(xs, order) if group == replica_group]

    # matched rows
    for row, unit, finger, groups, replica in ROWS:
        order, xs, replica_group, finger_slot = plan[row]
        left, right = span[row]
        hat = -1 if row == "top" else 1
        y_far, tap_top = far[row], tap[row]
        width = top_width if row == "top" else bottom_width
        tap_cell = drawing.pcell("ptap1", {"w": "%.3fu" % (right - left), "l": "%.2fu" % TAP_HEIGHT})
        drawing.top.insert(pya.DCellInstArray(tap_cell.cell_index(),
                                              pya.DTrans(pya.DTrans.R0, snap(left), snap(tap_top - TAP_HEIGHT))))
        for net, y in tracks_y[row].items():
            if net == "vrep":
                landing = [x for r in plan if vrep_row[r] == row for x in replica_x[r]]
                x0, x1 = min(landing) - finger_slot / 2, max(landing) + finger_slot / 2
            else:
                x0, x1 = left, right
            drawing.track(net, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)

        # tracks over the diffusion (um from its bottom). The outputs have a quiet track between
        # them (vrep in the top row, vss in the bottom rows), which turns most of their mutual
        # capacitance, counted twice by a differential signal, into capacitance to AC ground.
        bottom = y_far - width if row == "top" else y_far
        if row == "top":
            over = [("outp", 0.05, 0.40), ("vrep", 0.74, 1.14), ("outn", 1.48, 1.83)]
        else:
            over = [("outp", 0.16, 0.56), ("vss", 1.08, 1.62), ("outn", 2.15, 2.55)]
        for net, t0, t1 in over:
            drawing.track(net, left + 0.2, bottom + t0, right - 0.2, bottom + t1)
            tracks_y[row][net] = bottom + (t0 + t1) / 2

        placed[row] = []
        for x, (group, half) in zip(xs, order):
            if group == "D":
                Device(drawing, "dummy", "nmos", unit, x, y_far, hat).dummy(drawing, tap_top - 0.3)
                placed[row].append("D")
                continue
            name = next_name(group, half)
            placed[row].append(name[1:])
            if group == replica_group:
                gate = "vbt" if row == "top" else "vbb"
                middle, outer = "vrep", ("vdd" if row == "top" else "vss")
                # mirrored about the row's centre: the outer net on the column away from it
                nets = [middle, outer] if x > 0.01 else [outer, middle]
            else:
                gate = GATE[group].format(h=half.lower())
                middle, outer = OUTPUT_NET[half], ("vdd" if group == "T" else "vss")
                nets = [outer, middle, outer]
            device = Device(drawing, name, "nmos", finger if group == replica_group else unit,
                            x, y_far, hat)
            device.gate_hat(drawing)
            device.gate_to(drawing, gate, tracks_y[row][gate])
            for i, net in enumerate(nets):
                if net == "vdd":
                    device.column(drawing, i, vdd_rail[0] + 0.3)
                elif net == "vss":
                    x0, x1 = device.column(drawing, i, tap_top - 0.3)
                    drawing.drop(net, x0, x1, device.y0, device.y1)
                elif net == "vrep" and row != "top":
                    # up past the gate tracks, or down across the tap on a Metal2 jumper
                    landing = tracks_y[vrep_row[row]][net]
                    jumper = vrep_row[row] != row
                    reach = device.y0 - 0.42 if jumper else landing + TRACK_WIDTH / 2 + 0.06
                    x0, x1 = device.column(drawing, i, reach)
                    if jumper:
                        drawing.track(net, x0 - 0.02, landing - TRACK_WIDTH / 2, x1 + 0.02, device.y0 - 0.06)
                    drawing.drop(net, x0, x1, min(device.y0, reach), max(device.y1, reach))
                else:
                    x0, x1 = device.column(drawing, i)
                    drawing.drop(net, x0, x1, device.y0, device.y1)
            units.append((name, group, half, device.cx, device.cy))

    # gain-code switches: NMOS above, PMOS twin below in the vbb well
    SWITCH_GAP, PAIR_GAP, NTAP_HEIGHT = 1.5, 1.0, 1.0
    switch_params = {k: {"w": w, "l": SWITCH_LENGTH, "ng": str(ng)} for k, (w, ng) in SWITCHES.items()}
    tallest = max(drawing.diffusion("nmos", p).height() for p in switch_params.values())
    selects = ["s1", "s1b", "s2", "s2b"]
    nmos_edge = tap["bottom3"] - TAP_HEIGHT - GAP - hat_height(len(selects))
    nmos_bottom = nmos_edge - tallest
    pmos_top = nmos_bottom - PAIR_GAP
    pmos_edge = pmos_top - tallest
    ntap_top = pmos_edge - hat_height(len(selects)) - GAP
    switch_x = {}
    x = -0.9
    for k in reversed(SWITCH_ORDER):
        w = drawing.diffusion("nmos", switch_params[k]).width()
        switch_x[k] = x - w / 2
        x -= w + SWITCH_GAP
    switch_left = x + SWITCH_GAP - 0.35
    # the select tracks reach the select straps
    select_left, select_right = switch_left - 3.9, -switch_left + 3.9
    tracks_y["nmos"] = {}
    tracks_y["pmos"] = {}
    for k, net in enumerate(selects):
        yn = nmos_edge + FIRST_TRACK + TRACK_WIDTH / 2 + k * TRACK_PITCH
        yp = pmos_edge - FIRST_TRACK - TRACK_WIDTH / 2 - k * TRACK_PITCH
        drawing.track(net, select_left, yn - TRACK_WIDTH / 2, select_right, yn + TRACK_WIDTH / 2)
        drawing.track(net, select_left, yp - TRACK_WIDTH / 2, select_right, yp + TRACK_WIDTH / 2)
        tracks_y["nmos"][net], tracks_y["pmos"][net] = yn, yp
    lanes = [(0.08, 0.83), (1.08, 1.83), (2.08, 2.83), (3.08, 3.83)]
    for h, sign in (("a", -1), ("b", 1)):
        x0, x1 = sorted((sign * 0.7, sign * (-switch_left + 0.35)))
        for net, (t0, t1) in zip(("gb" + h, "s%s1" % h, "s%s2" % h), lanes):
            drawing.track(net, x0, nmos_bottom + t0, x1, nmos_bottom + t1)
    drawing.track("vbb", switch_left - 0.35, nmos_bottom + lanes[3][0], -switch_left + 0.35,
                  nmos_bottom + lanes[3][1])
    for h, sign in (("A", -1), ("B", 1)):
        for k in SWITCH_ORDER:
            bus, segment, nmos_gate, pmos_gate = SWITCH_NETS[k]
            bus, segment = bus.format(b=h.lower()), segment.format(h=h.lower())
            params = switch_params[k]
            nmos = Device(drawing, "X%s%s%sN" % (k[0], h, k[1]), "nmos", params, -sign * switch_x[k],
                          nmos_bottom, 1)
            pmos = Device(drawing, nmos.name[:-1] + "P", "pmos", params, nmos.cx, pmos_top, -1)
            for device, gate, y in ((nmos, nmos_gate, tracks_y["nmos"][nmos_gate]),
                                    (pmos, pmos_gate, tracks_y["pmos"][pmos_gate])):
                device.gate_hat(drawing)
                device.gate_to(drawing, gate, y)
            # pSD over the PMOS gate hat
            drawing.box(PSD, pmos.x0 - 0.18, pmos.edge + 0.3, pmos.x1 + 0.18, pmos.edge - 0.62)
            for i in range(len(nmos.columns)):
                if k[0] == "S":
                    net = segment if i % 2 == 0 else bus
                else:
                    net = "vbb" if i % 2 == 0 else segment
                x0, x1 = nmos.column(drawing, i, pmos_top)
                pmos.column(drawing, i)
                drawing.drop(net, x0, x1, nmos.y0, nmos.y1)
    # n-well of the PMOS, tied to vbb by an ntap1 under them
    drawing.box(NWELL, switch_left - 0.9, ntap_top - NTAP_HEIGHT - 0.4, -switch_left + 0.9, pmos_top + 0.4)
    ntap = drawing.pcell("ntap1", {"w": "%.3fu" % (-2 * switch_left), "l": "%.2fu" % NTAP_HEIGHT})
    drawing.top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(
        pya.DTrans.R0, snap(switch_left), snap(ntap_top - NTAP_HEIGHT))))

    # vss: tap rails joined at both ends
    x_vss = max(abs(v) for s in span.values() for v in s) + 0.8
    for r in ("top", "bottom1", "bottom2", "bottom3"):
        drawing.box(METAL1, -x_vss - 0.5, tap[r] - TAP_HEIGHT + 0.09, x_vss + 0.5, tap[r] - 0.09)
    for sign in (-1, 1):
        drawing.box(METAL1, sign * x_vss - 0.5, tap["bottom3"] - TAP_HEIGHT + 0.09,
                    sign * x_vss + 0.5, tap["top"] - 0.09)
    top_left, top_right = span["top"]
    drawing.box(METAL1, top_left, vdd_rail[0], top_right, vdd_rail[1])

    # Metal3 straps (x, width, from, to), half B's mirroring half A's
    def top_of(r):
        return max(tracks_y[r].values()) + 0.5

    def bottom_of(r):
        return min(tracks_y[r].values()) - 0.6

    OUTPUT_STRAP = 1.5      # two an output: 3 um for its 0.45 mA and the load's charging
    straps = [("vrep", 0.0, 0.5, bottom_of("bottom3"), top_of("top")),
              ("outp", -4.5 * PITCH, OUTPUT_STRAP, bottom_of("bottom3"), top_of("top")),
              ("outp", 1.5 * PITCH, OUTPUT_STRAP, bottom_of("bottom3"), top_of("top")),
              ("outn", 4.5 * PITCH, OUTPUT_STRAP, bottom_of("bottom3"), top_of("top")),
              ("outn", -1.5 * PITCH, OUTPUT_STRAP, bottom_of("bottom3"), top_of("top")),
              ("vbb", -0.5 * PITCH, 0.5, ntap_top - NTAP_HEIGHT, top_of("bottom1")),
              ("gba", -2.5 * PITCH, 0.5, nmos_bottom, top_of("bottom2")),
              ("gbb", 2.5 * PITCH, 0.5, nmos_bottom, top_of("bottom2")),
              ("sa1", -3.5 * PITCH, 0.5, nmos_bottom, top_of("bottom1")),
              ("sb1", 3.5 * PITCH, 0.5, nmos_bottom, top_of("bottom1")),
              ("sa2", -5.5 * PITCH, 0.5, nmos_bottom, top_of("bottom1")),
              ("sb2", 5.5 * PITCH, 0.5, nmos_bottom, top_of("bottom1")),
              ("s1", select_left + 0.6, 0.5, bottom_of("pmos"), top_of("nmos")),
              ("s1b", select_left + 1.6, 0.5, bottom_of("pmos"), top_of("nmos")),
              ("s2", select_right - 0.6, 0.5, bottom_of("pmos"), top_of("nmos")),
              ("s2b", select_right - 1.6, 0.5, bottom_of("pmos"), top_of("nmos"))]
    # vbb reaches the n-well tap through a Metal2 pad
    x = -0.5 * PITCH
    drawing.track("vbb", x - 0.4, ntap_top - NTAP_HEIGHT + 0.12, x + 0.4, ntap_top - 0.12)
    drawing.drop("vbb", x - 0.4, x + 0.4, ntap_top - NTAP_HEIGHT + 0.03, ntap_top - 0.03)
    for net, x, w, y0, y1 in straps:
        drawing.strap(net, x, w, y0, y1, label=net in PORTS)

    # port labels
    for r, nets in (("top", ("gta", "gtb", "vbt")), ("bottom2", ("gba", "gbb", "vbb"))):
        for net in nets:
            y = tracks_y[r][net]
            drawing.label(METAL2_PIN, net, span[r][0] + 0.6, y)
            drawing.box(METAL2_PIN, span[r][0] + 0.2, y - TRACK_WIDTH / 2, span[r][0] + 1.0, y + TRACK_WIDTH / 2)
    drawing.label(METAL1_PIN, "vdd", top_left + 1.0, sum(vdd_rail) / 2)
    drawing.box(METAL1_PIN, top_left, vdd_rail[0], top_left + 2.0, vdd_rail[1])
    drawing.label(METAL1_PIN, "vss", -x_vss, tap["top"] - TAP_HEIGHT / 2)
    drawing.box(METAL1_PIN, -x_vss - 0.5, tap["top"] - TAP_HEIGHT + 0.09, -x_vss + 0.5, tap["top"] - 0.09)
    return drawing, units, placed


def centroids(units):
    def centroid(select):
        points = [(u[3], u[4]) for u in units if select(u)]
        n = len(points)
        x, y = (round(sum(p[i] for p in points) / n, 6) + 0.0 for i in (0, 1))
        return x, y, n

    rows = []
    for group, label in (("T", "top"), ("B0", "base"), ("S1", "seg1"), ("S2", "seg2")):
        rows.append((label, centroid(lambda u: u[1] == group and u[2] == "A"),
                     centroid(lambda u: u[1] == group and u[2] == "B")))
    rows.append(("replica top / halves' top", centroid(lambda u: u[1] == "TR"),
                 centroid(lambda u: u[1] == "T")))
    rows.append(("replica bottom / halves' bottom", centroid(lambda u: u[1] == "BR"),
                 centroid(lambda u: u[1] in ("B0", "S1", "S2"))))
    return rows


if __name__ == "__main__":
    drawing, units, placed = build()
    for row, names in placed.items():
        print("%-8s %s" % (row, " ".join(names)))
    bad = 0
    print("%-32s %18s %18s %8s" % ("group (A / B)", "A: x, y (n)", "B: x, y (n)", "|dA-B|"))
    for label, a, b in centroids(units):
        distance = ((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2) ** 0.5
        bad += distance > PITCH
        print("%-32s %7.2f %6.2f (%2d) %7.2f %6.2f (%2d) %8.3f"
              % (label, a[0], a[1], a[2], b[0], b[1], b[2], distance))
    if bad:
        fail("%d centroid(s) differ by more than one pitch (%.2f um)" % (bad, PITCH))
    bounds = drawing.top.dbbox()
    print("area %.2f x %.2f um" % (bounds.width(), bounds.height()))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    print("wrote", OUTPUT)
