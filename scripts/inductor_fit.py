"""The inductor2 model's coefficients, fitted to Palace's one-port runs of the covered sizes.

Each run (make em) is one inductor2 PCell alone with a port across its two leads (scripts/em_inductor.py),
so S11 (100 ohm) is the coil's series branch in parallel with its two shunt branches in series. The
model is circuits/inductor2.sp, whose equations this file repeats in numpy (model_s11):

  series  Mohan's current-sheet inductance of the octagon (c1..c4 = 1.07, 2.29, 0, 0.19) times KL, plus
          the two leads as a strip pair; the track's DC resistance from the kit's TopMetal2 sheet
          resistance (its mean length over its width, and a square for each join of a lead and the ring), and the skin effect of a slab of effective depth TE as its exact Foster series,
          Rdc (1 + sum_n 2 s/(s + n^2 pi^3 fe)), six terms and a series L for the rest
  shunt   at each end, half the track's capacitance to the silicon (Sakurai and Tamaru's line over a
          plane, 1.15 w/h + 2.80 (t/h)^0.222, times KC) in series with the EPI layer under the track
          (3.75 um, 5 S/m, 11.9) as R || C to the substrate node; across the leads their gap
          capacitance (the facing sides and the coplanar strips' fringe, times KC). The one-port sees
          the two ends' branches only in series, so it cannot resolve the silicon's loss: a fitted
          depth of the silicon went to its lower bound, the branch a short, and was dropped.

The coefficients KL, TE and KC are fitted to every covered size at once (scipy least squares on
S11 over 0.1-20 GHz) and written to circuits/inductor2_fit.inc with the covered sizes and the worst
error per size. `python3 scripts/inductor_fit.py DIR...` where each DIR holds output/NAME/port-S.csv
of one size (folder names as scripts/inductor_sizes.name), or --check to compare without writing.
"""
import argparse
import math
import os
import re
import sys

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import inductor_sizes  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = os.path.join(ROOT, "circuits", "inductor2_fit.inc")

MU0 = 4e-7 * math.pi
EPS0 = 8.854187817e-12
# kit values (SG13G2 process specification, rev. 1.2, and the stack gds2palace ships)
RSH = 11e-3        # ohm/sq, TopMetal2 sheet resistance, target (7.5 to 14.5 over the process)
DW = -0.14e-6      # m, TopMetal2 line width delta, target
TC1 = 3800e-6      # 1/K, TopMetal2 sheet resistance temperature coefficient
TTM2 = 3.0e-6      # m, TopMetal2 thickness
TOX = 11.2303e-6   # m, oxide from the EPI's top to TopMetal2's bottom
EPS_OX = 4.1
EPS_SI = 11.9
TEPI = 3.75e-6     # m, the EPI layer under the oxide
SIG_EPI = 5.0      # S/m
LEAD = 30e-6       # m, each lead from the PCell's pin centre to the ring
JOINS = 2.0        # squares: the two right-angle joins of a lead and the ring, about one each
TNOM = 27.0
NSKIN = 6          # Foster terms of the skin effect; the rest as one series L
Z0 = 100.0

NAMES = ("kl", "te", "kc")
START = {"kl": 1.0, "te": 2e-6, "kc": 1.0}
BOUNDS = {"kl": (0.5, 1.5), "te": (0.3e-6, 6e-6), "kc": (0.3, 3.0)}

HEAD = re.compile(r"(\|S\[(\d+)\]\[(\d+)\]\|\s*\(dB\))|(arg\(S\[(\d+)\]\[(\d+)\]\)\s*\(deg\.?\))")


def read_port_s(path, ports=1):
    """frequencies in Hz and S as an (n, ports, ports) complex array from Palace's port-S.csv."""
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
    need = [(i, j) for i in range(1, ports + 1) for j in range(1, ports + 1)]
    missing = [f"S{i}{j}" for i, j in need if (i, j) not in mag or (i, j) not in arg]
    if missing:
        raise ValueError(f"{path}: no column for {', '.join(missing)}")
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
    s = np.zeros((len(f), ports, ports), complex)
    for i, j in need:
        s[:, i - 1, j - 1] = 10 ** (rows[:, mag[(i, j)]] / 20) * np.exp(1j * np.radians(rows[:, arg[(i, j)]]))
    return f, s


