"""The kit's wide-line spacing rules run without shielding: the stand-in for signoff's DRC on them
(signoff/pending, drc-wide-spacing).

The kit's KLayout deck checks M1.e, M1.f, Mn.e and Mn.f (Metal2 to Metal5) and TM2.bR as a separation
between a metal and its own wide part (the metal shrunk and grown back by half the rule's width), over
a parallel run longer than the rule's. KLayout shields such a check by default, and the wide part's
edges lie on the metal's own, so no neighbour is ever seen and the deck reports nothing. This runs the
same construction with shielding off, with the rule values read from the kit's rule file
(sg13g2_tech_default.json). TM2.bR leaves out TopMetal2 under the inductor marker, as the deck does.

    python3 scripts/wide_spacing.py build/gds/giastep.gds [--top giastep]

Prints each rule's count and up to five places (the pair's centre, um in the top cell's frame); exit 1
on any place, 2 on a file, cell or rule value it cannot read.
"""
import argparse
import json
import os
import sys

import klayout.db as db

RULE_FILE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                         "drc", "rule_decks", "sg13g2_tech_default.json")
IND = (27, 0)
# name, layer, the rule's key in the kit's file (value, key_w the width, key_cr the run), layer left out
RULES = [("M1.e", (8, 0), "M1_e", None), ("M1.f", (8, 0), "M1_f", None)]
RULES += [(f"{m}.{r}", layer, f"Mn_{r}", None)
          for m, layer in (("M2", (10, 0)), ("M3", (30, 0)), ("M4", (50, 0)), ("M5", (67, 0))) for r in "ef"]
RULES += [("TM2.bR", (134, 0), "TM2_bR", IND)]


class CheckError(Exception):
    pass


def rule_values(path=RULE_FILE):
    """{key: um} of the kit's rule file"""
    try:
        with open(path) as f:
            values = json.load(f)["drc_rules"]
    except (OSError, ValueError, KeyError) as e:
        raise CheckError(f"{path}: {e}") from None
    for _, _, key, _ in RULES:
        for k in (key, key + "_w", key + "_cr"):
            if not isinstance(values.get(k), (int, float)) or values[k] <= 0:
                raise CheckError(f"{path}: no positive value for {k}")
    return values


def places(layout, cell, layer, space, width, run, leave_out=None):
    """the unshielded places where a line wider than width has metal within space along a run over run"""
    def region(ld):
        return db.Region(cell.begin_shapes_rec(layout.layer(*ld))).merged()
    metal = region(layer)
    base = metal - region(leave_out) if leave_out else metal
    half = round(width / 2 / layout.dbu)
    wide = base.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Region.Euclidian, None,
                                   round(run / layout.dbu) + 1, None, False)
    seen, out = set(), []
    for ep in pairs.each():
        key = tuple(sorted(((e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in (ep.first, ep.second))))
        if key not in seen:
            seen.add(key)
            c = ep.bbox().center()
            out.append((c.x * layout.dbu, c.y * layout.dbu))
    return sorted(out)


def check(gds, top=None, values=None):
    """[(rule, [places])] for every rule"""
    if not os.path.isfile(gds):
        raise CheckError(f"{gds}: no such file")
    values = values if values is not None else rule_values()
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as e:
        raise CheckError(f"{gds}: {e}") from None
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise CheckError(f"{gds}: no cell {top}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{gds}: {len(tops)} top cells; name one with --top")
        cell = tops[0]
    return [(name, places(layout, cell, layer, values[key], values[key + "_w"], values[key + "_cr"], leave))
            for name, layer, key, leave in RULES]


def main(argv=None):
    a = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    a.add_argument("gds")
    a.add_argument("--top")
    a = a.parse_args(argv)
    try:
        result = check(a.gds, a.top)
    except CheckError as e:
        print(f"wide_spacing: {e}", file=sys.stderr)
        return 2
    found = 0
    for name, where in result:
        found += len(where)
        more = f" and {len(where) - 5} more" if len(where) > 5 else ""
        at = ", ".join(f"({x:g}, {y:g})" for x, y in where[:5])
        print(f"wide_spacing {a.gds} {name}: {len(where)}" + (f" at {at}{more}" if where else ""))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
