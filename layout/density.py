# Current density of the drawn core

"""Checks the drawn GDS against the kit's current limits.

Each stage of layout/paths.toml is a [[network]]: its plates, straps and via
stacks are cut from the drawn GDS on a fine grid and solved as a resistor
network, with the stage current injected where the devices inject it and
drawn off at the port. Every listed part of it is judged at its densest
point, current per width on each metal and current per cut on each via.
Every [[path]] names a design current, a line drawn across the current on
one or more metals, and boxes whose cuts carry it evenly. Limits are those
of the SG13G2 Process Specification, section 2.15 "Maximum Current
Densities", sheet and via resistances those of sections 2.13 and 2.14.
signoff does not check current density.
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np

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
# ohm a square, section 2.13, and ohm a cut, section 2.14
SHEET = {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088, "TM1": 0.018, "TM2": 0.011}
CUT_OHM = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}
# the via between each metal and the next
ABOVE = {"M1": "Via1", "M2": "Via2", "M3": "Via3", "M4": "Via4", "M5": "TopVia1", "TM1": "TopVia2"}

# Solve on a 0.1 um grid, so that a 0.21 um space always keeps one empty cell
# between two shapes and a 0.19 um cut covers at least one cell.
STEP = 0.1
# Average the current per width over a 1 um square of metal, the width of the
# stages' straps. The crowding at a sharp inner corner grows without bound as
# the grid shrinks, and the kit's limits are for a line's whole width.
WINDOW = 1.0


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


def pixels(mask, origin, box):
    """Cells of the mask whose centres lie in the box, as (rows, columns)."""
    x0, y0 = origin
    x1, y1, x2, y2 = box
    i1, i2 = max(0, math.ceil((x1 - x0) / STEP - 0.5)), math.floor((x2 - x0) / STEP - 0.5)
    j1, j2 = max(0, math.ceil((y1 - y0) / STEP - 0.5)), math.floor((y2 - y0) / STEP - 0.5)
    rows, columns = np.nonzero(mask[j1:j2 + 1, i1:i2 + 1])
    return rows + j1, columns + i1


def repeated(item):
    """An item's boxes, count of them at its pitch along x."""
    x1, y1, x2, y2 = item["box"]
    pitch = float(item.get("pitch", 0.0))
    return [(x1 + k * pitch, y1, x2 + k * pitch, y2) for k in range(int(item.get("count", 1)))]


