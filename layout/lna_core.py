# lna_core layout

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path.append(os.path.join(KIT, "libs.tech/klayout/python"))
sys.path.append(os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = "build/layout/lna_core.gds"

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
npn_unit = None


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
    """One SG13_dev PCell at (x, y); returns its bounding box there."""
    cell = ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell.dbbox().moved(x, y)


# npn13G2 unit from the kit's cell library
def npn_cell():
    global npn_unit
    if npn_unit is None:
        kit = db.Layout()
        kit.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        npn_unit = ly.create_cell("npn13G2")
        npn_unit.copy_tree(kit.cell("npn13G2"))
    return npn_unit


PITCH = 6.7  # unit to unit, rings 0.4 apart


def npn_row(x0, y, units, flip=False):
    """A row of npn13G2 units, each (collector, base, emitter) by net name.

    Collectors join on a Metal1 bus on the collector side, bases on one on
    the base side, emitters on a Metal2 bus through the units' emitter pads.
    A base of "strap" is tied to the collector inside the unit's ring, as is
    a base on the collector's net. Returns the bus boxes by net and the
    unit centres.
    """
    s = -1 if flip else 1
    cell = npn_cell()
    xs = [x0 + i * PITCH for i in range(len(units))]
    mirror = db.DTrans(db.DTrans.M0) if flip else db.DTrans()
    for x, (c, b, e) in zip(xs, units):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y)) * mirror))
        box("M1", x - 0.3, y + s * 1.01, x + 0.3, y + s * 4.3)
        if b != "strap":
            box("M1", x - 0.3, y - s * 1.02, x + 0.3, y - s * 4.5)
        if b in ("strap", c):
            box("M1", x + 0.9, y + s * 0.985, x + 1.8, y + s * 1.275)
            box("M1", x + 0.9, y - s * 0.995, x + 1.8, y - s * 1.285)
            box("M2", x + 1.35, y - s * 1.285, x + 1.65, y + s * 1.275)
            array("Via1", x + 1.35, y + s * 0.985, x + 1.65, y + s * 1.275, 0.19, 0.29, 0.05)
            array("Via1", x + 1.35, y - s * 0.995, x + 1.65, y - s * 1.285, 0.19, 0.29, 0.05)
    # bus segments over runs of one net
    sides = [("M1", 1.0, 4.3, 5.3), ("M1", 1.0, -5.5, -4.5), ("M2", 0.925, -0.785, 0.77)]
    buses = {}
    for side, (metal, half, ya, yb) in enumerate(sides):
        i = 0
        while i < len(units):
            j = i
            while j + 1 < len(units) and units[j + 1][side] == units[i][side]:
                j += 1
            net = units[i][side]
            strapped = any(u[1] in ("strap", u[0]) for u in units[i:j])
            if side == 2 and strapped:
                # a strap sits beside each pad, so such pads stay apart
                for k in range(i, j + 1):
                    buses.setdefault(net, []).append((xs[k] - half, min(y + s * ya, y + s * yb), xs[k] + half, max(y + s * ya, y + s * yb)))
            elif net != "strap":
                bus = (xs[i] - half, min(y + s * ya, y + s * yb), xs[j] + half, max(y + s * ya, y + s * yb))
                box(metal, *bus)
                buses.setdefault(net, []).append(bus)
            i = j + 1
    return buses, xs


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
    return pcell("cmim", x, y, w=side, l=side)


def rppd(x, y, w, l):
    """An rppd of no bends; returns its lower and upper Metal1 contacts."""
    pcell("rppd", x, y, w=w, l=l, b="0", ps="0.18u")
    width, length = float(w[:-1]), float(l[:-1])
    return (x + 0.02, y - 0.43, x + width - 0.02, y - 0.13), (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)


