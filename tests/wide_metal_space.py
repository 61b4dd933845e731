"""Space between two wide lines of one metal, rules M1.e and Mn.e, on one GDS

Run with the Python that has the klayout module:

    $PYTHON_EXE tests/wide_metal_space.py CELL.gds RULES.json

RULES.json is the kit's rule table (sg13g2_tech_default.json beside its
KLayout deck). The kit's deck checks these rules as the space from a metal to
the wide part of the same metal, a check that does not report two lines that
are both wide. This measures that case: on Metal1 to Metal5, the space between
parts wider than the rule's width, over a parallel run longer than the rule's.

It prints, in um, one line per layer and then one per pair found:

    LAYER RULE pairs N
    LAYER RULE at X Y space S
"""

import json
import sys
from pathlib import Path

import klayout.db as db

# layer, GDS number, rule and its key in the kit's table
LAYERS = (("Metal1", 8, "M1.e", "M1_e"), ("Metal2", 10, "Mn.e", "Mn_e"), ("Metal3", 30, "Mn.e", "Mn_e"),
          ("Metal4", 50, "Mn.e", "Mn_e"), ("Metal5", 67, "Mn.e", "Mn_e"))


def main(gds, table):
    rules = json.loads(Path(table).read_text())["drc_rules"]
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"wide_metal_space: {gds} has {len(tops)} top cells")
    dbu = layout.dbu
    for name, number, rule, key in LAYERS:
        space, width, run = rules[key], rules[key + "_w"], rules[key + "_cr"]
        metal = db.Region(tops[0].begin_shapes_rec(layout.layer(number, 0)))
        metal.merge()
        # the parts wider than the rule's width: shrunk by half of it and grown back
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        pairs = wide.space_check(round(space / dbu), False, db.Metrics.Projection, None, round(run / dbu) + 1, None)
        print(f"{name} {rule} pairs {pairs.count()}")
        for pair in pairs.each():
            centre = pair.bbox().center()
            print(f"{name} {rule} at {centre.x * dbu:.3f} {centre.y * dbu:.3f} space {pair.distance() * dbu:.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: wide_metal_space.py CELL.gds RULES.json")
    main(sys.argv[1], sys.argv[2])
