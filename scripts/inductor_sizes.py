"""The inductor2 sizes: the ones make em solves, and the ones a netlist draws.

A size is (w, s, d, nr_r) with w, s and d in um (rounded to the PCell's 10 nm grid) and nr_r the
turns. EM_SIZES is what make em draws and solves (layout/inductor_em.py) and what
scripts/inductor_fit.py fits and writes as the covered list; from_netlist() reads the sizes that a
netlist such as circuits/lines.sp instantiates, so that a test can hold them to the covered list.
"""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# one-turn octagons on TopMetal2, 10 um track, 2.1 um lead gap (the PCell's minimum): the sizes that
# circuits/lines.sp draws, on a 5 um grid of d (about 12 pH a step at d = 100 um), some between them, and
# the PCell's smallest d at w = 10 um, (s + 2 w)(1 + sqrt 2) = 53.39 um
EM_SIZES = [(10.0, 2.1, d, 1) for d in (53.39, 70.0, 100.0, 105.0, 110.0, 130.0, 140.0, 150.0, 155.0)]
CONVERGENCE = (10.0, 2.1, 100.0, 1)   # the size solved again with the edge mesh halved, mid-range
PAIR = (10.0, 2.1, 110.0, 1)          # the P and N pair run: larger than L1 (100 um) and L5 (53.39 um), the two drawn closest to their twins
PAIR_PITCH = 250.0                    # um, centre to centre: layout/lines.py keeps every spiral's centre 125 um off the axis

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*$", re.I)


def value(text):
    """a SPICE number ('10u', '2.1e-6', '1') as a float; ValueError on anything else."""
    m = NUMBER.match(text.strip().strip("{}'\""))
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * (SCALE[m.group(2).lower()] if m.group(2) else 1.0)


def key(w, s, d, nr_r):
    """a size as a hashable tuple: um to 10 nm, turns an integer."""
    if nr_r != int(nr_r):
        raise ValueError(f"nr_r {nr_r} is not a whole number of turns")
    return (round(float(w), 2), round(float(s), 2), round(float(d), 2), int(nr_r))


def from_netlist(path):
    """the sizes of the inductor2 instances in a SPICE file, in order of first use, each once."""
    sizes = []
    text = re.sub(r"\n\s*\+", " ", open(path).read())
    for n, line in enumerate(text.splitlines(), 1):
        words = re.split(r"\s+", line.split("$")[0].split(";")[0].strip())
        if not words[0] or words[0][0] not in "xX" or "inductor2" not in [w.lower() for w in words]:
            continue
        params = {}
        for word in words:
            if "=" in word:
                k, v = word.split("=", 1)
                params[k.lower()] = v
        missing = [k for k in ("w", "s", "d", "nr_r") if k not in params]
        if missing:
            raise ValueError(f"{path}:{n}: inductor2 without {', '.join(missing)}")
        size = key(value(params["w"]) * 1e6, value(params["s"]) * 1e6, value(params["d"]) * 1e6,
                   value(params["nr_r"]))
        if size not in sizes:
            sizes.append(size)
    return sizes


def name(size):
    """a file name for a size: w10s2.1d120n1."""
    w, s, d, n = size
    return f"w{w:g}s{s:g}d{d:g}n{n}"


if __name__ == "__main__":
    import sys
    if sys.argv[1:] == ["--convergence"]:
        print(name(CONVERGENCE))
    else:
        for size in EM_SIZES:
            print(name(size))
