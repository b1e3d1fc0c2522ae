"""The lines block's extracted view: the project's own netlist, since Magic cannot extract a spiral.

It holds the inductor2 instances of circuits/lines.sp, each terminal fed through its lead's series
resistance (TopMetal2, 11 mohm a square in the kit's Magic extraction rules, ihp-sg13g2-extract.tech,
over the lead's drawn length and 10 um width: DC, so a bound from below at 10 GHz), its lead's series
inductance as inductor2's lxp and lxm (layout/lines.py's hand estimate from the drawn lead: signoff takes
no inductor element in an extracted view, and Magic extracts none), and Magic's
capacitance of the leads from the leads-only copy of the layout (signoff extract layout/lines_leads.toml lines_leads),
copied as Magic wrote it. The lead lengths come from the table that layout/lines.py writes with the
layout, one row a terminal of each instance.

    python3 scripts/lines_netlist.py --lines circuits/lines.sp --leads build/extracted/lines_leads.spice \
        --table build/gds/lines_leads.csv -o build/extracted/lines_own.spice
"""

import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_text import NetlistError, subckt  # noqa: E402,F401

SHEET_OHM = 0.011     # TopMetal2, ohm a square (ihp-sg13g2-extract.tech: resist metal7 11 mohm)
LEAD_WIDTH_UM = 10.0  # layout/lines.py, W


def inductors(body):
    """{instance: (p, m, sub, params text)} of the inductor2 lines."""
    out = {}
    for s in body:
        f = s.split()
        if f[0][0] in "xX":
            if len(f) < 5 or f[4].lower() != "inductor2":
                raise NetlistError(f"not an inductor2 line: {s!r}")
            out[f[0].lower()] = (f[1], f[2], f[3], " ".join(f[5:]))
    if not out:
        raise NetlistError("no inductor2 in the lines block")
    return out


def capacitors(body):
    """Magic's capacitor lines, each checked to be NAME NODE NODE VALUE."""
    out = []
    for s in body:
        f = s.split()
        if f[0][0] not in "cC" or len(f) != 4:
            raise NetlistError(f"the leads' netlist holds more than capacitors: {s!r}")
        try:
            float(f[3])
        except ValueError:
            raise NetlistError(f"not a capacitance: {s!r}") from None
        out.append(f)
    return out


def lead_lengths(rows):
    """{(instance, terminal): (length um, inductance pH)} from the layout's table; terminal p or m."""
    out = {}
    for r in rows:
        try:
            key, n, lph = (r["instance"].lower(), r["terminal"]), float(r["length_um"]), float(r["l_ph"])
        except (KeyError, ValueError, TypeError):
            raise NetlistError(f"garbled lead row: {r}") from None
        if r["terminal"] not in ("p", "m") or n <= 0 or not 0 <= lph < 2 * n or key in out:
            raise NetlistError(f"bad lead row: {r}")
        out[key] = (n, lph)
    return out


def without_leads(params):
    """an instance's parameter text without lxp and lxm, which the extracted view sets from the layout."""
    return " ".join(w for w in params.split() if w.split("=")[0].lower() not in ("lxp", "lxm"))


def build(lines_text, leads_text, rows):
    ports, body = subckt(lines_text, "lines")
    ind = inductors(body)
    lports, lbody = subckt(leads_text, "lines_leads")
    if lports != ports:
        raise NetlistError(f"the leads' ports {lports} are not the block's {ports}")
    caps = capacitors(lbody)
    length = lead_lengths(rows)
    missing = [(x, t) for x in ind for t in ("p", "m") if (x, t) not in length]
    extra = [k for k in length if k[0] not in ind]
    if missing or extra:
        raise NetlistError(f"lead table and lines.sp disagree: missing {missing}, unknown {extra}")
    out = ["* lines: the project's extracted view (scripts/lines_netlist.py): inductor2 as in circuits/lines.sp,",
           "* each terminal through its lead's resistance, the leads' inductance estimates as lxp and lxm, and",
           "* Magic's capacitance of the leads",
           ".subckt lines " + " ".join(ports)]
    for x, (p, m, sub, params) in ind.items():
        nodes = []
        for t, net in (("p", p), ("m", m)):
            r = SHEET_OHM * length[(x, t)][0] / LEAD_WIDTH_UM
            nodes.append(f"{x}_{t}")
            out.append(f"R{x}_{t} {net} {x}_{t} {r:.4g}")
        out.append(f"{x.upper()} {nodes[0]} {nodes[1]} {sub} inductor2 {without_leads(params)} "
                   f"lxp={length[(x, 'p')][1]:g}p lxm={length[(x, 'm')][1]:g}p")
    out += [" ".join(c) for c in caps]
    out.append(".ends lines")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lines", required=True)
    ap.add_argument("--leads", required=True)
    ap.add_argument("--table", required=True)
    ap.add_argument("-o", "--output", required=True)
    a = ap.parse_args(argv)
    try:
        with open(a.table, newline="") as f:
            rows = list(csv.DictReader(f))
        text = build(open(a.lines).read(), open(a.leads).read(), rows)
    except (OSError, NetlistError) as e:
        print(f"lines_netlist: {e}", file=sys.stderr)
        return 1
    with open(a.output, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