def geometry(size):
    """the size's track length, mean diameter, fill ratio and lead inductance (SI units)."""
    w, s, d, n = size
    w, s, d = w * 1e-6, s * 1e-6, d * 1e-6
    dout = d + 2 * n * w + 2 * (n - 1) * s
    davg = (d + dout) / 2
    rho = (dout - d) / (dout + d)
    length = n * 8 * math.tan(math.pi / 8) * davg + 2 * LEAD
    lcs = MU0 * n * n * davg * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho * rho)
    llead = MU0 / math.pi * LEAD * math.log((w + s) / (0.2235 * (w + TTM2)))
    # capacitance a length, over eps: the track to the silicon, and the two leads to each other
    cline = 1.15 * w / TOX + 2.80 * (TTM2 / TOX) ** 0.222
    kp = math.sqrt(1 - (s / (s + 2 * w)) ** 2)
    cgap = TTM2 / s + math.log(2 * (1 + math.sqrt(kp)) / (1 - math.sqrt(kp))) / math.pi
    return {"w": w, "s": s, "length": length, "lcs": lcs, "llead": llead, "cline": cline, "cgap": cgap}


def elements(size, c, temp=TNOM):
    """the subcircuit's element values for a size, coefficients c and temperature (as inductor2.sp)."""
    g = geometry(size)
    k = 1 + TC1 * (temp - TNOM)
    rdc = RSH * (g["length"] / (g["w"] + DW) + JOINS) * k
    fe = RSH * TTM2 / (math.pi * MU0 * c["te"] ** 2) * k
    lint = [2 * rdc / (math.pi ** 3 * n * n * fe) for n in range(1, NSKIN + 1)]
    ltail = rdc / (3 * math.pi * fe) - sum(lint)
    area = g["length"] * g["w"]
    return {
        "ls": c["kl"] * g["lcs"] + g["llead"] + ltail, "rdc": rdc, "rskin": 2 * rdc, "lskin": lint,
        "cox": c["kc"] * EPS0 * EPS_OX * g["cline"] * g["length"] / 2,
        "csi": EPS0 * EPS_SI * area / TEPI / 2, "rsi": 2 * TEPI / (SIG_EPI * area),
        "cp": c["kc"] * EPS0 * EPS_OX * g["cgap"] * LEAD,
    }


def series_z(f, e):
    jw = 2j * np.pi * f
    z = e["rdc"] + jw * e["ls"]
    for l in e["lskin"]:
        z = z + e["rskin"] * jw * l / (e["rskin"] + jw * l)
    return z


def shunt_z(f, e):
    """one end's branch to the substrate node."""
    jw = 2j * np.pi * f
    return 1 / (jw * e["cox"]) + e["rsi"] / (1 + jw * e["rsi"] * e["csi"])


def model_z(f, size, c, temp=TNOM):
    """the one-port's impedance across the leads, the substrate node floating (as in the EM run)."""
    e = elements(size, c, temp)
    jw = 2j * np.pi * f
    y = 1 / series_z(f, e) + 1 / (2 * shunt_z(f, e)) + jw * e["cp"]
    return 1 / y


def model_s11(f, size, c, temp=TNOM):
    z = model_z(f, size, c, temp)
    return (z - Z0) / (z + Z0)


def q_factor(f, size, c, temp=TNOM):
    """Q of one coil as the chain uses it: from one end, the other end and the substrate node at
    ground, -Im(Y11)/Re(Y11) of the series branch with the near end's shunt branch."""
    e = elements(size, c, temp)
    y11 = 1 / series_z(f, e) + 1 / shunt_z(f, e) + 2j * np.pi * f * e["cp"]
    return -y11.imag / y11.real


def errors(f, s_em, s_model):
    """worst |dB| and |degree| difference of S11 over the frequencies."""
    db = 20 * np.log10(np.abs(s_model)) - 20 * np.log10(np.abs(s_em))
    deg = np.degrees(np.angle(s_model / s_em))
    return float(np.max(np.abs(db))), float(np.max(np.abs(deg)))


