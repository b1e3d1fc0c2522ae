"""Series L and R an um of a line pair from Palace's two-port port-S.csv.

The segment (layout/segment.py) is the p line and the n line with a port across the pair at each
end, so the two-port is the pair's differential mode. From S (reference z0 at both ports) the ABCD
matrix of the segment, and for a uniform line of length l

    A = D = cosh(gamma l),  B = Zc sinh(gamma l),  Z' = gamma Zc = R' + j w L',  Y' = gamma / Zc

Z' is the loop's series impedance a unit length. The core's netlist carries one uncoupled series L
in each line, so each line takes half the loop: L = L'/2, R = R'/2 (--lines 2).
"""
import argparse
import re
import sys

import numpy as np

HEAD = re.compile(r"(\|S\[(\d+)\]\[(\d+)\]\|\s*\(dB\))|(arg\(S\[(\d+)\]\[(\d+)\]\)\s*\(deg\.?\))")


def read_port_s(path):
    """frequencies in Hz and S as an (n, 2, 2) complex array from Palace's port-S.csv."""
    try:
        lines = [ln for ln in open(path) if ln.strip()]
    except OSError as e:
        raise ValueError(f"{path}: {e.strerror}") from e
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    names = [c.strip() for c in lines[0].split(",")]
    if not names[0].startswith("f (GHz)"):
        raise ValueError(f"{path}: first column is {names[0]!r}, not 'f (GHz)'")
    mag, arg = {}, {}
    for k, name in enumerate(names[1:], 1):
        m = HEAD.fullmatch(name)
        if not m:
            raise ValueError(f"{path}: unknown column {name!r}")
        if m.group(1):
            mag[(int(m.group(2)), int(m.group(3)))] = k
        else:
            arg[(int(m.group(5)), int(m.group(6)))] = k
    need = [(i, j) for i in (1, 2) for j in (1, 2)]
    missing = [f"S{i}{j}" for i, j in need if (i, j) not in mag or (i, j) not in arg]
    if missing:
        raise ValueError(f"{path}: no column for {', '.join(missing)} (both ports must be excited)")
    try:
        rows = np.array([[float(v) for v in ln.split(",")] for ln in lines[1:]])
    except ValueError as e:
        raise ValueError(f"{path}: a row is not numbers: {e}") from e
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not have {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: a value is not finite")
    f = rows[:, 0] * 1e9
    if np.any(np.diff(f) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    s = np.zeros((len(f), 2, 2), complex)
    for i, j in need:
        s[:, i - 1, j - 1] = 10 ** (rows[:, mag[(i, j)]] / 20) * np.exp(1j * np.radians(rows[:, arg[(i, j)]]))
    return f, s


def abcd(s, z0):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21) / z0
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return a, b, c, d


def line_params(f, s, length_um, z0=100.0, lines=2):
    """per-um series L (H), R (ohm) of one line and shunt C (F) of the pair, at each frequency."""
    a, b, c, d = abcd(s, z0)
    gl = np.arccosh((a + d) / 2)
    gl = np.where(gl.real < 0, -gl, gl)            # the decaying root
    zc = b / np.sinh(gl)
    zp = gl * zc / length_um                       # loop series impedance an um
    yp = gl / zc / length_um
    w = 2 * np.pi * f
    return zp.imag / w / lines, zp.real / lines, yp.imag / w


def summary(f, l, r, band=(1e9, 10e9)):
    sel = (f >= band[0]) & (f <= band[1])
    if not np.any(sel):
        raise ValueError(f"no frequency in {band[0] / 1e9:g}-{band[1] / 1e9:g} GHz")
    return float(np.mean(l[sel])), float(np.mean(r[sel]))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("csv", help="Palace's port-S.csv")
    ap.add_argument("--length", type=float, required=True, help="port to port, um")
    ap.add_argument("--z0", type=float, default=100.0, help="port reference, ohm")
    ap.add_argument("--lines", type=int, default=2, help="lines that share the loop (2: a differential pair)")
    a = ap.parse_args(argv)
    try:
        f, s = read_port_s(a.csv)
        l, r, c = line_params(f, s, a.length, a.z0, a.lines)
        lm, rm = summary(f, l, r)
    except ValueError as e:
        print(f"line_lr: {e}", file=sys.stderr)
        return 1
    print(f"{'f (GHz)':>8} {'L (pH/um)':>10} {'R (mohm/um)':>12} {'C pair (aF/um)':>15}")
    for k in range(len(f)):
        if k % max(1, len(f) // 20) == 0 or k == len(f) - 1:
            print(f"{f[k] / 1e9:8.2f} {l[k] * 1e12:10.4f} {r[k] * 1e3:12.3f} {c[k] * 1e18:15.2f}")
    print(f"l_per_um_ph = {lm * 1e12:.4f}   (one line, mean over 1-10 GHz)")
    print(f"r_per_um_mohm = {rm * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
