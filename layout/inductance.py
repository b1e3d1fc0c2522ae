"""Inductance estimates for the drawn inductors and their leads (layout/lines.py), in pH and um."""
import math

MU0 = 4e-7 * math.pi * 1e6   # pH/um


def ellip_k(k):
    """complete elliptic integral of the first kind, by the arithmetic-geometric mean."""
    if not 0 <= k < 1:
        raise ValueError(f"modulus {k} out of [0, 1)")
    a, b = 1.0, math.sqrt(1 - k * k)
    while abs(a - b) > 1e-12:
        a, b = (a + b) / 2, math.sqrt(a * b)
    return math.pi / (2 * a)


def strips_loop(w, s):
    """loop inductance an um of two coplanar strips w wide, s apart, carrying opposite currents
    (quasi-static conformal mapping: L = mu0 K(k) / K(k'), k = s / (s + 2 w); Gupta, Garg, Bahl and
    Bhartia, Microstrip Lines and Slotlines, coplanar strips)."""
    if w <= 0 or s <= 0:
        raise ValueError(f"strips {w} wide, {s} apart")
    k = s / (s + 2 * w)
    return MU0 * ellip_k(k) / ellip_k(math.sqrt(1 - k * k))


def thick_strips_loop(w, s, t):
    """loop inductance an um of the same strips t thick once the current has left their interior (skin
    depth well under t): in a homogeneous medium L C = mu0 eps0, and the facing walls add their
    parallel-plate capacitance eps0 t / s to the thin strips' eps0 K(k') / K(k), so that
    L = mu0 / (K(k') / K(k) + t / s). Two TopMetal2 leads 2.1 um apart hold 0.33 pH/um, not 0.53."""
    if t <= 0:
        raise ValueError(f"strips {t} thick")
    thin = strips_loop(w, s) / MU0       # K(k) / K(k'), which also checks w and s
    return MU0 / (1 / thin + t / s)


def mohan_octagon(d, w, n=1):
    """one octagonal spiral by the current-sheet formula (Mohan, Hershenson, Boyd and Lee, 1999),
    octagon coefficients c1..c4; d is the inner diameter (inductor2's d, inductors_code.py)."""
    if d <= 0 or w <= 0 or n < 1:
        raise ValueError(f"spiral d {d}, w {w}, n {n}")
    c1, c2, c3, c4 = 1.07, 2.29, 0.0, 0.19
    dout, din = d + 2 * n * w, d
    davg, rho = (dout + din) / 2, (dout - din) / (dout + din)
    return MU0 * n * n * davg * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho * rho)
