# Wide-line spacing of the drawn core

"""Checks the drawn GDS against the kit's wide-line spacing rules.

The rules are M1.e and M1.f (SG13G2 Layout Rules, section 5.16) and M2.e to
M5.e and M2.f to M5.f (section 5.17): the least space beside a line wider
than a width, over a parallel run longer than a length. The values are read
from the kit's KLayout rule table. The kit's DRC deck, which signoff runs,
checks these rules as a shielded separation between the metal and its own
wide part. Where both lines are wide, each one's wide edge lies on its own
metal edge and shields the pair, so the deck reports a short space beside a
narrow line but none between two wide ones. This script makes the same
separation check with shielding off, on the signed-off drawing and on the
drawing for chip assembly.
"""

import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import density  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DRAWINGS = [ROOT / "build/layout/lna_core.gds", ROOT / "build/layout/lna_core_nofill.gds"]
RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# each metal with the key of its rules in the kit's table
METALS = {"M1": "M1", "M2": "Mn", "M3": "Mn", "M4": "Mn", "M5": "Mn"}


class SpacingError(Exception):
    pass


def rule_values(table=None):
    """The metal and the kit's (space, width, run) in um for each rule name, such as M2.e."""
    if table is None:
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise SpacingError("PDK_ROOT is not set, so the kit's rule table can't be found")
        table = Path(kit) / RULE_TABLE
    try:
        values = json.loads(Path(table).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise SpacingError(f"can't read the kit's rule table {table}: {error}") from error
    rules = {}
    for metal, key in METALS.items():
        for letter in ("e", "f"):
            names = [f"{key}_{letter}", f"{key}_{letter}_w", f"{key}_{letter}_cr"]
            missing = [name for name in names if name not in values]
            if missing:
                raise SpacingError(f"the kit's rule table has no {', '.join(missing)}")
            rules[f"{metal}.{letter}"] = (metal,) + tuple(float(values[name]) for name in names)
    return rules


def places(pairs):
    """Edge pairs as places: a pair found from both sides is one place."""
    found = {}
    for pair in pairs.each():
        edges = []
        for edge in (pair.first, pair.second):
            p1, p2 = sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)))
            edges.append((p1, p2))
        found.setdefault(frozenset(edges), pair.bbox().center())
    return sorted(found.values(), key=lambda p: (p.x, p.y))


def check(gds, rules):
    """Short spaces by rule name, each a list of places in um."""
    regions, dbu = density.load(gds, {name: density.LAYERS[name] for name in METALS}, SpacingError)
    found = {}
    for name, (metal, space, width, run) in rules.items():
        metal = regions[metal]
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        # the kit's own limits: wider than width, a projection longer than run, short of space
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        found[name] = [db.DPoint(p.x * dbu, p.y * dbu) for p in places(pairs)]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="*", default=DRAWINGS)
    parser.add_argument("--rules", help="the kit's rule table, in place of the one under PDK_ROOT")
    args = parser.parse_args(argv)
    failed = 0
    try:
        rules = rule_values(args.rules)
        for gds in args.gds:
            for name, where in check(gds, rules).items():
                if where:
                    failed += 1
                    _, space, width, run = rules[name]
                    at = ", ".join(f"({p.x:g}, {p.y:g})" for p in where[:3])
                    more = f" and {len(where) - 3} more" if len(where) > 3 else ""
                    print(f"spacing: FAIL {Path(gds).name} {name}: {len(where)} places under {space:g} um "
                          f"beside a line wider than {width:g} um over more than {run:g} um, at {at}{more}",
                          file=sys.stderr)
    except SpacingError as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 1
    if failed:
        return 1
    names = ", ".join(rules)
    print(f"spacing: {names} met on {', '.join(Path(g).name for g in args.gds)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
