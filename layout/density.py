# Current density of the drawn core

"""Checks each listed path of the drawn GDS against the kit's current limits.

Every path in layout/paths.toml names a design current, a line drawn across
the current on one or more metals, and boxes whose cuts carry it. The drawn
width on the line and the cuts in each box must carry the design current
within the limits of the SG13G2 Process Specification, section 2.15
"Maximum Current Densities". signoff does not check current density.
"""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/lna_core.gds"
PATHS = ROOT / "layout/paths.toml"

# layer numbers, drawing datatype
LAYERS = {
    "M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126, "TM2": 134,
    "Cont": 6, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133,
}
# mA/um above the narrow width, and mA for a line at or below it
METAL = {
    "M1": (1.0, 0.36, 0.36), "M2": (2.0, 0.3, 0.6), "M3": (2.0, 0.3, 0.6), "M4": (2.0, 0.3, 0.6),
    "M5": (2.0, 0.3, 0.6), "TM1": (15.0, 0.0, 0.0), "TM2": (16.0, 0.0, 0.0),
}
# mA a cut
CUT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}


class DensityError(Exception):
    """The check cannot run: no GDS, no such layer or a garbled path list."""


def load(gds, layers=LAYERS, error=DensityError):
    """Flattened regions of every listed layer of the top cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise error(f"{gds}: no GDS, draw it first with make layout")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    regions = {}
    for name, number in layers.items():
        index = layout.find_layer(number, 0)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return regions, layout.dbu


def width(region, line, dbu):
    """Lengths of the line inside each drawn piece, in um."""
    x1, y1, x2, y2 = (round(v / dbu) for v in line)
    inside = db.Edges([db.Edge(x1, y1, x2, y2)]) & region
    return sorted(edge.length() * dbu for edge in inside.each())


def cuts(region, box, dbu):
    """Cuts wholly inside the box."""
    x1, y1, x2, y2 = (round(v / dbu) for v in box)
    return region.inside(db.Region(db.Box(x1, y1, x2, y2))).count()


def metal_capacity(name, pieces):
    limit, narrow, small = METAL[name]
    return sum(limit * w if w > narrow else small for w in pieces)


def check_path(path, regions, dbu):
    """One path: (capacity in mA, drawn widths, cut counts, failures)."""
    current = float(path["current"])
    failures, drawn, counted = [], {}, {}
    capacity = float("inf")
    if "line" in path:
        total = 0.0
        for name in path["metals"]:
            if regions[name].is_empty():
                raise DensityError(f"{path['name']}: layer {name} is not in the GDS")
            pieces = width(regions[name], path["line"], dbu)
            drawn[name] = sum(pieces)
            total += metal_capacity(name, pieces)
        capacity = total
        if total < current:
            failures.append(f"{path['name']}: drawn width carries {total:.2f} mA, needs {current:.2f} mA")
    for name in path.get("cuts", []):
        if regions[name].is_empty():
            raise DensityError(f"{path['name']}: layer {name} is not in the GDS")
        count = cuts(regions[name], path["box"], dbu)
        counted[name] = count
        carry = count * CUT[name]
        capacity = min(capacity, carry)
        if carry < current:
            failures.append(f"{path['name']}: {count} {name} cuts carry {carry:.2f} mA, needs {current:.2f} mA")
    if "line" not in path and not path.get("cuts"):
        raise DensityError(f"{path['name']}: neither a line nor cuts")
    return capacity, drawn, counted, failures


def read_paths(paths):
    paths = Path(paths)
    if not paths.is_file():
        raise DensityError(f"{paths}: no path list")
    listed = tomllib.loads(paths.read_text()).get("path", [])
    if not listed:
        raise DensityError(f"{paths}: no [[path]] in it")
    for path in listed:
        for key in ("name", "current"):
            if key not in path:
                raise DensityError(f"{paths}: a path has no {key}")
    return listed


def limit_text(path):
    parts = [f"{METAL[m][0]:g} mA/um {m}" for m in path.get("metals", [])]
    parts += [f"{CUT[c]:g} mA a {c} cut" for c in path.get("cuts", [])]
    return ", ".join(parts)


def run(gds=GDS, paths=PATHS):
    """Every path checked; returns (rows, failures)."""
    listed = read_paths(paths)
    regions, dbu = load(gds)
    rows, failures = [], []
    for path in listed:
        capacity, drawn, counted, failed = check_path(path, regions, dbu)
        rows.append((path, capacity, drawn, counted))
        failures += failed
    return rows, failures


def table(rows):
    lines = ["| Path | Current (mA) | Drawn width (um) | Cuts | Limit | Carries (mA) |",
             "|---|---|---|---|---|---|"]
    for path, capacity, drawn, counted in rows:
        width_text = " + ".join(f"{w:.2f} {m}" for m, w in drawn.items()) or ""
        cut_text = ", ".join(f"{n} {c}" for c, n in counted.items()) or ""
        lines.append(f"| {path['name']} | {float(path['current']):.2f} | {width_text} | {cut_text} "
                     f"| {limit_text(path)} | {capacity:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--paths", default=PATHS)
    parser.add_argument("--table", action="store_true", help="print the paths as a Markdown table")
    args = parser.parse_args(argv)
    try:
        rows, failures = run(args.gds, args.paths)
    except DensityError as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    if args.table:
        print(table(rows))
    for failure in failures:
        print(f"density: FAIL {failure}", file=sys.stderr)
    if failures:
        return 1
    print(f"density: {len(rows)} paths within the kit's current limits", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
