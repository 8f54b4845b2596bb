# ------------------------------------------------------------------------
# rx_preamp.py: drawn layout of the DQ preamp
# ------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
DEVICES = ROOT / "build/layout/rx_preamp_devices.gds"
GDS     = ROOT / "build/gds/rx_preamp.gds"
PNG     = ROOT / "doc/plots/rx_preamp_layout.png"

# ------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------
# Finger counts are the schematic's, so the models see the same fingers;
# finger widths are rounded to the 5 nm grid. Resistors are chains of bars
# in series (gate 2 x 7.55, cma 3 x 7.1, cmb 5 x 5.72 um).

CELLS = {
    # name         PCell    w         l        ng
    "pin_pair":   ("pmos", 63.52,   0.13,     16),
    "pin_dummy":  ("pmos",  3.97,   0.13,      1),
    "pout_pair":  ("pmos", 52.92,   0.13,     12),
    "pout_dummy": ("pmos",  4.41,   0.13,      1),
    "pfb_pair":   ("pmos",  2.4,    0.13,      2),
    "pfb_dummy":  ("pmos",  1.2,    0.13,      1),
    "pmir_unit":  ("pmos",  4.45,   0.5,       1),
    "pmir_ta":    ("pmos", 26.7,    0.5,       6),
    "pmir_tb":    ("pmos", 22.25,   0.5,       5),
    "pmir_tf":    ("pmos",  2.2,    0.5,       1),
    "nsink_a":    ("nmos", 15.4,    1.0,       4),
    "nsink_a_dum":("nmos",  3.85,   1.0,       1),
    "nsink_b":    ("nmos", 10.995,  1.0,       3),
    "nsink_b_dum":("nmos",  3.665,  1.0,       1),
    "nsink_ref":  ("nmos",  2.2,    1.0,       1),
    "nind_a":     ("nmos",  3.0,    1.0,       1),
    "nind_b":     ("nmos",  2.0,    1.0,       1),
    "nrep":       ("nmos",  0.8,    1.0,       1),
    "rgate":      ("rppd",  0.5,    7.55,   None),
    "rcma":       ("rppd",  0.5,    7.1,    None),
    "rcmb":       ("rppd",  0.5,    5.72,   None),
    "cbias":      ("cmim",  8.0,    8.0,    None),
}


