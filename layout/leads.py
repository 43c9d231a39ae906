# Series leads of the drawn core

"""Estimates the series inductance and resistance of lna_core's RF leads.

The capacitance-only extraction leaves out every wire's inductance and
resistance. This script measures each segment and stack of layout/leads.toml
on the drawn GDS and writes models/lna_core_leads.sp, a subcircuit of one
resistor and one inductor a port, which cells/nisla_front.sp places between
the lumped inductors and lna_core.

Inductance of a segment: the self-inductance of a straight bar of
rectangular cross section (F. W. Grover, Inductance Calculations: Working
Formulas and Tables, the section on straight bars of rectangular cross
section),

    L = 0.2 l (ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l))  nH, l, w, t in mm,

with w the widest drawn metal across the segment and t the height of its
metal levels. Resistance: each metal's sheet resistance times l / w, the
metals in parallel, and each stack's cuts in parallel, each level in series.
A spread segment feeds the devices evenly along its length, so it counts a
third of its L and R. Sheet, cut and thickness figures are the typical
values of the SG13G2 Process Specification, sections 2.13, 2.14 and 2.16.
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import density  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/lna_core.gds"
LEADS = ROOT / "layout/leads.toml"
MODEL = ROOT / "models/lna_core_leads.sp"
PORTS = ["b1", "e1", "c1", "b2", "e2", "c2"]
COMMAND = "python3 layout/leads.py"

LAYERS = {
    "M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126, "TM2": 134,
    "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133,
}
# bottom and top of each metal above Activ in um, section 2.16
HEIGHT = {
    "M1": (0.64, 1.06), "M2": (1.60, 2.09), "M3": (2.63, 3.12), "M4": (3.66, 4.15),
    "M5": (4.69, 5.18), "TM1": (6.03, 8.03), "TM2": (10.83, 13.83),
}


class LeadError(Exception):
    """The estimate cannot run: no GDS, an undrawn segment or a garbled list."""


def bar_nh(length, width, thickness):
    """Self-inductance of a straight rectangular bar in nH, sizes in um."""
    l, s = length / 1000, (width + thickness) / 1000
    return 0.2 * l * (math.log(2 * l / s) + 0.50049 + s / (3 * l))


def load(gds):
    return density.load(gds, LAYERS, LeadError)


def across(region, box, along, dbu):
    """Drawn width of the region on the line across the box's middle, in um."""
    x1, y1, x2, y2 = box
    if along == "x":
        xm = (x1 + x2) / 2
        line = db.Edge(round(xm / dbu), round(y1 / dbu), round(xm / dbu), round(y2 / dbu))
    else:
        ym = (y1 + y2) / 2
        line = db.Edge(round(x1 / dbu), round(ym / dbu), round(x2 / dbu), round(ym / dbu))
    return sum(e.length() for e in (db.Edges([line]) & region).each()) * dbu


def segment(item, regions, dbu):
    """(R in ohm, L in nH) of one segment."""
    x1, y1, x2, y2 = item["box"]
    length = abs(x2 - x1) if item["along"] == "x" else abs(y2 - y1)
    conductance, widest = 0.0, 0.0
    for metal in item["metals"]:
        width = across(regions[metal], item["box"], item["along"], dbu)
        if width <= 0:
            raise LeadError(f"{item['port']} {item['name']}: no {metal} drawn across it")
        conductance += width / (density.SHEET[metal] * length)
        widest = max(widest, width)
    thickness = max(HEIGHT[m][1] for m in item["metals"]) - min(HEIGHT[m][0] for m in item["metals"])
    share = 1 / 3 if item.get("spread") else 1.0
    return share / conductance, share * bar_nh(length, widest, thickness)


def stack(item, regions, dbu):
    """R in ohm of one stack of cuts, in its box or count boxes at its pitch along x."""
    area = db.Region()
    for box in density.repeated(item):
        x1, y1, x2, y2 = (round(v / dbu) for v in box)
        area.insert(db.Box(x1, y1, x2, y2))
    total = 0.0
    for name in item["cuts"]:
        count = regions[name].inside(area).count()
        if count == 0:
            raise LeadError(f"{item['port']} {item['name']}: no {name} cut drawn")
        total += density.CUT_OHM[name] / count
    return total


def estimate(gds=GDS, leads=LEADS):
    """Rows (port, name, R, L, flags) for every segment and stack."""
    leads = Path(leads)
    if not leads.is_file():
        raise LeadError(f"{leads}: no lead list")
    listed = tomllib.loads(leads.read_text())
    if not listed.get("segment"):
        raise LeadError(f"{leads}: no [[segment]] in it")
    regions, dbu = load(gds)
    rows = []
    for item in listed.get("segment", []):
        r, l = segment(item, regions, dbu)
        rows.append((item["port"], item["name"], r, l, item))
    for item in listed.get("stack", []):
        rows.append((item["port"], item["name"], stack(item, regions, dbu), 0.0, item))
    return rows


def totals(rows):
    """Series R and L a port, of the parts outside the core's inner nodes."""
    out = {port: [0.0, 0.0] for port in PORTS}
    for port, _, r, l, item in rows:
        if not item.get("inside"):
            out[port][0] += r
            out[port][1] += l
    return out


def model(rows):
    sums = totals(rows)
    lines = [
        "* lna_core leads, series inductance and resistance",
        f"* Generated by {COMMAND} from the drawn GDS and layout/leads.toml; do not edit.",
        "",
        "* pin side first, then the core's port",
        ".subckt lna_core_leads " + " ".join(f"{p}_pin {p}" for p in PORTS),
    ]
    for port in PORTS:
        r, l = sums[port]
        lines.append(f"r{port} {port}_pin {port}_lead {r:.4f}")
        lines.append(f"l{port} {port}_lead {port} {l * 1000:.2f}p")
    lines.append(".ends lna_core_leads")
    return "\n".join(lines) + "\n"


def table(rows):
    lines = ["| Port | Part | R (ohm) | L (pH) |", "|---|---|---|---|"]
    for port, name, r, l, item in sorted(rows, key=lambda row: PORTS.index(row[0])):
        note = " (inside the core, not in the model)" if item.get("inside") else ""
        lines.append(f"| {port} | {name}{note} | {r:.3f} | {l * 1000:.1f} |")
    for port, (r, l) in totals(rows).items():
        lines.append(f"| {port} | in the model | {r:.3f} | {l * 1000:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--leads", default=LEADS)
    parser.add_argument("--model", default=MODEL)
    parser.add_argument("--table", action="store_true", help="print every part as a Markdown table")
    args = parser.parse_args(argv)
    try:
        rows = estimate(args.gds, args.leads)
    except LeadError as error:
        print(f"leads: {error}", file=sys.stderr)
        return 1
    Path(args.model).write_text(model(rows))
    if args.table:
        print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