def fit(runs, start=None):
    """coefficients fitted to runs = [(size, f, s11)]; S11 compared in dB (1 dB weighs as 10 degrees)."""
    start = dict(START if start is None else start)
    scale = np.array([START[n] for n in NAMES])

    def resid(x):
        c = dict(zip(NAMES, x * scale))
        out = []
        for size, f, s11 in runs:
            m = model_s11(f, size, c)
            out.append((20 * np.log10(np.abs(m)) - 20 * np.log10(np.abs(s11))) * 10)
            out.append(np.degrees(np.angle(m / s11)))
        return np.concatenate(out)

    lo = np.array([BOUNDS[n][0] for n in NAMES]) / scale
    hi = np.array([BOUNDS[n][1] for n in NAMES]) / scale
    x0 = np.clip(np.array([start[n] for n in NAMES]) / scale, lo, hi)
    r = least_squares(resid, x0, bounds=(lo, hi), x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not r.success:
        raise ValueError(f"fit did not converge: {r.message}")
    return dict(zip(NAMES, r.x * scale))


def size_of(folder):
    """the size from a run folder's name (w10s2.1d160n1), as scripts/inductor_sizes.name writes it."""
    m = re.fullmatch(r"w([0-9.]+)s([0-9.]+)d([0-9.]+)n([0-9]+)", os.path.basename(os.path.normpath(folder)))
    if not m:
        raise ValueError(f"{folder}: not a size's folder (w..s..d..n..)")
    return inductor_sizes.key(float(m.group(1)), float(m.group(2)), float(m.group(3)), int(m.group(4)))


def load(folder):
    size = size_of(folder)
    path = os.path.join(folder, "output", inductor_sizes.name(size), "port-S.csv")
    f, s = read_port_s(path, 1)
    sel = (f >= 0.1e9 - 1) & (f <= 20e9 + 1)
    if np.count_nonzero(sel) < 10:
        raise ValueError(f"{path}: fewer than 10 points in 0.1-20 GHz")
    if f[sel][0] > 0.1e9 + 1 or f[sel][-1] < 20e9 - 1:
        raise ValueError(f"{path}: does not span 0.1-20 GHz")
    return size, f[sel], s[sel, 0, 0]


def to_z(s, z0=Z0):
    """Z matrices (n, p, p) from S matrices of equal port references."""
    eye = np.eye(s.shape[1])
    return z0 * np.linalg.solve(np.transpose(eye - s, (0, 2, 1)), np.transpose(eye + s, (0, 2, 1))).transpose(0, 2, 1)


def coupling(f, s, at):
    """magnetic coupling factor k = Im Z21 / sqrt(Im Z11 Im Z22) of a two-port at the frequency nearest at."""
    if s.shape[1:] != (2, 2):
        raise ValueError("coupling needs a two-port")
    k = int(np.argmin(np.abs(f - at)))
    if abs(f[k] - at) > 0.05 * at:
        raise ValueError(f"no frequency near {at / 1e9:g} GHz")
    z = to_z(s[k:k + 1])[0]
    if z[0, 0].imag <= 0 or z[1, 1].imag <= 0:
        raise ValueError(f"a coil is not inductive at {f[k] / 1e9:g} GHz")
    return float(z[1, 0].imag / math.sqrt(z[0, 0].imag * z[1, 1].imag))


def convergence(coarse, fine):
    """worst |dB| and |degree| difference of S11 between two runs of one size on the same frequencies."""
    (size_a, fa, sa), (size_b, fb, sb) = coarse, fine
    if size_a != size_b:
        raise ValueError("the convergence runs are of different sizes")
    if len(fa) != len(fb) or np.max(np.abs(fa - fb)) > 1:
        raise ValueError("the convergence runs have different frequencies")
    return errors(fa, sa, sb)


def differential(f, s11, at):
    """L (H), R (ohm) and Im Z / Re Z across the leads at the frequency nearest at, from one S11."""
    k = int(np.argmin(np.abs(f - at)))
    z = Z0 * (1 + s11[k]) / (1 - s11[k])
    return z.imag / (2 * np.pi * f[k]), z.real, z.imag / z.real


def plot(runs, c, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (al, aq) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for size, f, s11 in sorted(runs):
        zm = model_z(f, size, c)
        ze = Z0 * (1 + s11) / (1 - s11)
        line, = al.plot(f / 1e9, zm.imag / (2 * np.pi * f) * 1e12, lw=1, label=f"d {size[2]:g} um")
        al.plot(f[::8] / 1e9, ze.imag[::8] / (2 * np.pi * f[::8]) * 1e12, ".", color=line.get_color(), ms=3)
        aq.plot(f / 1e9, zm.imag / zm.real, lw=1, color=line.get_color())
        aq.plot(f[::8] / 1e9, ze.imag[::8] / ze.real[::8], ".", color=line.get_color(), ms=3)
    al.set(xlabel="GHz", ylabel="L across the leads (pH)", title="inductor2, w 10 s 2.1 nr_r 1")
    aq.set(xlabel="GHz", ylabel="Q across the leads", title="Palace (dots), model at 27 C (lines)")
    al.legend(fontsize=7, ncol=2)
    for ax in (al, aq):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def include_text(c, table, command):
    lines = [
        f"* inductor2 model coefficients: generated by `{command}`, do not edit",
        "* least squares on S11 of every covered size's Palace one-port, 0.1-20 GHz (scripts/inductor_fit.py)",
        f".param ind2_kl = {c['kl']:.5f}          $ times Mohan's current-sheet inductance",
        f".param ind2_te = {c['te'] * 1e6:.4f}u         $ effective depth of the track's skin effect",
        f".param ind2_kc = {c['kc']:.4f}           $ times the track's and the leads' capacitances",
        "* the sizes it covers (w s d in um, nr_r) and the fit's worst S11 error against EM over 0.1-20 GHz",
    ]
    for size, db, deg in table:
        w, s, d, n = size
        lines.append(f"* covered {w:g} {s:g} {d:g} {n}   {db:.3f} dB {deg:.2f} deg")
    return "\n".join(lines) + "\n"


def covered(path=INCLUDE):
    """the covered sizes listed in the generated include."""
    sizes = []
    for line in open(path):
        m = re.match(r"\*\s*covered\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9]+)\s", line)
        if m:
            sizes.append(inductor_sizes.key(float(m.group(1)), float(m.group(2)), float(m.group(3)), int(m.group(4))))
    if not sizes:
        raise ValueError(f"{path}: no covered size")
    return sizes


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("runs", nargs="+", help="run folders, one a size")
    ap.add_argument("-o", "--out", default=INCLUDE, help="the include to write")
    ap.add_argument("--fine", help="the convergence run: a covered size's folder solved with the mesh halved")
    ap.add_argument("--pair", help="the P and N pair's two-port run folder (output/pair/port-S.csv)")
    ap.add_argument("--plot", help="a PNG of L and Q across the leads, EM against the model, every size")
    ap.add_argument("--max-db", type=float, default=0.2)
    ap.add_argument("--max-deg", type=float, default=2.0)
    a = ap.parse_args(argv)
    try:
        runs = [load(folder) for folder in a.runs]
        if len({r[0] for r in runs}) != len(runs):
            raise ValueError("a size is given twice")
        c = fit(runs)
        if a.fine:
            name = os.path.basename(os.path.normpath(a.fine))
            size = size_of(name[:-len("-fine")] if name.endswith("-fine") else name)
            path = os.path.join(a.fine, "output", inductor_sizes.name(size), "port-S.csv")
            f, s = read_port_s(path, 1)
            coarse = [r for r in runs if r[0] == size]
            if not coarse:
                raise ValueError(f"{a.fine}: its size is not among the runs")
            sel = (f >= 0.1e9 - 1) & (f <= 20e9 + 1)
            fine = (size, f[sel], s[sel, 0, 0])
            db, deg = convergence(coarse[0], fine)
            print(f"convergence {inductor_sizes.name(size)}: mesh halved moves S11 by {db:.3f} dB, {deg:.2f} deg at most")
            for at in (1e9, 10e9):
                lc, rc, qc = differential(coarse[0][1], coarse[0][2], at)
                lf, rf, qf = differential(fine[1], fine[2], at)
                print(f"  {at / 1e9:g} GHz: L {lc * 1e12:.1f} -> {lf * 1e12:.1f} pH, R {rc:.3f} -> {rf:.3f} ohm, "
                      f"Q across the leads {qc:.2f} -> {qf:.2f}")
        if a.pair:
            f, s = read_port_s(os.path.join(a.pair, "output", "pair", "port-S.csv"), 2)
            for at in (1e9, 10e9):
                print(f"pair_k_{at / 1e9:g}ghz = {coupling(f, s, at):.4f}")
    except ValueError as e:
        print(f"inductor_fit: {e}", file=sys.stderr)
        return 1
    print("inductor_fit: " + ", ".join(f"{n} = {c[n]:.5g}" for n in NAMES))
    table, worst = [], (0.0, 0.0)
    print(f"{'size':>16} {'L 1GHz (pH)':>11} {'R 1GHz':>7} {'Qdiff 10GHz EM/model':>20} "
          f"{'Q 10GHz -40/27/85 C':>20} {'dB':>6} {'deg':>6}")
    for size, f, s11 in sorted(runs):
        db, deg = errors(f, s11, model_s11(f, size, c))
        table.append((size, db, deg))
        worst = (max(worst[0], db), max(worst[1], deg))
        l1, r1, _ = differential(f, s11, 1e9)
        q_em = differential(f, s11, 10e9)[2]
        q_model = differential(f, model_s11(f, size, c), 10e9)[2]
        q = [q_factor(np.array([10e9]), size, c, t)[0] for t in (-40, 27, 85)]
        print(f"{inductor_sizes.name(size):>16} {l1 * 1e12:11.1f} {r1:7.3f} {q_em:10.2f} {q_model:9.2f} "
              f"{q[0]:6.2f} {q[1]:6.2f} {q[2]:6.2f} {db:6.3f} {deg:6.2f}")
    print(f"worst_db = {worst[0]:.3f}")
    print(f"worst_deg = {worst[1]:.2f}")
    if a.plot:
        plot(runs, c, a.plot)
        print(f"inductor_fit: wrote {a.plot}")
    command = "python3 scripts/inductor_fit.py " + " ".join(os.path.relpath(r, ROOT) for r in a.runs)
    with open(a.out, "w") as fh:
        fh.write(include_text(c, table, command))
    print(f"inductor_fit: wrote {os.path.relpath(a.out, ROOT)}")
    if worst[0] > a.max_db or worst[1] > a.max_deg:
        print(f"inductor_fit: worst error {worst[0]:.3f} dB {worst[1]:.2f} deg over {a.max_db} dB {a.max_deg} deg",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