def write_devices(path):
    base = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [str(base), str(base / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401

    scratch, out = pya.Layout(), pya.Layout()
    scratch.dbu = out.dbu = 0.001
    for name, (pcell, w, l, ng) in CELLS.items():
        params = {"w": f"{w}u", "l": f"{l}u"} | ({"ng": ng} if ng else {})
        out.create_cell(name).copy_tree(scratch.create_cell(pcell, "SG13_dev", params))
    out.write(str(path))


# ------------------------------------------------------------------------
# Layers and drawing primitives
# ------------------------------------------------------------------------

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA   = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT  = {1: (8, 25), 2: (10, 25), 3: (30, 25)}

WIRE  = 0.30
TAP   = 0.50
REACH = defaultdict(list)


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    TOP.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def path(level, points, width=WIRE):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        box(METAL[level], min(x0, x1) - width / 2, min(y0, y1) - width / 2,
            max(x0, x1) + width / 2, max(y0, y1) + width / 2)


def via(level, x, y, pads=(0.30, 0.30)):
    square(VIA[level], x, y, 0.19)
    square(METAL[level], x, y, pads[0])
    square(METAL[level + 1], x, y, pads[1])


def stack(x, y, low, high):
    # Metal2 to Metal4 landings are 0.4 um square for the minimum area.
    for level in range(low, high):
        via(level, x, y, pads=(0.40 if level > low else 0.30, 0.40 if level + 1 < high else 0.30))


def tap(name, y, low=2):
    # Drop onto a Metal3 trunk; each trunk is drawn later over all its taps.
    stack(TRUNK[name], y, low, 3)
    REACH[name].append(y)


def label(level, x, y, name):
    TOP.add(gdstk.Label(name, (x, y), layer=TEXT[level][0], texttype=TEXT[level][1]))


# ------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------
# Geometry of the kit's PCell: Activ from the origin, contact columns
# 0.3 um wide, gates l + 0.38 apart, gate ends 0.18 past Activ.

def width(cell):
    return CELLS[cell][3] * (CELLS[cell][2] + 0.38) + 0.3


class Mos:
    def __init__(self, cell, x, y):
        _, w, self.l, self.ng = CELLS[cell]
        self.w = round(w / self.ng, 4)
        self.pitch = self.l + 0.38
        self.width = width(cell)
        self.x, self.y = snap(x), snap(y)
        self.top = self.y + self.w
        TOP.add(gdstk.Reference(LIB[cell], (self.x, self.y)))

    def col(self, k):
        return self.x + k * self.pitch + 0.15

    def gate(self, k):
        return self.x + k * self.pitch + 0.34 + self.l / 2

    def columns(self, parity):
        return [k for k in range(self.ng + 1) if k % 2 == parity]


def row(cells, y, top=None, gap=0.5):
    x = -(sum(width(c) for c in cells) + gap * (len(cells) - 1)) / 2
    devices = []
    for cell in cells:
        shift = top - CELLS[cell][1] / CELLS[cell][3] if top else 0.0
        devices.append(Mos(cell, x, y + shift))
        x += width(cell) + gap
    return devices


def implant(devices):
    # One pSD box over a whole row: the PCells' own pSD leaves notches
    # narrower than 0.31 um between neighbours.
    x0 = min(m.x for m in devices) - 0.18
    x1 = max(m.x + m.width for m in devices) + 0.18
    box(PSD, x0, min(m.y for m in devices) - 0.3, x1, max(m.top for m in devices) + 0.3)


def gate_bar(m, fingers, side, y0=None):
    # Poly bar over a run of gates above (side +1) or below Activ, one
    # contact per gate. A bar raised to y0 gets its gates drawn up to it.
    ext = max(0.0, 0.15 - m.l / 2)
    x0, x1 = m.gate(fingers[0]) - m.l / 2 - ext, m.gate(fingers[-1]) + m.l / 2 + ext
    if y0:
        for k in fingers:
            box(POLY, m.gate(k) - m.l / 2, m.top, m.gate(k) + m.l / 2, y0)
    y0 = y0 or (m.top + 0.18 if side > 0 else m.y - 0.50)
    box(POLY, x0, y0, x1, y0 + 0.32)
    yc = y0 + 0.16
    for k in fingers:
        square(CONT, m.gate(k), yc, 0.16)
    box(METAL[1], m.gate(fingers[0]) - 0.16, yc - 0.15, m.gate(fingers[-1]) + 0.16, yc + 0.15)
    return yc


def roles(pattern):
    # Column roles in a shared strip: the source ("S") between fingers of
    # different devices, a drain ("A" or "B") between fingers of one device.
    parity = next(k for k in range(1, len(pattern)) if pattern[k - 1] != pattern[k]) % 2
    return ["S" if k % 2 == parity else pattern[min(k, len(pattern) - 1)] for k in range(len(pattern) + 1)]


def columns(pattern, role):
    return [k for k, owner in enumerate(roles(pattern)) if owner == role]


def runs(pattern, device):
    spans, start = [], None
    for k, owner in enumerate(pattern + " "):
        if owner == device and start is None:
            start = k
        if owner != device and start is not None:
            spans.append(list(range(start, k)))
            start = None
    return spans


def bus(first, last, y):
    box(METAL[1], first.gate(0) - 0.2, y - 0.15, last.gate(last.ng - 1) + 0.2, y + 0.15)


def strap(m, cols, y, ends=()):
    ys = m.y + y
    xs = [m.col(k) for k in cols]
    for x in xs:
        via(1, x, ys)
    path(2, [(min(xs + list(ends)), ys), (max(xs + list(ends)), ys)])
    return ys


def dummy(m, rail_x):
    # Gate, drain and source on one Metal1 plate, tied to the ring at
    # mid-height, clear of the straps that leave the row on either side.
    yc = gate_bar(m, [0], +1)
    box(METAL[1], m.col(0) - 0.08, m.y, m.col(1) + 0.08, yc + 0.15)
    y = m.y + m.w / 2
    box(METAL[1], rail_x, y - 0.3, m.col(0) if rail_x < m.x else m.col(1), y + 0.3)


def with_dummies(cell, dummy_cell, y):
    m = Mos(cell, -width(cell) / 2, y)
    side = m.width / 2 + 0.42
    dummies = [Mos(dummy_cell, -side - width(dummy_cell), y), Mos(dummy_cell, side, y)]
    for rail, d in zip((-RING_IN, RING_IN), dummies):
        dummy(d, rail)
    implant([m] + dummies)
    return m


def ring(x0, y0, x1, y1, well):
    # Tap ring with a contact every 0.4 um; the substrate ring gets pSD.
    for a, b, c, d in ((x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1),
                       (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)):
        box(ACTIV, a, b, c, d)
        box(METAL[1], a, b, c, d)
        if not well:
            box(PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        along_x = c - a > d - b
        length = (c - a) if along_x else (d - b)
        count = int((length - 2 * TAP) / 0.4)
        for i in range(count):
            t = TAP + 0.2 + i * 0.4 + (length - 2 * TAP - count * 0.4) / 2
            square(CONT, a + t if along_x else (a + c) / 2, (b + d) / 2 if along_x else b + t, 0.16)
    if well:
        box(NWELL, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)


def shield(y_low, y_high):
    # Metal1 at vdd between two rows, so that the gate buses of both halves
    # face a rail rather than each other.
    y = (y_low + y_high) / 2
    box(METAL[1], -RING_IN, y - 0.15, RING_IN, y + 0.15)


# ------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------
# Rows from the bottom: resistor bank under the hold capacitors, active
# inductors, output sinks, input sinks, then in the n-well the feedback
# pair, output pair, input pair and the bias mirror. Left of the centre
# line carries xn and outn, right of it xp and outp. Trunks run on Metal3,
# straps on Metal2.

RING_IN  = 12.0
X_CAP    = 10.2
PAIR_IN  = "AABBBBAAAABBBBAA"
PAIR_OUT = "ABBAABBAABBA"
TRUNK    = {
    "outn": -7.5, "xn": -5.9, "vdd_l": -3.3, "vbga": -2.5, "sb": -1.6, "sa_l": -0.8,
    "outp":  7.5, "xp":  5.9, "vdd_r":  3.3, "vbgb":  2.5, "vbn": 1.6, "sa_r":  0.8,
    "sf": 0.0, "vbn_c": 0.0, "cap_a": -X_CAP, "cap_b": X_CAP,
}
Y_BANK, Y_CAP, Y_VBGA, Y_VBGB = 1.6, 1.0, 10.0, 10.6
Y_N3, Y_N2, Y_N1             = 12.8, 16.8, 22.0
Y_P4, Y_P3, Y_P2, Y_P1       = 29.9, 32.9, 39.15, 44.7
N_RING_TOP, P_RING_Y, Y_TOP  = 27.4, 28.4, 50.9


def bias_mirror():
    p1 = row(["pmir_unit", "pmir_tb", "pmir_unit", "pmir_ta", "pmir_unit", "pmir_unit",
              "pmir_unit", "pmir_tf", "pmir_unit"], Y_P1, top=CELLS["pmir_unit"][1])
    left, tb, pra, ta, pn, prb, b, tf, right = p1
    implant(p1)
    dummy(left, -RING_IN)
    dummy(right, RING_IN)
    for m in p1[1:-1]:
        gate_bar(m, list(range(m.ng)), +1)
    ibias = tb.top + 0.34
    bus(tb, tf, ibias)

    # sources
    for m, cols in ((tb, [0, 2, 4]), (pra, [0]), (ta, [0, 2, 4, 6]), (pn, [1]), (prb, [1]), (b, [0])):
        for k in cols:
            via(1, m.col(k), Y_P1 + 0.40)
    path(2, [(-RING_IN - 0.25, Y_P1 + 0.40), (RING_IN + 0.25, Y_P1 + 0.40)])
    for x in (-RING_IN - 0.25, RING_IN + 0.25):
        via(1, x, Y_P1 + 0.40)
    box(METAL[1], tf.col(1) - 0.08, tf.y + 0.3, right.col(0), tf.y + 0.9)

    # drains
    sa = strap(ta, [1, 3, 5], 1.35)
    tap("sa_l", sa)
    tap("sa_r", sa)
    for m, cols, y, name in ((tb, [1, 3, 5], 2.30, "sb"), (pn, [0], 2.30, "vbn"), (pra, [1], 3.25, "vbga"),
                             (prb, [0], 3.25, "vbgb"), (tf, [0], tf.w - 0.35, "sf")):
        tap(name, strap(m, cols, y, ends=[TRUNK[name]]))

    # reference diode and ibias to the top edge
    box(METAL[1], b.col(1) - 0.08, b.top, b.col(1) + 0.08, ibias)
    stack(b.gate(0), ibias, 1, 3)
    path(3, [(b.gate(0), ibias), (b.gate(0), Y_TOP)])
    label(3, b.gate(0), Y_TOP - 0.25, "ibias")


def input_pair():
    p2 = with_dummies("pin_pair", "pin_dummy", Y_P2)
    for device, side, port in (("A", +1, "inp"), ("B", -1, "inn")):
        for fingers in runs(PAIR_IN, device):
            yc = gate_bar(p2, fingers, side)
        bus(p2, p2, yc)
        x, edge = (p2.gate(0), -RING_IN - TAP) if side > 0 else (p2.gate(p2.ng - 1), RING_IN + TAP)
        via(1, x, yc)
        path(2, [(x, yc), (edge, yc)])
        label(2, edge - 0.15 * side, yc, port)
    tap("xn", strap(p2, columns(PAIR_IN, "A"), 0.55, ends=[TRUNK["xn"]]))
    tap("sa_l", strap(p2, columns(PAIR_IN, "S"), 1.98))
    tap("sa_r", Y_P2 + 1.98)
    tap("xp", strap(p2, columns(PAIR_IN, "B"), 3.42, ends=[TRUNK["xp"]]))
    shield(p2.top + 0.49, Y_P1)


def output_pair():
    p3 = with_dummies("pout_pair", "pout_dummy", Y_P3)
    for device, side, gate in (("A", +1, "xp"), ("B", -1, "xn")):
        for fingers in runs(PAIR_OUT, device):
            yc = gate_bar(p3, fingers, side)
        bus(p3, p3, yc)
        x = p3.gate(p3.ng - 1) if side > 0 else p3.gate(0)
        via(1, x, yc)
        path(2, [(x, yc), (TRUNK[gate], yc)])
        tap(gate, yc)
    tap("outn", strap(p3, columns(PAIR_OUT, "A"), 0.55, ends=[TRUNK["outn"]]))
    tap("sb", strap(p3, columns(PAIR_OUT, "S"), 2.2))
    tap("outp", strap(p3, columns(PAIR_OUT, "B"), 3.85, ends=[TRUNK["outp"]]))
    shield(p3.top + 0.49, Y_P2 - 0.49)


def feedback_pair():
    # xm6 (left) and xm5 (right) share the tail column, which drops below
    # the pair; both gates are contacted on top.
    p4 = with_dummies("pfb_pair", "pfb_dummy", Y_P4)
    for finger, offset, gate in ((0, -0.1, "outn"), (1, 0.1, "outp")):
        yc = gate_bar(p4, [finger], +1)
        via(1, p4.gate(finger) + offset, yc)
        path(2, [(p4.gate(finger) + offset, yc), (TRUNK[gate], yc)])
        tap(gate, yc)
    for column, drain in ((0, "xn"), (2, "xp")):
        tap(drain, strap(p4, [column], 0.6, ends=[TRUNK[drain]]))
    box(METAL[1], p4.col(1) - 0.08, Y_P4 - 0.6, p4.col(1) + 0.08, Y_P4)
    tap("sf", Y_P4 - 0.6, low=1)
    shield(p4.top + 0.49, Y_P3 - 0.49)


def sinks():
    n1 = row(["nsink_a_dum", "nsink_a", "nsink_a", "nsink_a_dum"], Y_N1)
    n2 = row(["nsink_b_dum", "nsink_b", "nsink_ref", "nsink_b", "nsink_b_dum"], Y_N2)
    for rail, m in ((-RING_IN, n1[0]), (RING_IN, n1[3]), (-RING_IN, n2[0]), (RING_IN, n2[4])):
        dummy(m, rail)

    # input sinks
    na1, na2 = n1[1], n1[2]
    for m in (na1, na2):
        vbn1 = gate_bar(m, list(range(m.ng)), -1)
    bus(na1, na2, vbn1)
    tap("xn", strap(na1, na1.columns(1), 1.75, ends=[TRUNK["xn"]]))
    tap("xp", strap(na2, na2.columns(1), 1.75, ends=[TRUNK["xp"]]))
    strap(na1, na1.columns(0), 0.45, ends=[-RING_IN - 0.25])
    strap(na2, na2.columns(0), 0.45, ends=[RING_IN + 0.25])

    # output sinks, sink diode and the outputs to the side edges
    nb1, nd, nb2 = n2[1], n2[2], n2[3]
    for m in (nb1, nb2):
        vbn2 = gate_bar(m, list(range(m.ng)), +1)
    gate_bar(nd, [0], +1, y0=nb1.top + 0.18)
    bus(nb1, nb2, vbn2)
    box(METAL[1], nd.col(1) - 0.08, nd.top, nd.col(1) + 0.08, vbn2)
    for m, cols, edge, name in ((nb1, nb1.columns(1), -1, "outn"), (nb2, nb2.columns(0), 1, "outp")):
        y = strap(m, cols, 1.75, ends=[edge * (RING_IN + TAP)])
        tap(name, y)
        label(2, edge * (RING_IN + TAP - 0.15), y, name)
    strap(nb1, nb1.columns(0), 0.45, ends=[-RING_IN - 0.25, nd.col(0)])
    strap(nb2, nb2.columns(1), 0.45, ends=[RING_IN + 0.25])
    via(1, nd.col(0), Y_N2 + 0.45)
    for x in (-RING_IN - 0.25, RING_IN + 0.25):
        via(1, x, Y_N1 + 0.45)
        via(1, x, Y_N2 + 0.45)

    # vbn steps on Metal4 from its trunk to the centre line between the rings
    y_step = (N_RING_TOP + P_RING_Y) / 2
    tap("vbn_c", vbn1, low=1)
    tap("vbn_c", vbn2, low=1)
    for name in ("vbn", "vbn_c"):
        REACH[name].append(y_step)
        via(3, TRUNK[name], y_step)
    path(4, [(TRUNK["vbn_c"], y_step), (TRUNK["vbn"], y_step)])


def inductors():
    n3 = row(["nind_b", "nind_b", "nind_a", "nrep", "nrep", "nind_a", "nind_b", "nind_b"], Y_N3)
    dummy(n3[0], -RING_IN)
    dummy(n3[7], RING_IN)
    gates = {m: gate_bar(m, [0], -1) for m in n3[1:7]}
    ab1, aa1, ra, rb, aa2, ab2 = n3[1:7]
    for ab, aa, rep, s, out, inner, vdd, vbg in ((ab1, aa1, ra, 0, "outn", "xn", "vdd_l", "vbga"),
                                                 (ab2, aa2, rb, 1, "outp", "xp", "vdd_r", "vbgb")):
        tap(out, strap(ab, [s], 0.45, ends=[TRUNK[out]]))
        tap(inner, strap(aa, [s], 1.0, ends=[TRUNK[inner]]))
        strap(ab, [1 - s], 1.6, ends=[aa.col(1 - s)])
        via(1, aa.col(1 - s), Y_N3 + 1.6)
        tap(vdd, Y_N3 + 1.6)
        tap(vdd, P_RING_Y + TAP / 2, low=1)

        # replica drain down to its own gate
        drain = rep.col(s)
        box(METAL[1], drain - 0.08, gates[rep] - 0.15, drain + 0.08, rep.y + 0.5)
        box(METAL[1], min(drain, rep.gate(0)), gates[rep] - 0.15, max(drain, rep.gate(0)), gates[rep] + 0.15)
        tap(vbg, strap(rep, [s], 0.4, ends=[TRUNK[vbg]]))
    return n3[1:7], gates


def bank(devices, gates):
    # Each resistor is a chain of bars joined alternately at the bottom and
    # the top, so the gate resistors end on top and the common-mode
    # resistors run from the top down to the ring.
    bars = ["gb1_v", "gb1_g", "ga1_v", "ga1_g", "a3", "a2", "a1", "b5", "b4", "b3", "b2", "b1",
            "ga2_g", "ga2_v", "gb2_g", "gb2_v"]
    ends = {}
    for i, name in enumerate(bars):
        cell = "rgate" if name[0] == "g" else "rcma" if name[0] == "a" else "rcmb"
        x = (i - 7.5) * 1.4
        TOP.add(gdstk.Reference(LIB[cell], (x - 0.25, Y_BANK)))
        ends[name] = (x, Y_BANK - 0.28, Y_BANK + CELLS[cell][2] + 0.28)
    for chain in (["gb1_v", "gb1_g"], ["ga1_v", "ga1_g"], ["ga2_g", "ga2_v"], ["gb2_g", "gb2_v"],
                  ["a1", "a2", "a3"], ["b1", "b2", "b3", "b4", "b5"]):
        for i, (first, second) in enumerate(zip(chain, chain[1:])):
            end = 1 if i % 2 == 0 else 2
            path(1, [(ends[first][0], ends[first][end]), (ends[second][0], ends[second][end])])
    for name in ("a3", "b5"):
        path(1, [(ends[name][0], ends[name][1]), (ends[name][0], TAP / 2)])

    # inductor gates and replica sources
    ab1, aa1, ra, rb, aa2, ab2 = devices
    for m, name, y in ((ab1, "gb1_g", Y_N3 - 0.9), (aa1, "ga1_g", Y_N3 - 1.5),
                       (aa2, "ga2_g", Y_N3 - 1.5), (ab2, "gb2_g", Y_N3 - 0.9)):
        x, _, head = ends[name]
        path(1, [(m.gate(0), gates[m]), (m.gate(0), y), (x, y), (x, head)])
    for rep, name, column in ((ra, "a1", 1), (rb, "b1", 0)):
        x, _, head = ends[name]
        path(1, [(rep.col(column), rep.y), (rep.col(column), Y_VBGB - 0.3), (x, Y_VBGB - 0.3), (x, head)])

    # bias lines and hold capacitors
    box(METAL[5], -9.2, 0.0, 9.2, Y_CAP + 8.6)
    for x in (-3.0, 3.0):
        stack(x, TAP / 2, 1, 5)
    for pair, y, cap, trunk in ((("ga1_v", "ga2_v"), Y_VBGA, "cap_a", "vbga"),
                                (("gb1_v", "gb2_v"), Y_VBGB, "cap_b", "vbgb")):
        for name in pair:
            x, _, head = ends[name]
            path(1, [(x, head), (x, y)])
            via(1, x, y)
        x_cap = TRUNK[cap]
        path(2, [(min(ends[pair[0]][0], x_cap), y), (max(ends[pair[1]][0], x_cap), y)])
        tap(trunk, y)
        tap(cap, y)

        TOP.add(gdstk.Reference(LIB["cbias"], (-8.6 if x_cap < 0 else 0.6, Y_CAP)))
        yc = Y_CAP + 4.0
        inner, outer = (-8.38, x_cap - 0.84) if x_cap < 0 else (8.38, x_cap + 0.84)
        box(METAL[6], outer, yc - 0.82, inner, yc + 0.82)
        square(VIA[5], x_cap, yc, 0.42)
        square(METAL[5], x_cap, yc, 0.62)
        stack(x_cap, yc, 3, 5)
        REACH[cap].append(yc)


def draw():
    ring(-RING_IN - TAP, 0.0, RING_IN + TAP, N_RING_TOP, well=False)
    ring(-RING_IN - TAP, P_RING_Y, RING_IN + TAP, Y_TOP, well=True)
    bias_mirror()
    input_pair()
    output_pair()
    feedback_pair()
    sinks()
    bank(*inductors())
    for name, ys in REACH.items():
        path(3, [(TRUNK[name], min(ys)), (TRUNK[name], max(ys))])
    label(1, 0.0, Y_TOP - TAP / 2, "vdd")
    label(1, -RING_IN - TAP / 2, N_RING_TOP / 2, "vss")


# ------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------

def picture(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    colours = {
        NWELL:    ("#d9d9d9", 0.5),
        ACTIV:    ("#2e8b57", 0.5),
        POLY:     ("#d62728", 0.6),
        (128, 0): ("#d62728", 0.6),
        METAL[1]: ("#1f77b4", 0.35),
        METAL[2]: ("#9467bd", 0.35),
        METAL[3]: ("#ff7f0e", 0.45),
        METAL[6]: ("#8c564b", 0.25),
    }
    (x0, y0), (x1, y1) = TOP.bounding_box()
    figure, axes = plt.subplots(figsize=(4.2, 7.4))
    for polygon in TOP.get_polygons():
        colour = colours.get((polygon.layer, polygon.datatype))
        if colour:
            axes.add_patch(Polygon(polygon.points, facecolor=colour[0], alpha=colour[1], linewidth=0))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("rx_preamp, drawn by layout/rx_preamp.py")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

def main(argv):
    global gdstk, LIB, TOP
    parser = argparse.ArgumentParser(description="Draw the DQ preamp.")
    parser.add_argument("--devices", help="write the PCell devices to this GDS and stop (run with $PYTHON_EXE)")
    parser.add_argument("--png", action="store_true", help="also draw the picture")
    options = parser.parse_args(argv)
    if options.devices:
        write_devices(options.devices)
        return

    # The kit's PCells need KLayout's Python, the rest runs on gdstk.
    import gdstk
    if "PYTHON_EXE" not in os.environ or "PDK_ROOT" not in os.environ:
        sys.exit("rx_preamp.py: PDK_ROOT and PYTHON_EXE (a Python with the klayout module) must be set")
    DEVICES.parent.mkdir(parents=True, exist_ok=True)
    klayout = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
    subprocess.run([os.environ["PYTHON_EXE"], __file__, "--devices", str(DEVICES)],
                   check=True, env=dict(os.environ, KLAYOUT_PATH=klayout))
    LIB = {cell.name: cell for cell in gdstk.read_gds(str(DEVICES)).cells}
    TOP = gdstk.Cell("rx_preamp")
    draw()

    library = gdstk.Library("rx_preamp", unit=1e-6, precision=1e-9)
    library.add(TOP, *TOP.dependencies(True))
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(GDS))
    if options.png:
        picture(PNG)


if __name__ == "__main__":
    main(sys.argv[1:])