class Network:
    """A stage's metals and cuts inside its box, solved for the stage current."""

    def __init__(self, spec, regions, dbu):
        self.name = spec["name"]
        self.current = float(spec["current"])
        self.metals = list(spec["metals"])
        x1, y1, x2, y2 = spec["box"]
        self.origin = (x1, y1)
        shape = (round((y2 - y1) / STEP), round((x2 - x1) / STEP))
        cell = round(STEP / dbu)
        corner = db.Point(round(x1 / dbu), round(y1 / dbu))

        # Rasterize each metal, with the share of each cell that it covers
        self.mask, self.node, self.cover = {}, {}, {}
        count = 0
        for metal in self.metals:
            if regions[metal].is_empty():
                raise DensityError(f"{self.name}: layer {metal} is not in the GDS")
            area = np.array(regions[metal].rasterize(corner, db.Vector(cell, cell), shape[1], shape[0]))
            cover = area / (cell * cell)
            mask = cover > 0.01
            node = np.full(shape, -1)
            node[mask] = np.arange(count, count + mask.sum())
            count += int(mask.sum())
            self.mask[metal], self.node[metal], self.cover[metal] = mask, node, np.where(mask, cover, 0.0)
        self.count = count

        # Join neighbours on each metal, a cell at a shape's edge conducting by the share it covers
        first, second, conductance = [], [], []
        for metal in self.metals:
            node, cover = self.node[metal], self.cover[metal]
            for a, b, ca, cb in ((node[:, :-1], node[:, 1:], cover[:, :-1], cover[:, 1:]),
                                 (node[:-1, :], node[1:, :], cover[:-1, :], cover[1:, :])):
                both = (a >= 0) & (b >= 0)
                first.append(a[both])
                second.append(b[both])
                conductance.append(np.minimum(ca, cb)[both] / SHEET[metal])

        # Join the metals through each cut, its conductance shared by the cells it covers
        self.cuts = {}
        box = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
        order = list(METAL)
        for lower, upper in zip(self.metals, self.metals[1:]):
            if order.index(upper) != order.index(lower) + 1:
                raise DensityError(f"{self.name}: metals must be listed from the lowest up, with none left out")
            via = ABOVE[lower]
            centres, cells = [], []
            for polygon in (regions[via] & box).each():
                bbox = polygon.bbox()
                cut = (bbox.left * dbu, bbox.bottom * dbu, bbox.right * dbu, bbox.top * dbu)
                rows, columns = pixels(self.mask[lower] & self.mask[upper], self.origin, cut)
                if len(rows) == 0:
                    if x1 < cut[0] and cut[2] < x2 and y1 < cut[1] and cut[3] < y2:
                        raise DensityError(f"{self.name}: the {via} cut at ({cut[0]:.3f}, {cut[1]:.3f}) "
                                           f"joins no {lower} to {upper}")
                    continue
                share = 1.0 / CUT_OHM[via] / len(rows)
                a, b = self.node[lower][rows, columns], self.node[upper][rows, columns]
                first.append(a)
                second.append(b)
                conductance.append(np.full(len(rows), share))
                centres.append(((cut[0] + cut[2]) / 2, (cut[1] + cut[3]) / 2))
                cells.append((a, b, share))
            self.cuts[via] = (centres, cells)
        self.first = np.concatenate(first)
        self.second = np.concatenate(second)
        self.conductance = np.concatenate(conductance)

        # Inject the sources and fix the grounds
        self.injected = np.zeros(count)
        for source in spec.get("sources", []):
            boxes = repeated(source)
            for part in boxes:
                nodes = self.nodes_in(source, part)
                self.injected[nodes] += float(source["share"]) * self.current / len(boxes) / len(nodes)
        self.grounded = np.zeros(count, dtype=bool)
        for ground in spec.get("grounds", []):
            for part in repeated(ground):
                self.grounded[self.nodes_in(ground, part)] = True
        if not spec.get("sources"):
            raise DensityError(f"{self.name}: no sources")

    def nodes_in(self, item, box):
        metal = item["metal"]
        if metal not in self.mask:
            raise DensityError(f"{self.name}: {item['name']} is on {metal}, which the network does not hold")
        rows, columns = pixels(self.mask[metal], self.origin, box)
        if len(rows) == 0:
            raise DensityError(f"{self.name}: {item['name']} finds no {metal} drawn at {list(box)}")
        return self.node[metal][rows, columns]

    def solve(self):
        """Node voltages in mV, currents in mA and conductances in S."""
        # Import scipy only here, so that leads.py can borrow load() under the layout script's Python
        from scipy.sparse import coo_matrix
        from scipy.sparse.csgraph import connected_components
        from scipy.sparse.linalg import spsolve

        n = self.count
        pairs = (np.concatenate([self.first, self.second]), np.concatenate([self.second, self.first]))
        adjacency = coo_matrix((np.concatenate([self.conductance] * 2), pairs), shape=(n, n)).tocsr()
        laplacian = (coo_matrix((np.asarray(adjacency.sum(axis=1)).ravel(), (np.arange(n), np.arange(n))),
                                shape=(n, n)) - adjacency).tocsr()

        # Fix one node of every net without a ground, once its sources balance
        fixed = self.grounded.copy()
        _, labels = connected_components(adjacency, directed=False)
        grounded_nets = set(labels[self.grounded])
        net_current = np.bincount(labels, weights=self.injected)
        for net in np.unique(labels):
            if net in grounded_nets:
                continue
            if abs(net_current[net]) > 1e-6 * self.current:
                raise DensityError(f"{self.name}: {net_current[net]:.3f} mA enters a net that has no ground")
            fixed[np.argmax(labels == net)] = True

        free = ~fixed
        voltage = np.zeros(n)
        voltage[free] = spsolve(laplacian[free][:, free].tocsc(), self.injected[free])
        self.voltage = voltage
        self.spread = {}

    def density(self, metal):
        """Current per width in mA/um over the metal's grid, averaged over WINDOW."""
        from scipy.ndimage import uniform_filter

        if metal in self.spread:
            return self.spread[metal]
        node, mask, cover = self.node[metal], self.mask[metal], self.cover[metal]
        volts = np.where(mask, self.voltage[node], 0.0)
        # Current per width across each cell edge, in mA/um
        across_x = np.minimum(cover[:, :-1], cover[:, 1:])
        across_y = np.minimum(cover[:-1, :], cover[1:, :])
        flow_x = np.where(across_x > 0, (volts[:, :-1] - volts[:, 1:]) / SHEET[metal] / STEP, 0.0)
        flow_y = np.where(across_y > 0, (volts[:-1, :] - volts[1:, :]) / SHEET[metal] / STEP, 0.0)
        jx = np.zeros(mask.shape)
        jy = np.zeros(mask.shape)
        jx[:, :-1] += flow_x / 2
        jx[:, 1:] += flow_x / 2
        jy[:-1, :] += flow_y / 2
        jy[1:, :] += flow_y / 2
        size = max(1, round(WINDOW / STEP))
        weight = uniform_filter(cover, size, mode="constant")
        spread = uniform_filter(np.hypot(jx, jy) * cover, size, mode="constant")
        self.spread[metal] = np.where(mask, spread / np.where(weight > 0, weight, 1.0), 0.0)
        return self.spread[metal]

    def cut_currents(self, via):
        """Each cut's centre and its current in mA."""
        if via not in self.cuts:
            raise DensityError(f"{self.name}: {via} lies between no two of its metals")
        centres, cells = self.cuts[via]
        flows = [abs(np.sum((self.voltage[a] - self.voltage[b]) * share)) for a, b, share in cells]
        return centres, flows

    def judge(self, part):
        """Densest point of one listed part: rows (layer, value, unit, limit, x, y)."""
        rows = []
        x1, y1, x2, y2 = part["box"]
        for metal in part.get("metals", []):
            if metal not in self.mask:
                raise DensityError(f"{self.name}: {part['name']} is on {metal}, which the network does not hold")
            spread = self.density(metal)
            r, c = pixels(self.mask[metal], self.origin, part["box"])
            if len(r) == 0:
                raise DensityError(f"{self.name}: {part['name']} finds no {metal} drawn")
            k = np.argmax(spread[r, c])
            x = self.origin[0] + (c[k] + 0.5) * STEP
            y = self.origin[1] + (r[k] + 0.5) * STEP
            rows.append((metal, float(spread[r[k], c[k]]), "mA/um", METAL[metal][0], x, y))
        for via in part.get("cuts", []):
            centres, flows = self.cut_currents(via)
            inside = [(f, x, y) for (x, y), f in zip(centres, flows) if x1 <= x <= x2 and y1 <= y <= y2]
            if not inside:
                raise DensityError(f"{self.name}: {part['name']} finds no {via} cut")
            flow, x, y = max(inside)
            rows.append((via, float(flow), "mA a cut", CUT[via], x, y))
        if not rows:
            raise DensityError(f"{self.name}: {part['name']} names neither metals nor cuts")
        return rows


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
    """The [[path]] and [[network]] entries of the list."""
    paths = Path(paths)
    if not paths.is_file():
        raise DensityError(f"{paths}: no path list")
    try:
        listing = tomllib.loads(paths.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DensityError(f"{paths}: {error}") from None
    listed, networks = listing.get("path", []), listing.get("network", [])
    if not listed and not networks:
        raise DensityError(f"{paths}: no [[path]] or [[network]] in it")
    for path in listed:
        for key in ("name", "current"):
            if key not in path:
                raise DensityError(f"{paths}: a path has no {key}")
    for network in networks:
        for key in ("name", "current", "box", "metals", "sources", "part"):
            if key not in network:
                raise DensityError(f"{paths}: network {network.get('name', '?')} has no {key}")
        items = [(item, ("name", "metal", "box", "share")) for item in network["sources"]]
        items += [(item, ("name", "metal", "box")) for item in network.get("grounds", [])]
        for item, keys in items:
            for key in keys:
                if key not in item:
                    raise DensityError(f"{paths}: a source or ground of {network['name']} has no {key}")
        for part in network["part"]:
            if "name" not in part or "box" not in part:
                raise DensityError(f"{paths}: a part of {network['name']} has no name or box")
    return listed, networks


def limit_text(path):
    parts = [f"{METAL[m][0]:g} mA/um {m}" for m in path.get("metals", [])]
    parts += [f"{CUT[c]:g} mA a {c} cut" for c in path.get("cuts", [])]
    return ", ".join(parts)


def run(gds=GDS, paths=PATHS):
    """Every path and network checked; returns (rows, judged, failures)."""
    listed, networks = read_paths(paths)
    regions, dbu = load(gds)
    rows, judged, failures = [], [], []
    for path in listed:
        capacity, drawn, counted, failed = check_path(path, regions, dbu)
        rows.append((path, capacity, drawn, counted))
        failures += failed
    for spec in networks:
        network = Network(spec, regions, dbu)
        network.solve()
        for part in spec["part"]:
            for layer, value, unit, limit, x, y in network.judge(part):
                judged.append((spec, part, layer, value, unit, limit, x, y))
                if value > limit:
                    failures.append(f"{spec['name']}, {part['name']}: {value:.3f} {unit} on {layer} at "
                                    f"({x:.2f}, {y:.2f}) at {network.current:g} mA, limit {limit:g}")
    return rows, judged, failures


def table(rows):
    lines = ["| Path | Current (mA) | Drawn width (um) | Cuts | Limit | Carries (mA) |",
             "|---|---|---|---|---|---|"]
    for path, capacity, drawn, counted in rows:
        width_text = " + ".join(f"{w:.2f} {m}" for m, w in drawn.items()) or ""
        cut_text = ", ".join(f"{n} {c}" for c, n in counted.items()) or ""
        lines.append(f"| {path['name']} | {float(path['current']):.2f} | {width_text} | {cut_text} "
                     f"| {limit_text(path)} | {capacity:.1f} |")
    return "\n".join(lines)


def network_table(judged):
    lines = ["| Stage | Part | Layer | Stage current (mA) | Densest point | At x, y (um) | Limit "
             "| Stage current at the limit (mA) |",
             "|---|---|---|---|---|---|---|---|"]
    for spec, part, layer, value, unit, limit, x, y in judged:
        current = float(spec["current"])
        reach = current * limit / value if value > 0 else float("inf")
        lines.append(f"| {spec['name']} | {part['name']} | {layer} | {current:g} | {value:.3f} {unit} "
                     f"| {x:.1f}, {y:.1f} | {limit:g} {unit} | {reach:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--paths", default=PATHS)
    parser.add_argument("--table", action="store_true", help="print the paths as a Markdown table")
    args = parser.parse_args(argv)
    try:
        rows, judged, failures = run(args.gds, args.paths)
    except DensityError as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    if args.table:
        print(network_table(judged))
        print()
        print(table(rows))
    for failure in failures:
        print(f"density: FAIL {failure}", file=sys.stderr)
    if failures:
        return 1
    print(f"density: {len(judged)} solved parts and {len(rows)} paths within the kit's current limits", file=sys.stderr)
    return 0

if __name__ == "__main__":
    sys.exit(main())
