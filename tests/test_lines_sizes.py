"""circuits/lines.sp against the drawn block: each inductor's spiral (the fitted inductor2 model) and its
leads (layout/lines.py's estimates in build/gds/lines_leads.csv, which make layout writes) add up to the
value on lines.sp's 'sized to' line, and the schematic's lxp and lxm are the drawn leads' estimates."""
import csv
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import inductor_fit  # noqa: E402
import inductor_sizes  # noqa: E402

LINES = ROOT / "circuits" / "lines.sp"
TABLE = ROOT / "build" / "gds" / "lines_leads.csv"
SUM_TOLERANCE = 0.03   # spiral and leads against the value the chain is tuned to
LEAD_TOLERANCE = 0.02  # the schematic's lead L against the drawn lead's estimate


def coefficients():
    c = {}
    for line in (ROOT / "circuits" / "inductor2_fit.inc").read_text().splitlines():
        if line.startswith(".param"):
            c[line.split()[1].replace("ind2_", "")] = inductor_sizes.value(line.split()[3])
    return c


def spiral_ph(size, c):
    """the model's series inductance at 1 GHz, the substrate branches left out, in pH"""
    f = np.array([1e9])
    z = inductor_fit.series_z(f, inductor_fit.elements(size, c))
    return float(z.imag[0] / (2 * np.pi * f[0])) * 1e12


def instances(text):
    """{xl1p: (size, lxp pH, lxm pH)} of the inductor2 lines"""
    out = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) > 4 and words[4].lower() == "inductor2":
            p = {k.lower(): v for k, v in (w.split("=", 1) for w in words[5:])}
            size = inductor_sizes.key(inductor_sizes.value(p["w"]) * 1e6, inductor_sizes.value(p["s"]) * 1e6,
                                      inductor_sizes.value(p["d"]) * 1e6, inductor_sizes.value(p["nr_r"]))
            out[words[0].lower()] = (size, inductor_sizes.value(p["lxp"]) * 1e12, inductor_sizes.value(p["lxm"]) * 1e12)
    return out


def sized_to(text):
    m = re.search(r"^\* sized to:(.*)$", text, re.M)
    assert m, "lines.sp has no 'sized to' line"
    return {k: inductor_sizes.value(v) * 1e12 for k, v in (w.split("=") for w in m.group(1).split())}


def drawn_leads():
    assert TABLE.exists(), f"{TABLE} is missing: make layout writes it"
    with open(TABLE, newline="") as f:
        return {(r["instance"], r["terminal"]): float(r["l_ph"]) for r in csv.DictReader(f)}


def test_each_inductor_adds_up_to_its_value():
    text = LINES.read_text()
    c, target, leads = coefficients(), sized_to(text), drawn_leads()
    got = instances(text)
    assert sorted(got) == sorted(f"x{k}{s}" for k in target for s in "pn")
    for name, (size, _, _) in got.items():
        total = spiral_ph(size, c) + leads[(name, "p")] + leads[(name, "m")]
        want = target[name[1:3]]
        assert abs(total / want - 1) <= SUM_TOLERANCE, f"{name}: spiral and leads {total:.0f} pH against {want:.0f} pH"


def test_the_schematic_carries_the_drawn_leads():
    leads = drawn_leads()
    for name, (_, lxp, lxm) in instances(LINES.read_text()).items():
        for terminal, value in (("p", lxp), ("m", lxm)):
            drawn = leads[(name, terminal)]
            assert abs(value - drawn) <= max(LEAD_TOLERANCE * drawn, 1.0), \
                f"{name} {terminal}: lines.sp {value:.1f} pH, drawn lead {drawn:.1f} pH"


def test_spiral_inductance_known_answer():
    """d 100 um with the committed fit: about 220 pH, between the current-sheet formula's 255 pH times
    0.75 and a circular loop's; a factor of 2 or a swapped unit fails"""
    size = (10.0, 2.1, 100.0, 1)
    assert 180 < spiral_ph(size, coefficients()) < 260
    assert spiral_ph((10.0, 2.1, 140.0, 1), coefficients()) > spiral_ph(size, coefficients())


def test_a_missing_lead_parameter_fails():
    with pytest.raises(KeyError):
        instances("XL1p a b vss inductor2 w=10u s=2.1u d=100u nr_r=1 lxp=3p\n")