def wire(metal, x1, y1, x2, y2, width):
    """A straight wire of one width between two points on a line."""
    h = width / 2
    box(metal, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


TRACK = {"gnd": 71.5, "eb": 72.5, "a": 73.5, "b": 74.5, "nd": 75.5, "st": 76.5, "iref1": 77.5, "iref2": 78.5}


def drop(x, y, metal, net):
    """From a terminal at (x, y) on metal, up to Metal4 and along it to the net's track."""
    stack(x - 0.3, y - 0.3, x + 0.3, y + 0.3, metal, "M4")
    ty = TRACK[net]
    box("M4", x - 0.2, min(y, ty) - 0.2, x + 0.2, max(y, ty) + 0.2)
    box("Via3", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)


def to_gnd(x1, y1, x2, y2, metal):
    """A terminal's metal down to a Metal3 ground trunk below it."""
    stack(x1, y1, x2, y2, metal, "M3")


# ---------------------------------------------------------------- placement
XW, YT = 480.0, 94.0     # inside of the tap ring
Y1, YC = 20.0, 31.6      # common-emitter and cascode rows

# stage 1: Q1 with its mirror reference (stage 1, Nx=2) on its left, Q2 above
ref1 = [("iref1", "strap", "gnd")] * 2
q1 = [("q1c", "b1", "e1")] * 20
row1, x1s = npn_row(30.0, Y1, ref1 + q1)
row2, x2s = npn_row(30.0 + 12 * PITCH, YC, [("c1", "cas1", "q1c")] * 10, flip=True)

# stage 2: Q3 with its mirror reference (stage 2, Nx=1) on its left, Q4 above
ref2 = [("iref2", "strap", "gnd")]
q3 = [("q3c", "b2", "e2")] * 30
row3, x3s = npn_row(262.0, Y1, ref2 + q3)
row4, x4s = npn_row(262.0 + PITCH, YC, [("c2", "cas2", "q3c")] * 30, flip=True)

# ---------------------------------------------------------------- stages
for rf_row, cas_row, cas_xs, out in ((row1, row2, x2s, "c1"), (row3, row4, x4s, "c2")):
    # common-emitter collector up into the cascode's emitter pads
    for x in cas_xs:
        box("M2", x - 0.4, Y1 + 4.3, x + 0.4, YC)
        array("Via1", x - 0.4, Y1 + 4.3, x + 0.4, Y1 + 5.3, 0.19, 0.29, 0.05)
    # cascode collector onto a Metal3 sheet over the row, between the straps
    for x in cas_xs[:-1]:
        stack(x + 2.15, YC - 5.3, x + 4.55, YC - 4.3, "M1", "M3")
    box("M3", cas_xs[0] + 0.6, YC - 5.3, cas_xs[-1] + 1.0, YC + 3.9)

# emitter returns: wide Metal3 sheets from the emitter buses to the lower edge
for row, net in ((row1, "e1"), (row3, "e2")):
    x1, y1, x2, y2 = row[net][0]
    box("M3", x1, 2.0, x2, y2)
    array("Via2", x1, y1, x2, y2, 0.19, 0.29, 0.06)

# mirror references' emitters straight down to the ring
for x in x1s[:2] + x3s[:1]:
    box("M3", x - 0.925, -5.0, x + 0.925, Y1 + 0.77)
    array("Via2", x - 0.925, Y1 - 0.785, x + 0.925, Y1 + 0.77, 0.19, 0.29, 0.06)

# ---------------------------------------------------------------- stage 1 ports
# b1: base bus left under the references to a stack at the left edge
box("M1", 2.0, Y1 - 5.5, x1s[2], Y1 - 4.5)
stack(2.0, 10.0, 10.0, 17.0, "M1", "TM2")
label("TM2", -6.0, 10.0, 10.0, 17.0, "b1")
# Q1's 165 fF base-emitter cap between the base stack and the emitter strap
cap(12.0, 2.0, "10.5u")
box("TM1", 9.5, 10.0, 13.0, 12.0)
box("M5", 23.0, 2.0, 61.0, 8.0)
# e1: wide stack under Q1, out to the lower edge
stack(60.0, 2.0, 110.0, 10.0, "M3", "TM2")
label("TM2", 60.0, -6.0, 110.0, 10.0, "e1")

# reference 1 and its 20 ohm base feed to bias1
rb1_lo, rb1_hi = rppd(12.0, 30.0, "10u", "0.5u")
box("M1", 19.0, Y1 + 4.3, x1s[0], Y1 + 5.3)
box("M1", 19.0, Y1 + 4.3, 20.0, rb1_lo[3])
box("M1", 2.0, rb1_hi[1], rb1_hi[2], 31.6)
stack(2.0, 30.63, 10.0, 37.0, "M1", "TM2")
label("TM2", -6.0, 30.63, 10.0, 37.0, "bias1")
stack(x1s[0] + 2.6, Y1 + 4.4, x1s[0] + 3.4, Y1 + 5.2, "M1", "M4")
box("M4", 32.6, Y1 + 4.4, 33.4, TRACK["iref1"] + 0.2)
box("Via3", 32.905, TRACK["iref1"] - 0.095, 33.095, TRACK["iref1"] + 0.095)

# cascode base 1: bypass cap beside Q2, divider on its left
cap(79.0, 29.0, "25.8u")
box("M1", 106.6, YC + 4.5, x2s[0], YC + 5.5)
stack(106.6, 35.0, 109.6, 38.2, "M1", "TM1")
box("TM1", 102.0, 35.0, 109.6, 38.2)
box("M5", 81.0, 54.0, 103.0, 58.0)
stack(81.0, 56.0, 103.0, 58.0, "M3", "M5")
top1_lo, top1_hi = rppd(72.0, 30.0, "1u", "3.7u")     # vcc to cas1
bot1_lo, bot1_hi = rppd(72.0, 36.0, "1u", "12.2u")    # cas1 to gnd
box("M1", 72.02, top1_hi[1], 72.98, bot1_lo[3])
stack(72.02, 34.0, 72.98, 35.6, "M1", "M3")
box("M3", 72.02, 34.3, 109.6, 35.3)
box("M1", 72.02, bot1_hi[1], 72.98, 58.0)
stack(72.02, 56.0, 72.98, 58.0, "M1", "M3")
stack(72.02, 28.9, 72.98, 29.87, "M1", "M5")
box("M5", 72.02, 28.9, 72.98, 92.0)

# c1: stack over the cascode's right half, to the interstage caps and the upper edge
box("M3", 150.0, YC - 5.3, 172.0, 42.6)
stack(150.0, YC - 5.3, 172.0, YC + 4.4, "M3", "TM2")
label("TM2", 155.0, YC - 5.3, 167.0, YT + 6.0, "c1")
# shunt loss across Lc1
rsh1_lo, rsh1_hi = rppd(156.0, 42.73, "10u", "2.4u")
stack(156.02, 41.3, 165.98, rsh1_lo[3], "M1", "M3")
stack(156.02, rsh1_hi[1], 165.98, 46.2, "M1", "M5")
box("M5", 160.0, 45.0, 162.0, 92.0)

# ---------------------------------------------------------------- interstage
cap(182.0, 30.0, "31.6u")    # cis_a, top plate c1
cap(216.2, 30.0, "31.6u")    # cis_b
box("TM1", 172.0, 30.5, 183.0, 35.5)
box("TM1", 213.0, 40.0, 217.0, 50.0)
box("M5", 212.0, 29.4, 218.0, 62.2)
box("M5", 218.0, 4.0, 246.0, 30.0)
# b2: stack at the lower edge, and the base bus left under reference 2
stack(228.0, 4.0, 246.0, 12.0, "M1", "TM2")
label("TM2", 228.0, -6.0, 246.0, 12.0, "b2")
box("M1", 240.0, 11.0, x3s[1], Y1 - 4.5)

# ---------------------------------------------------------------- stage 2 ports
stack(320.0, 2.0, 420.0, 10.0, "M3", "TM2")
label("TM2", 320.0, -6.0, 420.0, 10.0, "e2")

# reference 2 and its base feed to bias2
rb2_lo, rb2_hi = rppd(250.0, 8.0, "10u", "0.5u")
stack(258.0, rb2_hi[1], 259.98, 9.6, "M1", "M4")
box("M4", 258.0, rb2_hi[1], 262.3, 9.6)
box("M4", 261.7, rb2_hi[1], 262.3, TRACK["iref2"] + 0.2)
stack(261.6, Y1 + 4.4, 262.4, Y1 + 5.2, "M1", "M4")
box("Via3", 261.905, TRACK["iref2"] - 0.095, 262.095, TRACK["iref2"] + 0.095)
box("M1", 250.02, 1.0, 258.0, rb2_lo[3])
stack(250.02, 1.0, 258.0, rb2_lo[3], "M1", "TM2")
label("TM2", 250.02, -6.0, 258.0, rb2_lo[3], "bias2")

# cascode base 2: three bypass caps over the three Q4 groups, divider on the left
for k in range(3):
    xc = x4s[10 * k + 4] + PITCH / 2
    cap(xc - 10.5, 42.5, "21u")
    box("M1", xc - 1.2, YC + 4.5, xc + 1.2, 41.2)
    stack(xc - 1.2, 37.6, xc + 1.2, 41.2, "M1", "TM1")
    box("TM1", xc - 1.2, 37.6, xc + 1.2, 43.5)
    box("M5", xc - 8.0, 63.5, xc + 8.0, 68.0)
    stack(xc - 8.0, 66.0, xc + 8.0, 68.0, "M3", "M5")
box("M1", 252.02, YC + 4.5, x4s[0], YC + 5.5)
bot2_lo, bot2_hi = rppd(252.0, 40.0, "1u", "12.2u")   # cas2 to gnd
top2_lo, top2_hi = rppd(256.0, 54.0, "1u", "3.7u")    # vcc to cas2
box("M1", 252.02, YC + 5.5, 252.98, bot2_lo[3])
box("M1", 252.02, bot2_lo[1], 256.98, bot2_lo[3])
box("M1", 256.02, bot2_lo[1], 256.98, top2_lo[3])
box("M1", 252.02, bot2_hi[1], 252.98, 68.0)
stack(252.02, 66.0, 252.98, 68.0, "M1", "M3")
stack(256.02, top2_hi[1], 256.98, 59.0, "M1", "M5")
box("M5", 256.02, top2_hi[1], 256.98, 92.0)

# c2: stack at the right edge, with the shunt loss across Lout above it
box("M3", x4s[-1], YC - 5.3, 477.0, 40.4)
stack(467.0, 24.0, 477.0, 36.0, "M3", "TM2")
label("TM2", 467.0, 24.0, XW + 6.0, 36.0, "c2")
rsh2_lo, rsh2_hi = rppd(466.5, 40.5, "10u", "3.6u")
stack(466.52, 39.4, 476.48, rsh2_lo[3], "M1", "M3")
stack(466.52, rsh2_hi[1], 476.48, 45.2, "M1", "M5")
box("M5", 470.0, 44.0, 472.0, 92.0)

# ---------------------------------------------------------------- supplies
box("M5", 0.0, 89.0, XW, 92.0)
stack(200.0, 89.0, 210.0, 92.0, "M5", "TM2")
label("TM2", 200.0, 89.0, 210.0, YT + 6.0, "vcc")
box("M3", -5.0, 56.0, 125.0, 58.0)
box("M3", 250.0, 66.0, XW + 5.0, 68.0)

# ---------------------------------------------------------------- bias core
# delta-Vbe pair, 1:8, the single unit in the middle of its eight
qb = ("b", "a", "eb")
core, xcs = npn_row(45.0, 64.5, [qb] * 4 + [("a", "a", "gnd")] + [qb] * 4)
drop(xcs[2] + PITCH / 2, 69.3, "M1", "b")
drop(xcs[5] + PITCH / 2, 69.3, "M1", "b")
drop(xcs[4] - 0.8, 69.3, "M1", "a")
drop(xcs[3], 64.5, "M2", "eb")
drop(xcs[5], 64.5, "M2", "eb")
drop(xcs[4] + 0.3, 64.5, "M2", "gnd")
rd_lo, rd_hi = rppd(119.0, 61.5, "2u", "3.9u")       # delta-Vbe resistor, eb to gnd
box("M1", 119.02, 56.2, 120.98, rd_lo[3])
stack(119.02, 56.2, 120.98, 57.8, "M1", "M3")
drop(120.0, 65.68, "M1", "eb")

# start-up sense and pull-down
for x, w, l, drain, gate in ((104.0, "2u", "1u", "nd", "nd"), (109.0, "2u", "1u", "st", "nd"), (114.0, "1u", "0.5u", "b", "st")):
    gate_bar, strips = mos("nmosHV", x, 61.5, w, l)
    sx, dx = strips["s"][0], strips["d"][0]
    box("M1", sx - 0.3, gate_bar[1], gate_bar[2], gate_bar[3])
    drop(sx, gate_bar[3] + 0.25, "M1", gate)
    pad = strips["dpad"][0]
    drop(dx, (pad[1] + pad[3]) / 2, "M2", drain)
    pad = strips["spad"][0]
    box("M2", pad[0], 56.2, pad[2], pad[3])
    stack(sx - 0.3, 56.2, sx + 0.3, 57.8, "M2", "M3")

# pmos mirror, outputs and start-up pull-up in one well
box("NWell", 38.8, 79.9, 147.6, 88.9)
pcell("ntap1", 40.3, 81.0, w="1u", l="5u")
pcell("ntap1", 42.0, 87.4, w="104u", l="1u")    # well tie along the row, for latch-up
stack(42.1, 87.5, 145.9, 88.3, "M1", "M5")
box("M5", 42.1, 87.5, 145.9, 89.0)
box("M2", 36.0, 81.2, 147.0, 81.9)
array("Via1", 40.38, 81.2, 41.22, 81.9, 0.19, 0.29, 0.05)
stack(36.0, 81.2, 38.6, 81.9, "M2", "M5")
box("M5", 36.0, 81.2, 38.6, 92.0)
pull_bar, pull = mos("pmosHV", 44.0, 81.45, "0.3u", "10u", pads=False)
sx, dx = pull["s"][0], pull["d"][0]
box("M1", sx - 0.18, 81.4, sx + 0.18, 81.8)
array("Via1", sx - 0.145, 81.455, sx + 0.145, 81.745, 0.19, 0.29, 0.05)
box("M1", dx - 0.08, 80.3, dx + 0.08, 81.75)
box("M1", dx - 0.145, 80.305, dx + 0.145, 80.595)
drop(dx, 80.45, "M1", "st")
drop(49.3, 82.6, "M1", "gnd")
bars = []
for x, y, w, ng, drain in ((57.0, 81.0, "5u", 1, "nd"), (61.0, 81.0, "20u", 4, "b"), (67.0, 81.0, "20u", 4, "a"),
                           (73.0, 81.0, "240u", 48, "iref1"),
                           (118.5, 80.81, "166.08u", 32, "iref2")):   # 5.19u fingers, on the 5 nm grid
    gate_bar, strips = mos("pmosHV", x, y, w, "0.5u", ng)
    bars.append(gate_bar)
    d = strips["dpad"]
    box("M2", d[0][0], d[0][1] - 0.05, d[-1][2], d[0][3] + 0.05)
    drop(strips["d"][-1], (d[0][1] + d[0][3]) / 2, "M2", drain)
    if drain == "b":
        xt = strips["d"][0] + 0.8
        box("M2", xt - 0.15, d[0][1], xt + 0.15, gate_bar[3])
        array("Via1", xt - 0.15, gate_bar[1], xt + 0.15, gate_bar[3], 0.19, 0.29, 0.03)
box("M1", bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
for net, y in TRACK.items():
    x1 = {"gnd": -5.0, "iref1": 32.6}.get(net, 40.0)
    x2 = 262.3 if net == "iref2" else 125.0
    box("M3", x1, y - 0.25, x2, y + 0.25)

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
