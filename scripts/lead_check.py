"""The EM check of the leads' inductance estimates: one drawn inductor of the p line with its leads
(layout/lead_em.py, L2 or L4), one Palace one-port between its two lead ends (make em-leads), against
the project's view of the same inductor: the inductor2 model's spiral (circuits/inductor2_fit.inc)
plus lxp and lxm, the estimates that layout/lines.py writes for its two leads
(build/gds/lines_leads.csv).

Prints, at each frequency, the inductance that Palace gives across the port, Im Z / (2 pi f), the
project's estimate of the same, and their ratio; Palace's figure includes the port's own 7 um closure
between the tap ends, which the estimate leaves out.

    python3 scripts/lead_check.py build/em/leads/l2p/output/l2p/port-S.csv --table build/gds/lines_leads.csv --instance xl2p
"""
import argparse
import csv
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import inductor_fit  # noqa: E402
import inductor_sizes  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INSTANCE = "xl2p"
FREQUENCIES = (1e9, 2e9, 5e9, 10e9)


def inductance(f, s11, z0=inductor_fit.Z0):
    """Im Z / (2 pi f) of a one-port's S11, in H."""
    z = z0 * (1 + s11) / (1 - s11)
    return z.imag / (2 * math.pi * f)


def at(f, values, target, tolerance=1e6):
    k = int(np.argmin(np.abs(f - target)))
    if abs(f[k] - target) > tolerance:
        raise ValueError(f"{target / 1e9:g} GHz is not on the run's grid")
    return values[k]


def leads(path, instance=INSTANCE):
    """(lxp, lxm) in H of one instance from the layout's lead table."""
    try:
        with open(path, newline="") as f:
            rows = {(r["instance"], r["terminal"]): float(r["l_ph"]) * 1e-12 for r in csv.DictReader(f)}
    except (KeyError, ValueError, TypeError) as e:
        raise ValueError(f"{path}: garbled lead table ({e})") from None
    try:
        return rows[(instance, "p")], rows[(instance, "m")]
    except KeyError:
        raise ValueError(f"{path}: no leads of {instance}") from None


def size_of(lines_text, instance=INSTANCE):
    for line in lines_text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() == instance:
            p = {k.lower(): v for k, v in (w.split("=", 1) for w in words[5:])}
            return inductor_sizes.key(inductor_sizes.value(p["w"]) * 1e6, inductor_sizes.value(p["s"]) * 1e6,
                                      inductor_sizes.value(p["d"]) * 1e6, inductor_sizes.value(p["nr_r"]))
    raise ValueError(f"lines.sp has no {instance}")


def coefficients(path):
    c = {}
    for line in open(path):
        if line.startswith(".param"):
            c[line.split()[1].replace("ind2_", "")] = inductor_sizes.value(line.split()[3])
    if sorted(c) != sorted(inductor_fit.NAMES):
        raise ValueError(f"{path}: coefficients {sorted(c)}")
    return c


def estimate(f, size, c, lx):
    """the project's series inductance of the instance: the model's spiral and the two leads, in H."""
    z = inductor_fit.series_z(np.asarray(f, float), inductor_fit.elements(size, c))
    return z.imag / (2 * math.pi * np.asarray(f, float)) + sum(lx)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("port_s", help="Palace's port-S.csv of the run")
    ap.add_argument("--table", required=True, help="the layout's lead table, build/gds/lines_leads.csv")
    ap.add_argument("--lines", default=os.path.join(ROOT, "circuits", "lines.sp"))
    ap.add_argument("--fit", default=inductor_fit.INCLUDE)
    ap.add_argument("--instance", default=INSTANCE, help="the p line's instance, xl2p or xl4p")
    a = ap.parse_args(argv)
    try:
        f, s = inductor_fit.read_port_s(a.port_s)
        em = inductance(f, s[:, 0, 0])
        size = size_of(open(a.lines).read(), a.instance)
        lx = leads(a.table, a.instance)
        est = estimate(np.array(FREQUENCIES), size, coefficients(a.fit), lx)
        rows = [(target, at(f, em, target), e) for target, e in zip(FREQUENCIES, est)]
    except (OSError, ValueError) as e:
        print(f"lead_check: {e}", file=sys.stderr)
        return 1
    print(f"lead_check: {a.instance} {inductor_sizes.name(size)}, leads {lx[0] * 1e12:.1f} + {lx[1] * 1e12:.1f} pH "
          "by estimate")
    print(f"{'GHz':>5} {'Palace pH':>10} {'estimate pH':>12} {'ratio':>6}")
    for target, l_em, l_est in rows:
        print(f"{target / 1e9:5g} {l_em * 1e12:10.1f} {l_est * 1e12:12.1f} {l_em / l_est:6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
