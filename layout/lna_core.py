# lna_core layout

import itertools
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path.append(os.path.join(KIT, "libs.tech/klayout/python"))
sys.path.append(os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = "build/layout/lna_core.gds"
OUT_NOFILL = "build/layout/lna_core_nofill.gds"   # the same with fill exclusion, for the chip

# layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "M2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "M3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "M4": (50, 0), "Via4": (66, 0), "M5": (67, 0),
    "TopVia1": (125, 0), "TM1": (126, 0), "TopVia2": (133, 0), "TM2": (134, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# via layer, size, space, metal enclosure
VIAS = {
    "M1": ("Via1", 0.19, 0.29, 0.06), "M2": ("Via2", 0.19, 0.29, 0.06),
    "M3": ("Via3", 0.19, 0.29, 0.06), "M4": ("Via4", 0.19, 0.29, 0.06),
    "M5": ("TopVia1", 0.42, 0.42, 0.42), "TM1": ("TopVia2", 0.9, 1.06, 0.5),
}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("lna_core")
layer = {name: ly.layer(*ld) for name, ld in LAYERS.items()}

# npn13G2 variants, one SG13_dev PCell for each emitter count
NPN = {}


def npn_cell(nx):
    """The kit's npn13G2 with nx emitters in one base, drawn once."""
    if nx not in NPN:
        NPN[nx] = ly.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    return NPN[nx]


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def array(name, x1, y1, x2, y2, size, space, margin):
    """Cuts of one size, centred in a box less its margin."""
    x1, x2 = min(x1, x2) + margin, max(x1, x2) - margin
    y1, y2 = min(y1, y2) + margin, max(y1, y2) - margin
    nx = max(1, int((x2 - x1 + space) // (size + space)))
    ny = max(1, int((y2 - y1 + space) // (size + space)))
    x0 = round((x1 + x2 - nx * size - (nx - 1) * space) / 2 / 0.005) * 0.005
    y0 = round((y1 + y2 - ny * size - (ny - 1) * space) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            box(name, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    """Metal from low to high over one box, with vias between."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        box(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        array(*((VIAS[metal][0], x1, y1, x2, y2) + VIAS[metal][1:]))


def label(metal, x1, y1, x2, y2, text):
    """Port label and pin shape on drawn metal."""
    number = LAYERS[metal][0]
    box(metal, x1, y1, x2, y2)
    top.shapes(ly.layer(number, 2)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(ly.layer(number, 25)).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def pcell(name, x, y, **params):
    """One SG13_dev PCell, its origin at (x, y)."""
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


STEP = 1.85   # emitter to emitter inside one base, as the PCell draws them
GAP = 6.7     # last emitter of one device to the first of the next, rings 0.4 apart
WIDE = 0.24   # Metal2 to Metal5 space beside a line wider than 0.39 um over more than 1 um (Mn.e)
BAR = (-0.785, 0.77)   # a row's Metal2 emitter bar, below and above the emitters' y


def npn_row(x0, y, devices, flip=False):
    """A row of npn13G2 devices, each (emitters, (collector, base, emitter)) by net name.

    Collectors join on a Metal1 bus on the collector side, bases on one on
    the base side, through a finger at each emitter. Emitters join on a
    Metal2 bus through the devices' emitter bars. A base of "strap" is tied
    to the collector beside the last emitter, as is a base on the
    collector's net. Returns the bus boxes by net and each device's emitter
    positions.
    """
    s = -1 if flip else 1
    mirror = db.DTrans(db.DTrans.M0) if flip else db.DTrans()
    emitters, x = [], x0
    for nx, (c, b, _) in devices:
        xs = [x + k * STEP for k in range(nx)]
        emitters.append(xs)
        x = xs[-1] + GAP
        top.insert(db.DCellInstArray(npn_cell(nx).cell_index(), db.DTrans(db.DVector(xs[0], y)) * mirror))
        for xe in xs:
            box("M1", xe - 0.3, y + s * 1.01, xe + 0.3, y + s * 4.3)
            if b != "strap":
                box("M1", xe - 0.3, y - s * 1.02, xe + 0.3, y - s * 4.5)
        if b in ("strap", c):
            xe = xs[-1]
            box("M1", xe + 0.9, y + s * 0.985, xe + 1.8, y + s * 1.275)
            box("M1", xe + 0.9, y - s * 0.995, xe + 1.8, y - s * 1.285)
            box("M2", xe + 1.35, y - s * 1.285, xe + 1.65, y + s * 1.275)
            array("Via1", xe + 1.35, y + s * 0.985, xe + 1.65, y + s * 1.275, 0.19, 0.29, 0.05)
            array("Via1", xe + 1.35, y - s * 0.995, xe + 1.65, y - s * 1.285, 0.19, 0.29, 0.05)
    # bus segments over runs of one net
    sides = [("M1", 1.0, 4.3, 5.3), ("M1", 1.0, -5.5, -4.5), ("M2", 0.925) + BAR]
    buses = {}
    for side, (metal, half, ya, yb) in enumerate(sides):
        y1, y2 = sorted((y + s * ya, y + s * yb))
        first = 0
        for net, run in itertools.groupby(devices, key=lambda d: d[1][side]):
            run = list(run)
            last = first + len(run) - 1
            if side == 2 and any(d[1][1] in ("strap", d[1][0]) for d in run[:-1]):
                # a strap sits beside each emitter bar, so such bars stay apart
                buses.setdefault(net, []).extend((emitters[i][0] - half, y1, emitters[i][-1] + half, y2) for i in range(first, last + 1))
            elif net != "strap":
                box(metal, emitters[first][0] - half, y1, emitters[last][-1] + half, y2)
                buses.setdefault(net, []).append((emitters[first][0] - half, y1, emitters[last][-1] + half, y2))
            first = last + 1
    return buses, emitters


def mos(kind, x, y, w, l, ng=1, pads=True):
    """An SG13_dev MOS with its gates strapped above the channel.

    Returns the gate's Metal1 bar and the Metal2 pads over source and drain
    strips, the sources on the even strips, low in the channel, and the
    drains high.
    """
    pcell(kind, x, y, w=w, l=l, ng=str(ng))
    finger = round(float(w[:-1]) / ng, 3)
    length = float(l[:-1])
    pitch = length + 0.38
    gates = [x + 0.34 + k * pitch for k in range(ng)]
    top_y = y + finger
    for g in gates:
        box("GatPoly", g, top_y, g + length, top_y + 0.7)
        box("Cont", g + length / 2 - 0.08, top_y + 0.42, g + length / 2 + 0.08, top_y + 0.58)
    box("GatPoly", gates[0], top_y + 0.3, gates[-1] + length, top_y + 0.7)
    gate = (gates[0], top_y + 0.35, gates[-1] + length, top_y + 0.65)
    box("M1", *gate)
    strips = {"s": [], "d": []}
    for k in range(ng + 1):
        xc = x + 0.15 + k * pitch
        strips["s" if k % 2 == 0 else "d"].append(xc)
        if not pads:
            continue
        if finger >= 1.2:
            yc = y + (0.6 if k % 2 == 0 else finger - 0.6)
        else:
            yc = y + finger / 2
        pad = (xc - 0.145, yc - 0.145, xc + 0.145, yc + 0.145)
        box("M1", *pad)
        box("M2", *pad)
        array("Via1", *pad, 0.19, 0.29, 0.05)
        strips.setdefault(("s" if k % 2 == 0 else "d") + "pad", []).append(pad)
    return gate, strips


def cap(x, y, side):
    """A square cap_cmim, its MIM's lower left at (x, y)."""
    pcell("cmim", x, y, w=side, l=side)


def rppd(x, y, w, l):
    """An rppd of no bends; returns its lower and upper Metal1 contacts."""
    pcell("rppd", x, y, w=w, l=l, b="0", ps="0.18u")
    width, length = float(w[:-1]), float(l[:-1])
    return (x + 0.02, y - 0.43, x + width - 0.02, y - 0.13), (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)


# bias core channel, one Metal3 track a net
TRACK = {"gnd": 71.5, "eb": 72.5, "a": 73.5, "b": 74.5, "nd": 75.5, "st": 76.5, "iref1": 80.0, "iref2": 82.0}
# the mirror outputs carry 1.8 and 2.3 mA at 1.5 times tt, so their tracks are wider
WIDTH = {"iref1": 1.4, "iref2": 1.4}


def drop(x, y, metal, net):
    """From a terminal at (x, y) on metal, up to Metal4 and along it to the net's track."""
    stack(x - 0.3, y - 0.3, x + 0.3, y + 0.3, metal, "M4")
    ty = TRACK[net]
    box("M4", x - 0.2, min(y, ty) - 0.2, x + 0.2, max(y, ty) + 0.2)
    box("Via3", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)


# ---------------------------------------------------------------- placement
XW, YT = 350.0, 94.0     # inside of the tap ring
Y1, YC = 20.0, 31.6      # common-emitter and cascode rows

# stage 1, Q1a and Q1b with the two mirror references (Nx=1) on their left, Q2 over Q1b
X2 = 133.0                                 # first emitter of Q1b and Q2
X1 = X2 - (GAP + 9 * STEP) - 2 * GAP       # first emitter of the references
ref1 = (1, ("iref1", "base1", "gnd"))
q1 = (10, ("q1c", "b1", "e1"))
row1, (x_ref1a, x_ref1b, x_q1a, x_q1b) = npn_row(X1, Y1, [ref1, ref1, q1, q1])
x_ref1 = x_ref1a + x_ref1b
_, (x_q2,) = npn_row(X2, YC, [(10, ("c1", "cas1", "q1c"))], flip=True)

# stage 2, Q3a to Q3c with the two mirror references (Nx=1) on their left, Q4a to Q4c over them
ref2 = (1, ("iref2", "base2", "gnd"))
q3 = (10, ("q3c", "b2", "e2"))
row3, (x_ref2a, x_ref2b, *x_q3) = npn_row(262.0 - GAP, Y1, [ref2, ref2, q3, q3, q3])
x_ref2 = x_ref2a + x_ref2b
_, x_q4 = npn_row(262.0 + GAP, YC, [(10, ("c2", "cas2", "q3c"))] * 3, flip=True)

# delta-Vbe pair, eight qa (Nx=1) and eight qb (Nx=8) in two like rows of A B B A A B B A,
# so both sides share one centroid
PTAT = [("A", (1, ("a", "a", "gnd"))), ("B", (8, ("b", "a", "eb")))]
ORDER = "ABBAABBA"
PAIR_ROWS = (64.5, 48.0)
pair = []
for y in PAIR_ROWS:
    _, xs = npn_row(1.0, y, [dict(PTAT)[k] for k in ORDER])
    pair.append(xs)

# capacitors
cap(94.0, 2.0, "10.5u")      # Q1 base-emitter, between base and emitter stacks
cap(128.5, 39.0, "25.8u")    # cascode base 1 bypass, over Q2
cap(182.0, 30.0, "31.6u")    # interstage, top plates on c1
cap(216.2, 30.0, "31.6u")
CAS2 = [(xs[0] + xs[-1]) / 2 for xs in x_q4]
for xc in CAS2:
    cap(xc - 10.5, 42.5, "21u")  # cascode base 2 bypass, over each Q4 group

# resistors
rb1_lo, rb1_hi = rppd(12.0, 30.0, "10u", "0.5u")      # iref1 to bias1
top1_lo, top1_hi = rppd(105.0, 39.0, "1u", "3.7u")    # vcc to cas1
bot1_lo, bot1_hi = rppd(105.0, 45.3, "1u", "12.2u")   # cas1 to gnd
rr1_lo, rr1_hi = rppd(90.6, 19.0, "1u", "0.5u")       # iref1 to base1, base current compensation
rr2_lo, rr2_hi = rppd(250.3, 21.0, "1u", "0.9u")      # iref2 to base2
rsh1_lo, rsh1_hi = rppd(156.0, 42.73, "10u", "2.4u")  # vcc to c1
rb2_lo, rb2_hi = rppd(250.0, 8.0, "10u", "0.5u")      # iref2 to bias2
bot2_lo, bot2_hi = rppd(252.0, 40.0, "1u", "12.2u")   # cas2 to gnd
top2_lo, top2_hi = rppd(256.0, 54.0, "1u", "3.7u")    # vcc to cas2
rsh2_lo, rsh2_hi = rppd(XW - 13.5, 40.5, "10u", "3.6u")   # vcc to c2
rd_lo, rd_hi = rppd(123.0, 61.5, "2u", "4.45u")          # eb to gnd

# start-up sense and pull-down, (x, w, l, drain, gate)
NMOS = [(108.0, "2u", "1u", "nd", "nd"), (113.0, "2u", "1u", "st", "nd"), (118.0, "1u", "0.5u", "b", "st")]
nmos = [mos("nmosHV", x, 61.5, w, l) for x, w, l, _, _ in NMOS]
# substrate tie under them on the gnd trunk, for latch-up
box("Activ", 107.3, 56.5, 121.7, 57.5)
box("pSD", 107.1, 56.3, 121.9, 57.7)
array("Cont", 107.3, 56.5, 121.7, 57.5, 0.16, 0.2, 0.15)
stack(104.0, 56.2, 122.0, 57.8, "M1", "M2")
stack(104.0, 56.2, 106.5, 57.8, "M2", "M3")

# pmos mirror in one well, references between the outputs, (x, y, w, ng, drain)
# Each finger is about 20 um with L = 2 um; longer fingers start lower, so all tops meet one gate bar
PX, PY = 165.5, 66.0     # left edge of the well, foot of the 20 um fingers
# xmo1 and xmo2 are drawn as 500.4u and 676.48u, within 0.1 % of the schematic,
# so that each finger (20.85u and 21.14u) lies on the 5 nm grid
PMOS = [(PX + 4.74, PY - 0.85, "500.4u", 24, "iref1"),
        (PX + 64.4, PY, "40u", 2, "b"), (PX + 71.7, PY, "40u", 2, "a"),
        (PX + 79.0, PY - 1.14, "676.48u", 32, "iref2")]
PEND = PX + 155.5        # right end of mo2's Activ
TRACK_END = PX + 85.1    # the bias tracks end past mpa, short of the stage 2 side
box("NWell", PX, PY - 3.6, PEND + 1.5, PY + 22.9)
pcell("ntap1", PX + 1.5, PY, w="1u", l="5u")
pcell("ntap1", PX + 3.2, PY + 21.4, w="151u", l="1u")    # well ties above and below the row, for latch-up
pcell("ntap1", PX + 3.2, PY - 3.1, w="151u", l="1u")
pmos = [mos("pmosHV", x, y, w, "2u", ng) for x, y, w, ng, _ in PMOS]

# start-up copy and pull-up in a small well above the channel
SX, SY = 126.0, 85.0     # left edge of the small well, foot of mon
box("NWell", SX, SY - 2.0, SX + 23.5, SY + 9.0)
pcell("ntap1", SX + 1.2, SY - 1.0, w="1u", l="5u")
mon_gate, mon = mos("pmosHV", SX + 4.5, SY, "10u", "2u", 2)
pull_gate, pull = mos("pmosHV", SX + 10.8, SY, "0.3u", "10u", pads=False)

# ---------------------------------------------------------------- wiring
# Each stage is sized for its design current (networks in layout/paths.toml).
# The Metal2 plates keep the wide-line space from the emitter bar between them.
XQ1, XQ3 = x_q1a + x_q1b, sum(x_q3, [])
C_M2, B_M2 = Y1 + BAR[1] + WIDE, Y1 + BAR[0] - WIDE    # collector plate's foot, base plate's top
for lower, plate_top in ((XQ1, "M4"), (XQ3, "M2")):
    xa, xb = lower[0] - 0.925, lower[-1] + 0.925
    # common-emitter collectors, a plate of Metal1 up to plate_top over the row
    box("M1", xa, Y1 + 1.01, xb, Y1 + 5.3)
    box("M2", xa, C_M2, xb, Y1 + 5.3)
    array("Via1", xa, Y1 + 1.01, xb, Y1 + 5.3, 0.19, 0.29, 0.06)
    # Metal3 and above keep 0.6 um from the wide emitter return sheet (M3.f)
    stack(xa, Y1 + 1.4, xb, Y1 + 5.3, "M2", plate_top)
    # common-emitter bases, the same under the row
    box("M1", xa, Y1 - 5.5, xb, Y1 - 1.02)
    box("M2", xa, Y1 - 5.5, xb, B_M2)
    array("Via1", xa, Y1 - 5.5, xb, Y1 - 1.02, 0.19, 0.29, 0.06)


def columns_of(cascodes):
    """One column beside each emitter and one before each device's first, so that every
    column takes the same share of the collector current. A column stands WIDE from the
    1 um straps on either side (0.85 um apart), 0.37 um wide for one cut across."""
    return [(x + 0.5 + WIDE, x + 1.35 - WIDE) for xs in cascodes for x in xs] + \
        [(xs[0] - 1.35 + WIDE, xs[0] - 0.5 - WIDE) for xs in cascodes]


def sheet(x1, x2, port, y2, low, high):
    """Output sheet from metal low up to high over the row, into the port stack at port."""
    for metal in METALS[METALS.index(low):METALS.index(high) + 1]:
        box(metal, x1, YC - 5.3, port + 0.5, y2)
    stack(x1, YC - 5.3, min(x2, port - 0.5), y2, low, high)


# Stage 2: Metal2 straps, 1 um at each emitter of Q4, and the Q4 collectors on a Metal1 plate
# whose columns rise between the straps to a sheet of Metal3 to TopMetal2
emitters = [x for xs in x_q4 for x in xs]
for x in emitters:
    box("M2", x - 0.5, C_M2, x + 0.5, YC)
x1, x2, port = x_q4[0][0] - 4.55, x_q4[-1][-1] + 4.55, XW - 13.0
box("M1", x1, YC - 5.3, x2, YC - 1.01)
for c1, c2 in columns_of(x_q4):
    stack(c1, YC - 5.3, c2, YC - 1.0, "M1", "M3")
sheet(x1, x2, port, YC + 3.9, "M3", "TM2")

# Stage 1: Metal3 and Metal4 straps, so that Metal2 is free to join the Q2 collector plate.
# Q1a's current arrives from the left, so one more strap stands left of Q2, on the emitter
# bar drawn out to it.
emitters = list(x_q2)
straps = [emitters[0] - STEP] + emitters
box("M2", straps[0] - 0.5, YC - 0.77, emitters[0], YC + 0.785)
for x in straps:
    box("M3", x - 0.5, Y1 + 5.3, x + 0.5, YC - 0.79)
    box("M4", x - 0.5, Y1 + 5.3, x + 0.5, YC - 0.79)
    array("Via3", x - 0.5, Y1 + 5.6, x + 0.5, YC - 1.1, 0.19, 0.29, 0.06)
# Metal3 and Metal4 bars over the emitter bar, where the straps reach every emitter
box("M3", straps[0] - 0.5, YC - 0.79, straps[-1] + 0.5, YC + 0.785)
box("M4", straps[0] - 0.5, YC - 0.79, straps[-1] + 0.5, YC + 0.785)
array("Via2", straps[0] - 0.5, YC - 0.77, straps[-1] + 0.5, YC + 0.785, 0.19, 0.29, 0.06)
array("Via3", straps[0] - 0.5, YC - 0.79, straps[-1] + 0.5, YC + 0.785, 0.19, 0.29, 0.06)
# Q2 collectors on Metal1 and Metal2, with columns up to Metal4 between the straps.
# Metal1 is 1.5 um high under the device's collector strips and no wider than the device,
# since Metal1 carried the current down to the lower cuts and in from beyond the device.
# The end columns have half the cuts, since each is fed from one side only.
# Metal2 to Metal4 stop WIDE below the emitter bar (flipped row), whose Metal2 runs the row's length.
x1, x2, port = emitters[0] - 4.55, emitters[-1] + 4.55, 151.0
top2 = YC - BAR[1] - WIDE
box("M1", emitters[0] - 0.925, YC - 2.5, emitters[-1] + 0.925, YC - 1.01)
box("M2", x1, YC - 5.3, x2, top2)
array("Via1", emitters[0] - 0.925, YC - 2.5, emitters[-1] + 0.925, YC - 1.01, 0.19, 0.29, 0.06)
for c1, c2 in columns_of([x_q2]):
    y1 = YC - 3.15 if c1 < emitters[0] or c1 > emitters[-1] else YC - 5.3
    stack(c1, y1, c2, top2, "M2", "M4")
    array("Via4", c1, y1, c2, top2, 0.19, 0.29, 0.06)
# Metal3 and Metal4 of the output sheet keep WIDE from the straps and the bar,
# and TopMetal1 keeps 1.64 um from the bypass cap's plate above (TM1.b)
left, above = straps[0] - 0.5 - WIDE, YC - BAR[0] + WIDE
for a, b in ((x1, left), (emitters[-1] + 1.35, port + 0.5)):
    box("M3", a, YC - 5.3, b, YC + 3.9)
    box("M4", a, YC - 5.3, b, YC + 3.9)
    if min(b, port - 0.5) > a:
        stack(a, YC - 5.3, min(b, port - 0.5), YC + 3.9, "M3", "M5")
box("M3", x1, above, port + 0.5, YC + 3.9)
box("M4", x1, above, port + 0.5, YC + 3.9)
# the cuts over the straps stand 0.3 um in from the end pieces' own, so the two grids keep their space
inner = (left + 0.3, emitters[-1] + 1.05)
stack(inner[0], above, inner[1], YC + 3.9, "M3", "M5")
sheet(x1, x2, port, YC + 3.7, "M5", "TM2")

# emitter returns, wide Metal3 from the emitter buses to the port stacks
E1, E2 = row1["e1"][0], row3["e2"][0]
for x1, y1, x2, y2 in (E1, E2):
    box("M3", x1, 2.0, x2, y2)
    array("Via2", x1, y1, x2, y2, 0.19, 0.29, 0.06)

# reference collectors, a Metal1 plate over each pair
for xs in (x_ref1, x_ref2):
    box("M1", xs[0] - 0.925, Y1 + 1.01, xs[-1] + 0.925, Y1 + 5.3)
# compensation resistors, base bus up to the collector bus
for lo, hi, xs in ((rr1_lo, rr1_hi, x_ref1), (rr2_lo, rr2_hi, x_ref2)):
    box("M1", lo[0], Y1 - 5.5, lo[2], lo[3])
    box("M1", lo[0], Y1 - 5.5, xs[0] - 0.5, Y1 - 4.5)
    box("M1", hi[0], hi[1], hi[2], Y1 + 5.3)
    box("M1", hi[0], Y1 + 4.3, xs[0] - 0.5, Y1 + 5.3)

# reference emitters down to the ring, stage 2's beside the bias2 stack under its second reference
for xs in (x_ref1, x_ref2b):
    box("M3", xs[0] - 0.925, -5.0, xs[-1] + 0.925, Y1 + 0.77)
    array("Via2", xs[0] - 0.925, Y1 - 0.785, xs[-1] + 0.925, Y1 + 0.77, 0.19, 0.29, 0.06)

# stage 1 base bus, Metal2 under the references
box("M2", 84.0, Y1 - 5.5, x_q1a[0], Y1 - 2.0)
# Q1 base-emitter cap plates
box("TM1", 89.5, 10.0, 95.0, 12.0)
box("M5", 105.0, 2.0, E1[0] + 2.0, 8.0)

# reference 1 to rb1 and up to the iref1 track
box("M1", 19.0, Y1 + 4.3, x_ref1[0], Y1 + 6.3)
box("M1", 19.0, Y1 + 4.3, 20.0, rb1_lo[3])
box("M1", 2.0, rb1_hi[1], rb1_hi[2], 31.6)
RISER = (pair[0][2][-1] + pair[0][3][0]) / 2 - 0.7   # between the second qb and the second qa
stack(RISER, Y1 + 4.4, RISER + 1.4, Y1 + 6.2, "M1", "M4")
box("M4", RISER, Y1 + 4.4, RISER + 1.4, TRACK["iref1"] + 0.7)
array("Via3", RISER, TRACK["iref1"] - 0.7, RISER + 1.4, TRACK["iref1"] + 0.7, 0.19, 0.29, 0.06)

# cascode base 1, to its cap and divider
box("M1", 106.6, YC + 4.5, x_q2[0], YC + 5.5)
stack(123.6, 36.1, 127.0, 39.6, "M1", "TM1")
box("TM1", 123.6, 37.0, 131.0, 41.0)
box("M5", 121.5, 54.0, 128.5, 58.0)
stack(121.5, 56.0, 125.0, 58.0, "M3", "M5")
box("M1", 105.02, top1_hi[1], 105.98, bot1_lo[3])
box("M1", 105.02, top1_hi[1], 107.5, bot1_lo[3])
box("M1", 106.6, YC + 4.5, 107.5, bot1_lo[3])
box("M1", 105.02, bot1_hi[1], 105.98, 57.8)
stack(105.02, 38.0, 105.98, top1_lo[3], "M1", "M5")
box("M5", 105.02, 38.0, 105.98, 92.0)

# c1 sheet to rsh1, and rsh1 up to vcc
box("M3", 151.0, YC - 5.3, 172.0, 42.6)
stack(156.02, 41.3, 165.98, rsh1_lo[3], "M1", "M3")
stack(156.02, rsh1_hi[1], 165.98, 46.2, "M1", "M5")
box("M5", 160.0, 45.0, 162.0, 92.0)

# interstage caps, c1 on the top plates and b2 below
box("TM1", 172.0, 30.5, 183.0, 35.5)
box("TM1", 213.0, 40.0, 217.0, 50.0)
box("M5", 212.0, 29.4, 218.0, 62.2)
box("M5", 218.0, 4.0, 246.0, 30.0)
# stage 2 base bus, Metal2 under the references
box("M1", 240.0, 11.0, 249.5, Y1 - 2.0)
box("M2", 240.0, 11.0, x_q3[0][0], Y1 - 2.0)
array("Via1", 246.5, 11.0, 249.5, Y1 - 2.0, 0.19, 0.29, 0.06)

# reference 2 to rb2 and up to the iref2 track
stack(258.0, rb2_hi[1], 259.98, 9.6, "M1", "M4")
box("M4", 258.0, rb2_hi[1], 262.3, 9.6)
box("M4", 260.9, rb2_hi[1], 262.3, TRACK["iref2"] + 0.7)
stack(260.9, Y1 + 4.0, 262.3, Y1 + 5.3, "M1", "M4")
array("Via3", 260.9, TRACK["iref2"] - 0.7, 262.3, TRACK["iref2"] + 0.7, 0.19, 0.29, 0.06)
box("M1", 250.02, 1.0, 258.0, rb2_lo[3])

# cascode base 2, to its three caps and divider
for xc in CAS2:
    box("M1", xc - 1.2, YC + 4.5, xc + 1.2, 41.2)
    stack(xc - 1.2, 37.6, xc + 1.2, 41.2, "M1", "TM1")
    box("TM1", xc - 1.2, 37.6, xc + 1.2, 43.5)
    box("M5", xc - 8.0, 63.5, xc + 8.0, 68.0)
    stack(xc - 8.0, 66.0, xc + 8.0, 68.0, "M3", "M5")
box("M1", 252.02, YC + 4.5, x_q4[0][0], YC + 5.5)
box("M1", 252.02, YC + 5.5, 252.98, bot2_lo[3])
box("M1", 252.02, bot2_lo[1], 256.98, bot2_lo[3])
box("M1", 256.02, bot2_lo[1], 256.98, top2_lo[3])
# up on Metal4 over the pmos row's foot to the gnd trunk
box("M1", 252.02, bot2_hi[1], 252.98, 56.0)
stack(252.02, 54.0, 252.98, 56.0, "M1", "M4")
box("M4", 252.02, 54.0, 252.98, 68.0)
array("Via3", 252.02, 66.0, 252.98, 68.0, 0.19, 0.29, 0.06)
stack(256.02, top2_hi[1], 256.98, 59.0, "M1", "M5")
box("M5", 256.02, top2_hi[1], 256.98, 92.0)

# c2 sheet to rsh2, and rsh2 up to vcc
box("M3", x_q4[-1][-1], YC - 5.3, XW - 3.0, 40.4)
stack(XW - 13.48, 39.4, XW - 3.52, rsh2_lo[3], "M1", "M3")
stack(XW - 13.48, rsh2_hi[1], XW - 3.52, 45.2, "M1", "M5")
box("M5", XW - 10.0, 44.0, XW - 8.0, 92.0)

# supply trunks, vcc on Metal5 and gnd on Metal3
box("M5", 0.0, 89.0, XW, 92.0)
box("M3", -5.0, 56.0, 125.0, 58.0)
box("M3", 250.0, 66.0, XW + 5.0, 68.0)

# bias core channel
for net, y in TRACK.items():
    x1 = {"gnd": -5.0, "iref1": RISER}.get(net, -2.0)
    x2 = {"iref2": PEND + 1.0, "eb": 129.0}.get(net, TRACK_END)
    w = WIDTH.get(net, 0.5) / 2
    box("M3", x1, y - w, x2, y + w)

# delta-Vbe pair: qb collectors and emitters up to their tracks, each row at its own emitters,
# qa emitters on Metal3 to the gnd trunk, each row's base bus to the a track
for row, (y, xs_row) in enumerate(zip(PAIR_ROWS, pair)):
    for kind, xs in zip(ORDER, xs_row):
        if kind == "B":
            drop(xs[1 + 4 * row], y, "M2", "eb")
            drop(xs[3 + 4 * row] + STEP / 2, y + 4.8, "M1", "b")
        else:
            box("M3", xs[0] - 0.925, min(y - 0.785, 56.0), xs[0] + 0.925, max(y + 0.77, 58.0))
            array("Via2", xs[0] - 0.925, y - 0.785, xs[0] + 0.925, y + 0.77, 0.19, 0.29, 0.06)
drop(pair[0][-1][-1] + 1.6, PAIR_ROWS[0] - 5.0, "M1", "a")
box("M1", pair[0][-1][-1] + 0.9, PAIR_ROWS[0] - 5.5, pair[0][-1][-1] + 1.9, PAIR_ROWS[0] - 4.5)
drop(pair[1][0][0] - 2.0, PAIR_ROWS[1] - 5.0, "M1", "a")
box("M1", pair[1][0][0] - 2.3, PAIR_ROWS[1] - 5.5, pair[1][0][0] - 0.9, PAIR_ROWS[1] - 4.5)
box("M1", 123.02, 56.2, 124.98, rd_lo[3])
stack(123.02, 56.2, 124.98, 57.8, "M1", "M3")
drop(124.0, rd_hi[1] + 0.15, "M1", "eb")

# start-up nmos, sources down to the gnd trunk
for (_, _, _, drain, gate), (gate_bar, strips) in zip(NMOS, nmos):
    sx, dx = strips["s"][0], strips["d"][0]
    box("M1", sx - 0.3, gate_bar[1], gate_bar[2], gate_bar[3])
    drop(sx, gate_bar[3] + 0.25, "M1", gate)
    pad = strips["dpad"][0]
    drop(dx, (pad[1] + pad[3]) / 2, "M2", drain)
    pad = strips["spad"][0]
    box("M2", pad[0], 56.2, pad[2], pad[3])
    stack(sx - 0.3, 56.2, sx + 0.3, 57.8, "M2", "M3")

# pmos sources and well ties to vcc
stack(PX + 3.3, PY + 21.5, PEND - 0.5, PY + 22.3, "M1", "M5")
box("M5", PX + 3.3, PY + 21.5, PEND - 0.5, 89.0)
stack(PX + 3.3, PY - 3.0, PEND - 0.5, PY - 2.2, "M1", "M2")
# The bus carries 3.4 mA at 1.5 times tt, so Metal2 fills down to the lower tie
# and a Metal3 band runs under it
box("M2", PX - 2.8, PY - 3.0, PEND + 0.6, PY + 0.9)
array("Via2", PX + 0.5, PY - 3.0, PEND + 0.6, PY - 1.2, 0.19, 0.29, 0.06)
box("M3", PX - 2.8, PY - 3.0, PEND + 0.6, PY - 1.2)
array("Via1", PX + 1.58, PY + 0.2, PX + 2.42, PY + 0.9, 0.19, 0.29, 0.05)
stack(PX - 2.8, PY - 3.0, PX - 0.2, PY + 0.9, "M2", "M5")
box("M5", PX - 2.8, PY - 3.0, PX - 0.2, 92.0)

# small well: tie and sources up to the vcc trunk, mon's drain to nd and gate to b,
# the pull-up's drain to st and gate to gnd
stack(SX + 1.2, SY - 1.0, SX + 2.2, SY + 4.0, "M1", "M2")
box("M2", SX + 1.2, SY - 1.6, SX + 11.3, SY - 0.9)
stack(SX + 0.6, SY - 1.6, SX + 2.2, 92.0, "M2", "M5")
for sp in mon["spad"]:
    box("M2", sp[0], SY - 1.6, sp[2], sp[3])
dp = mon["dpad"][0]
drop(mon["d"][0], (dp[1] + dp[3]) / 2, "M2", "nd")
# the gate's drop sits left of the drain's, which is at the bar's middle
drop(mon_gate[0] + 0.6, mon_gate[3] + 0.25, "M1", "b")
sx, dx = pull["s"][0], pull["d"][0]
box("M1", sx - 0.18, SY - 0.05, sx + 0.18, SY + 0.35)
array("Via1", sx - 0.145, SY + 0.005, sx + 0.145, SY + 0.295, 0.19, 0.29, 0.05)
box("M2", sx - 0.145, SY - 1.6, sx + 0.145, SY + 0.295)
box("M1", dx - 0.08, SY - 1.15, dx + 0.08, SY + 0.3)
box("M1", dx - 0.145, SY - 1.145, dx + 0.145, SY - 0.855)
drop(dx, SY - 1.0, "M1", "st")
drop((pull_gate[0] + pull_gate[2]) / 2, pull_gate[3] + 0.25, "M1", "gnd")
# mirror sources onto the bus, drains to their tracks, gates on one bar, the diode on b
for (_, _, _, _, drain), (gate_bar, strips) in zip(PMOS, pmos):
    sources = strips["spad"]
    box("M2", sources[0][0], sources[0][1], sources[-1][2], PY + 0.9)
    d = strips["dpad"]
    if drain in WIDTH:
        # mirror outputs, a wide drain bar and a wide drop to their track
        w = WIDTH[drain]
        xd, y1, y2 = strips["d"][-1], d[0][1] - 1.0, d[0][3] + 0.05
        box("M2", d[0][0], y1, d[-1][2], y2)
        stack(xd - w / 2, y1, xd + w / 2, y2, "M2", "M4")
        box("M4", xd - w / 2, TRACK[drain] - w / 2, xd + w / 2, y2)
        array("Via3", xd - w / 2, TRACK[drain] - w / 2, xd + w / 2, TRACK[drain] + w / 2, 0.19, 0.29, 0.06)
    else:
        box("M2", d[0][0], d[0][1] - 0.05, d[-1][2], d[0][3] + 0.05)
        drop(strips["d"][-1], (d[0][1] + d[0][3]) / 2, "M2", drain)
    if drain == "b":
        xt = strips["d"][0]
        box("M2", xt - 0.15, d[0][1], xt + 0.15, gate_bar[3])
        array("Via1", xt - 0.15, gate_bar[1], xt + 0.15, gate_bar[3], 0.19, 0.29, 0.03)
box("M1", pmos[0][0][0], pmos[0][0][1], pmos[-1][0][2], pmos[0][0][3])

# ---------------------------------------------------------------- ports
# RF ports on TopMetal2 where the inductors connect
stack(84.0, 3.0, 90.0, 17.0, "M1", "TM2")
label("TM2", 84.0, -6.0, 90.0, 17.0, "b1")
stack(E1[0], 2.0, E1[2], 10.0, "M3", "TM2")
label("TM2", E1[0], -6.0, E1[2], 10.0, "e1")
stack(151.0, YC - 5.3, 172.0, YC + 4.4, "M3", "TM2")
label("TM2", 154.5, YC - 5.3, 170.5, YT + 6.0, "c1")
stack(228.0, 4.0, 246.0, 12.0, "M1", "TM2")
label("TM2", 228.0, -6.0, 246.0, 12.0, "b2")
stack(E2[0], 2.0, E2[2], 10.0, "M3", "TM2")
label("TM2", E2[0], -6.0, E2[2], 10.0, "e2")
stack(XW - 13.0, 24.0, XW - 3.0, 36.0, "M3", "TM2")
label("TM2", XW - 13.0, 24.0, XW + 6.0, 36.0, "c2")
# bias and supply
stack(2.0, 30.63, 10.0, 37.0, "M1", "TM2")
label("TM2", -6.0, 30.63, 10.0, 37.0, "bias1")
stack(250.02, 1.0, 258.0, rb2_lo[3], "M1", "TM2")
label("TM2", 250.02, -6.0, 258.0, rb2_lo[3], "bias2")
stack(200.0, 89.0, 210.0, 92.0, "M5", "TM2")
label("TM2", 200.0, 89.0, 210.0, YT + 6.0, "vcc")

# ---------------------------------------------------------------- tap ring
# sides first, the cuts of the upright ones stopping short of the corners
for x1, y1, x2, y2, cy1, cy2 in ((-6, -6, XW + 6, -4, -6, -4), (-6, YT + 4, XW + 6, YT + 6, YT + 4, YT + 6),
                                 (-6, -6, -4, YT + 6, -3, YT + 3), (XW + 4, -6, XW + 6, YT + 6, -3, YT + 3)):
    for name in ("Activ", "M1", "M2", "M3"):
        box(name, x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3)
    box("pSD", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    array("Cont", x1 + 0.3, cy1 + 0.3, x2 - 0.3, cy2 - 0.3, 0.16, 0.2, 0.15)
    array("Via1", x1 + 0.3, cy1 + 0.3, x2 - 0.3, cy2 - 0.3, 0.19, 0.29, 0.1)
    array("Via2", x1 + 0.3, cy1 + 0.3, x2 - 0.3, cy2 - 0.3, 0.19, 0.29, 0.1)
label("M3", -5.7, 40.0, -4.3, 44.0, "gnd")

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)

# ---------------------------------------------------------------- fill exclusion
# The kit's nofill layers over the RF devices, b1, c1, b2, c2 and the leads,
# so that chip-level fill adds no metal or poly there, into a second GDS.
# The kit's Magic rules read them as fill obstructions on each metal plane that
# shield the wires, and the extracted wiring then falls from 1482 to 997 fF,
# so the signed-off GDS has none.
# Activ.nofill is left out, because Magic then finds no npn13G2 under it.
NOFILL = [
    (82.0, -6.0, 174.0, 40.0),      # stage 1 with the b1, e1 and c1 stacks
    (127.0, 38.0, 157.0, 66.0),     # cascode base 1 bypass
    (152.0, 40.0, 173.0, YT + 6.0), # c1 lead
    (172.0, -6.0, 250.0, 63.0),     # interstage caps and the b2 stack
    (226.0, -6.0, XW + 6.0, 45.0),  # stage 2 with the b2, e2 and c2 stacks
    (264.0, 41.0, 337.0, 65.0),     # cascode base 2 bypass
]
for x1, y1, x2, y2 in NOFILL:
    for number in (5, 8, 10, 30, 50, 67, 126, 134):
        top.shapes(ly.layer(number, 23)).insert(db.DBox(x1, y1, x2, y2))
ly.write(OUT_NOFILL)
