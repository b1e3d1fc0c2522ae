# giastep core: the seven attenuator cells and their drivers, msb first, drawn on sg13g2.
# every device size comes from the cell files at run time; only the wiring is drawn here.
# run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
import os
import re
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "core.gds")


def um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    text = text.strip().lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def parse(name):
    """{device: {w, l, ng, b}} of one cell file's subcircuit, sizes in um."""
    sizes = {}
    for line in open(os.path.join(ROOT, "circuits", name + ".sp")):
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX" and "=" in line:
            sizes[words[0].lower()] = {k.lower(): v for k, v in (w.split("=") for w in words if "=" in w)}
    return sizes


CELLS = {name: parse(name) for name in ("bt8", "pi4", "pi2", "sh1", "sh05", "drv", "drvf")}

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
LAYER = {name: ly.layer(*n) for name, n in {
    "act": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nw": (31, 0), "extb": (111, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0)}.items()}
TEXT = {m: ly.layer(n, 25) for m, n in {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "tm2": 134}.items()}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# via between METALS[i] and METALS[i+1]: name, size, space in arrays, enclosure below, enclosure above
VIAS = [("v1", 0.19, 0.29, 0.05, 0.05), ("v2", 0.19, 0.29, 0.05, 0.05), ("v3", 0.19, 0.29, 0.05, 0.05),
        ("v4", 0.19, 0.29, 0.05, 0.05), ("tv1", 0.42, 0.42, 0.10, 0.42), ("tv2", 0.9, 1.06, 0.5, 0.5)]
MINW = {"m1": 0.16, "m2": 0.2, "m3": 0.2, "m4": 0.2, "m5": 0.2, "tm1": 1.64, "tm2": 2.0}


def g(v):
    return round(v / 0.005) * 0.005


class Pen:
    """Draws into one cell through a transformation (the n half is the p half mirrored in the axis)."""

    def __init__(self, cell, t=pya.DCplxTrans()):
        self.cell, self.t = cell, t

    def box(self, layer, x1, y1, x2, y2):
        b = self.t * pya.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2)))
        self.cell.shapes(LAYER[layer]).insert(b)
        return b

    def vias(self, i, x1, y1, x2, y2):
        """an array of the via above METALS[i] filling the box, metal drawn on both sides."""
        name, size, space, elo, ehi = VIAS[i]
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        e = max(elo, ehi)
        # a narrow wire keeps 0.01 on its sides and 0.05 at its ends (V1.c, V1.c1)
        ex = e if x2 - x1 >= size + 2 * e or name[0] == "t" else 0.01
        ey = e if y2 - y1 >= size + 2 * e or name[0] == "t" else 0.01
        sp = space
        nx = int((x2 - x1 - 2 * ex + sp) / (size + sp) + 1e-6)
        ny = int((y2 - y1 - 2 * ey + sp) / (size + sp) + 1e-6)
        if name[0] == "v" and (nx < 3 or ny < 3):   # the wider array space applies from 3 x 3
            sp = 0.22
            nx = int((x2 - x1 - 2 * ex + sp) / (size + sp) + 1e-6)
            ny = int((y2 - y1 - 2 * ey + sp) / (size + sp) + 1e-6)
            if nx >= 3 and ny >= 3:
                nx = 2
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {name} in {x1},{y1},{x2},{y2}")
        pitch = size + sp
        x0 = g((x1 + x2 - (nx - 1) * pitch - size) / 2)
        y0 = g((y1 + y2 - (ny - 1) * pitch - size) / 2)
        for a in range(nx):
            for b in range(ny):
                self.box(name, x0 + a * pitch, y0 + b * pitch, x0 + a * pitch + size, y0 + b * pitch + size)
        self.box(METALS[i], x1, y1, x2, y2)
        self.box(METALS[i + 1], x1, y1, x2, y2)
        return nx * ny

    def stack(self, lo, hi, x1, y1, x2, y2):
        """metal lo to metal hi over one box; returns the via count a level."""
        counts = []
        for i in range(METALS.index(lo), METALS.index(hi)):
            counts.append(self.vias(i, x1, y1, x2, y2))
        return counts

    def place(self, pcell, x, y, rot=0, **params):
        """one kit PCell, its origin at (x, y) in this pen's frame."""
        c = ly.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
        self.cell.insert(pya.DCellInstArray(c.cell_index(), self.t * pya.DCplxTrans(1, rot, False, g(x), g(y))))
        return c

    def label(self, metal, text, x, y):
        p = self.t * pya.DPoint(x, y)
        self.cell.shapes(TEXT[metal]).insert(pya.DText(text, p.x, p.y))


def shapes(cell, layer):
    r = pya.Region(cell.begin_shapes_rec(LAYER[layer])).merged()
    return sorted((b.to_dtype(ly.dbu) for b in (p.bbox() for p in r.each())), key=lambda b: b.left)


# ---- a switch: one multi-finger sg13_lv_nmos. the kit's metal1 finger strips are left as drawn over the
# channel; even strips run on in metal1 past the activ's top edge to a collector bar, odd strips past its
# bottom edge (over the poly gate bar) to another, so that the two terminals meet only strip to strip in
# metal1 and each collector is a bus outside the device. gate contacted at the poly bar's left end;
# a substrate tie column at the right end.
# local frame: fingers vertical, activ from (0, 0) to (xa, wf).


def switch(d, hb, ga, name, top_bar=True):
    w, l, ng = d["w"], d["l"], d["ng"]
    cell = ly.create_cell(name)
    p = Pen(cell)
    dev = p.place("nmos", 0, 0, w=w, l=l, ng=int(ng))
    wf = g(um(w) / int(ng))
    strips = [b for b in shapes(dev, "m1")]
    gates = shapes(dev, "poly")
    xa = shapes(dev, "act")[0].right
    for k, s in enumerate(strips):
        cx = (s.left + s.right) / 2
        if k % 2 == 0:   # on to the top collector, widened once clear of the odd strips' ends
            p.box("m1", s.left, wf - 0.1, s.right, wf + ga)
            p.box("m1", cx - 0.25, wf + 0.3, cx + 0.25, wf + ga)
        else:
            p.box("m1", s.left, -ga, s.right, 0.1)
            p.box("m1", cx - 0.25, -ga, cx + 0.25, -0.3)
    # gate bar: poly below the activ, under the odd strips; one contact pad at its left end
    for gt in gates:
        p.box("poly", gt.left, -0.8, gt.right, gt.bottom + 0.01)
    p.box("poly", -0.9, -0.8, gates[-1].right, -0.44)
    p.box("cont", -0.74, -0.70, -0.58, -0.54)
    p.box("m1", -1.4, -0.75, -0.53, -0.49)
    pad = (-1.4, -0.95, -0.6, -0.29)
    p.box("m1", *pad)
    # substrate ties: a column at the right end of the device
    p.place("ptap1", xa + 0.62, -0.75, w="0.78u", l=f"{g(wf + 0.9)}u")
    yt = wf + 1.18 if top_bar else wf + ga - 0.4      # kept off a longer shared bus
    p.box("m1", xa + 0.76, -1.8, xa + 1.26, yt)
    # collectors: metal1 bars with a via1 array up to metal2
    top = (-0.1, wf + ga, xa + 0.1, wf + ga + hb)
    bot = (-0.1, -ga - hb, xa + 0.1, -ga)
    if top_bar:     # a switch that shares its input bus with another draws none of its own
        p.vias(0, *top)
    p.vias(0, *bot)
    return cell, dict(wf=wf, xa=xa, top=top, bot=bot, gate=pad, vss=(xa + 0.76, -1.8, xa + 1.26, yt),
                      strips=len(strips))


# ---- a gate driver on the axis: nmos below, pmos above, one inverter a column.
# local frame: the axis is y = 0; the bundle of metal4 tracks passes over it.
def driver(kind, name, track, vgh_apart):
    """kind drv or drvf; track: {net: y} of the bundle; vgh_apart: the last stage's pmos on its own well."""
    d = CELLS[kind]
    cell = ly.create_cell(name)
    p = Pen(cell)
    stages = [("xn1", "xp1", "b", "bn"), ("xn2", "xp2", "bn", "bb"), ("xn3", "xp3", "bb", "gse"), ("xn4", "xp4", "bn", "gsh")]
    if kind == "drvf":
        stages = [("xn1", "xp1", "b", "bn"), ("xn2", "xp2", "bn", "gsh")]
    fn = max(um(d[n]["w"]) / int(d[n]["ng"]) for n, _, _, _ in stages)
    fp = max(um(d[q]["w"]) / int(d[q]["ng"]) for _, q, _, _ in stages)
    yn, yp = -(0.8 + fn + 0.8), 0.8 + fp + 1.2          # substrate tie and well tie rows
    x, cols, outs, wells = 2.8, {}, {}, []
    for i, (n, q, a, y) in enumerate(stages):
        apart = vgh_apart and i == len(stages) - 1
        if apart:
            x += 2.2                                          # well to well of another potential
        wn, wp = g(um(d[n]["w"]) / int(d[n]["ng"])), g(um(d[q]["w"]) / int(d[q]["ng"]))
        dn = p.place("nmos", x, -0.8 - wn, w=d[n]["w"], l=d[n]["l"], ng=int(d[n]["ng"]))
        dp = p.place("pmos", x, 0.8, w=d[q]["w"], l=d[q]["l"], ng=int(d[q]["ng"]))
        gates = [b.moved(x, -0.8 - wn) for b in shapes(dn, "poly")] + [b.moved(x, 0.8) for b in shapes(dp, "poly")]
        right = max(b.right for b in gates)
        for b in gates:
            p.box("poly", b.left, -0.2, b.right, 0.2 if b.bottom < 0 else b.bottom + 0.01)
            if b.bottom < 0:
                p.box("poly", b.left, b.top - 0.01, b.right, 0.2)
            else:
                p.box("poly", b.left, -0.2, b.right, b.bottom + 0.01)
        p.box("poly", x - 0.75, -0.2, right, 0.2)
        p.box("cont", x - 0.61, -0.08, x - 0.45, 0.08)
        p.box("m1", x - 0.75, -0.15, x - 0.31, 0.15)
        cols[a] = cols.get(a, []) + [x - 0.53]
        for dev, y0, w, sup in ((dn, -0.8 - wn, wn, yn), (dp, 0.8, wp, yp)):
            for k, s in enumerate(shapes(dev, "m1")):
                cx = x + (s.left + s.right) / 2
                if k % 2 == 0:        # source to its rail
                    p.box("m1", cx - 0.08, min(y0, sup), cx + 0.08, max(y0 + w, sup))
                else:                 # drain up to metal2
                    p.box("m1", cx - 0.13, y0, cx + 0.13, y0 + w)
                    p.vias(0, cx - 0.13, y0, cx + 0.13, y0 + min(w, 0.29))
                    p.box("m2", cx - 0.13, y0, cx + 0.13, y0 + w)
                    outs.setdefault(y, []).append(cx)
        xd = outs[y][0]
        p.box("m2", xd - 0.13, -0.8 - wn, xd + 0.13, 0.8 + wp)
        extra = [c for c in outs[y][1:]]
        if extra:
            p.box("m2", xd - 0.13, 0.8 + wp - 0.3, max(extra) + 0.13, 0.8 + wp)
        right = max(right, x + max(shapes(dn, "act")[0].right, shapes(dp, "act")[0].right))
        wells.append((x - 0.9, right + 0.4, apart))
        x = right + 1.2
    xr = x
    # rails: substrate tie under the nmos row, well ties over the pmos (vgh apart where asked)
    p.place("ptap1", 0.3, yn - 0.39, w=f"{g(xr - 0.3)}u", l="0.78u")
    p.box("m1", 0.3, yn - 0.25, xr, yn + 0.25)
    for x1, x2, apart in wells:
        pass
    groups = [[w for w in wells if not w[2]], [w for w in wells if w[2]]]
    for grp in groups:
        if not grp:
            continue
        x1, x2 = grp[0][0], grp[-1][1]
        p.box("nw", x1, 0.49, x2, yp + 0.5 + 0.24)
        p.place("ntap1", x1 + 0.3, yp - 0.5, w=f"{g(x2 - x1 - 0.6)}u", l="1u")
        p.box("m1", x1 + 0.3, yp - 0.25, x2 - 0.3, yp + 0.25)
    # supplies down from the bundle at the left edge; vgh at the right edge
    p.box("m1", 0.3, yn - 0.25, 0.8, yn + 0.25)
    p.vias(0, 0.3, yn - 0.25, 0.8, yn + 0.25)
    p.box("m2", 0.3, yn - 0.25, 0.8, track["vss"] + 0.3)
    p.stack("m2", "m4", 0.3, track["vss"] - 0.3, 0.8, track["vss"] + 0.3)
    x1 = groups[0][0][0]
    p.box("m1", 1.1, yp - 0.25, x1 + 0.5, yp + 0.25)
    p.vias(0, 1.1, yp - 0.25, 1.6, yp + 0.25)
    p.box("m2", 1.1, track["vdd"] - 0.3, 1.6, yp + 0.25)
    p.stack("m2", "m4", 1.1, track["vdd"] - 0.3, 1.6, track["vdd"] + 0.3)
    if groups[1]:
        x2 = groups[1][-1][1]
        p.box("m1", x2 - 0.5, yp - 0.25, x2 + 0.9, yp + 0.25)
        p.vias(0, x2 + 0.4, yp - 0.25, x2 + 0.9, yp + 0.25)
        p.box("m2", x2 + 0.4, track["vgh"] - 0.3, x2 + 0.9, yp + 0.25)
        p.stack("m2", "m4", x2 + 0.4, track["vgh"] - 0.3, x2 + 0.9, track["vgh"] + 0.3)
    # inputs: metal2 up from each gate pad; stage to stage on metal3 rails at y = -1 (bn) and +1 (bb)
    rail = {"bn": -1.0, "bb": 1.0}
    for net, xs in cols.items():
        for xg in xs:
            p.vias(0, xg - 0.22, -0.15, xg + 0.22, 0.15)
            if net == "b":
                p.box("m2", xg - 0.22, -0.25, xg + 0.22, 0.25)
                continue
            yr = rail[net]
            p.box("m2", xg - 0.145, min(0, yr) - 0.15, xg + 0.145, max(0, yr) + 0.15)
            p.vias(1, xg - 0.145, yr - 0.15, xg + 0.145, yr + 0.15)
    for net in ("bn", "bb"):
        if net not in outs or net not in cols:
            continue
        xd = outs[net][0]
        p.vias(1, xd - 0.13, rail[net] - 0.15, xd + 0.13, rail[net] + 0.15)
        xs = cols[net] + [xd]
        p.box("m3", min(xs) - 0.145, rail[net] - 0.15, max(xs) + 0.145, rail[net] + 0.15)
    return cell, dict(b=cols["b"][0], gse=outs.get("gse", [None])[0], gsh=outs["gsh"][0], width=xr + 1.3,
                      top=yp + 0.75, bottom=yn - 0.4)



# ---- resistors: every rppd upright, its heads metal1 bars at the bottom and the top
def res(p, x, y, d):
    w, l = um(d["w"]), um(d["l"])
    p.place("rppd", x, y, w=d["w"], l=d["l"], b=d.get("b", "0"))
    return dict(w=w, l=l, bot=(x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), top=(x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43))


def pad(p, head, up, hi="m2", reach=2.2):
    """metal2 over a head, reaching away from the body, stacked to hi in its outer part; returns the outer part."""
    x1, y1, x2, y2 = head
    p.vias(0, x1, y1, x2, y2)
    outer = (x1, y2 + 0.3, x2, y2 + reach) if up else (x1, y1 - reach, x2, y1 - 0.3)
    p.box("m2", x1, min(y1, outer[1]), x2, max(y2, outer[3]))
    if hi != "m2":
        p.stack("m2", hi, *outer)
    return outer


def sizes(cell, dev):
    return CELLS[cell][dev]


# ---- floorplan: the axis is y = 0; the p line above, the n line its mirror image below
TRACK = {"b5": 4, "b4": 3, "b3": 2, "vdd": 1, "vss": 0, "vgh": -1, "b2": -2, "b1": -3, "b0": -4}  # metal4, 0.6 wide
HB = 6.0      # series-switch bus width
GS = 1.0      # strip run from the activ to a series switch's collector
AXIS = 4.9    # axis switches keep their buses clear of the bundle
top = ly.create_cell("core")
DRV = driver("drv", "drv", TRACK, False)
DRVF = driver("drvf", "drvf", TRACK, True)
EST = []      # hand estimates of series resistance, printed at the end


def pens(cx):
    return Pen(top, pya.DCplxTrans(1, 0, False, cx, 0)), Pen(top, pya.DCplxTrans(1, 0, True, cx, 0))


def place_driver(p, kind, bit):
    cell, info = DRVF if kind == "drvf" else DRV
    p.cell.insert(pya.DCellInstArray(cell.cell_index(), p.t))
    xb, yb = info["b"], TRACK[bit]
    p.stack("m3", "m4", xb - 0.3, yb - 0.3, xb + 0.3, yb + 0.3)
    p.box("m3", xb - 0.145, min(0, yb), xb + 0.145, max(0, yb))
    p.vias(1, xb - 0.145, -0.25, xb + 0.145, 0.25)
    return info


def axis_switch(p, d, x0, name, flip=False):
    """a shunt switch centred on the axis: top bus on the p side, bottom bus on the n side, vss to the bundle.
    flip: drawn mirrored, its activ left of x0 and its gate at the right end."""
    wf = g(um(d["w"]) / int(d["ng"]))
    c, i = switch(d, 2.0, max(2.6, AXIS - wf / 2), name)
    t = pya.DCplxTrans(1, 180, True, x0, -wf / 2) if flip else pya.DCplxTrans(1, 0, False, x0, -wf / 2)
    p.cell.insert(pya.DCellInstArray(c.cell_index(), p.t * t))
    s = {k: tuple(getattr(t * pya.DBox(*i[k]), a) for a in ("left", "bottom", "right", "top")) for k in ("top", "bot", "gate", "vss")}
    v = s["vss"]
    p.stack("m1", "m4", v[0], -0.3, v[2], 0.3)
    return s | {"xa": i["xa"]}


def series_switch(p, d, xl, ty, name, shared_in=False):
    """a quarter turn: even strips to the input bus on the left, odd to the output bus on the right."""
    # terminal estimate, kit values (magic tech: cont 17, via1-4 9, topvia1 2.2 ohm; m1 0.11 ohm/sq),
    # bt8 34 x 5 um, per terminal of 17 strips: contacts 14 a strip 0.071; the kit's 0.16 um strips fed from
    # one end (r/3) 0.067; their runs to the collector, 3.3 sq, 0.021; collector 17.8 x 6 with via1-4 at 444
    # a level 0.081 and topvia1 at 120 0.018: about 0.26 ohm; pi4 (15 strips, 396 and 108 vias) 0.29 at tap7,
    # pi2 (12 strips, 312 and 84 vias) 0.37 at the output. on the shared bus m4 no via is in the path: pi4's
    # strips meet pi2's across 6 um of metal1 (0.11 x 6 / 12.7, 0.05 ohm, half to each), so pi4's output
    # terminal is 0.20 ohm and pi2's input 0.25 ohm, where the two via stacks and the join were 0.3 more.
    # contacts and strips alone hold 0.14 ohm (bt8), 0.2 ohm (pi2), so 0.1 ohm would need metal2 over the
    # fingers, which is the 35-40 fF across the switch that was removed.
    wf = g(um(d["w"]) / int(d["ng"]))
    c, i = switch(d, HB, GS, name, not shared_in)
    tx = xl + HB + GS + wf
    p.cell.insert(pya.DCellInstArray(c.cell_index(), p.t * pya.DCplxTrans(1, 90, False, tx, ty)))
    s = {k: (tx - i[k][3], ty + i[k][0], tx - i[k][1], ty + i[k][2]) for k in ("top", "bot", "gate", "vss")}
    for k in ("bot",) if shared_in else ("top", "bot"):
        counts = p.stack("m2", "tm1", *s[k])
    return s | {"xa": i["xa"], "tx": tx, "wf": wf, "info": i, "counts": counts}


def gate_route(p, x_drv, y_run, x_res, y_res):
    """driver column up on metal2, across on metal3, up again on metal2 to a gate-resistor head."""
    p.box("m2", x_drv - 0.13, 0, x_drv + 0.13, y_run + 0.2)
    p.vias(1, x_drv - 0.145, y_run - 0.2, x_drv + 0.145, y_run + 0.2)
    p.box("m3", min(x_drv, x_res) - 0.145, y_run - 0.2, max(x_drv, x_res) + 0.145, y_run + 0.2)
    p.vias(1, x_res - 0.145, y_run - 0.2, x_res + 0.145, y_run + 0.2)
    p.box("m2", x_res - 0.145, min(y_run, y_res) - 0.2, x_res + 0.145, max(y_run, y_res))


def cm_return(p, x, ty, d, bus_x):
    """the 10 kohm common-mode return beside the input bus: line at its foot, vss ring at its head."""
    r = res(p, x, ty + 0.6, d)
    p.vias(0, *r["bot"])
    p.box("m2", r["bot"][0], r["bot"][1], bus_x + 0.5, r["bot"][3])
    return r["top"]


def bt8_levels():
    """heights of the bridged-t from the axis up; the series switch's row sets the line for every cell."""
    S = CELLS["bt8"]
    wf = um(S["xsh"]["w"]) / int(S["xsh"]["ng"])
    y2 = max(AXIS, wf / 2 + 2.6) + 2.0 + 0.8
    ymp = max(y2 + um(S["xcpp"]["l"]) + 1.2, y2 + 0.73 + um(S["xshp"]["l"]) + 0.43) + 1.6
    yt = ymp + 4.0
    yb = max(ymp + 6.3, yt)
    s_bot = yb + um(S["xbrp"]["l"]) + 0.43 + 2.2 + 0.5
    s_bot = max(s_bot, ymp + 1.5 + um(S["xrgp"]["l"]) + 0.6 + 0.43 + 0.3)
    return dict(y2=y2, ymp=ymp, yt=yt, yb=yb, ty=s_bot + 1.5)


def bt8(cx, name, bit, L):
    S = CELLS["bt8"]
    pp, pn = pens(cx)
    info = place_driver(pp, "drv", bit)
    dw = info["width"]
    ax1 = dw + 2.0
    # axis: shunt switch and its gate resistor
    x0 = dw + 3.2
    sh = axis_switch(pp, S["xsh"], x0, name + "_xsh")
    rl = um(S["xrgs"]["l"])
    rg = res(pp, dw + 0.6, -rl / 2, S["xrgs"])
    pp.vias(0, *rg["top"])
    gx = info["gsh"]
    pp.box("m2", gx - 0.13, 0, gx + 0.13, rg["top"][3])
    pp.box("m2", gx - 0.13, rg["top"][1], rg["top"][2], rg["top"][3])
    gp = sh["gate"]
    pp.box("m1", rg["bot"][0], rg["bot"][1], gp[0] + 0.5, rg["bot"][3])
    pp.box("m1", gp[0], rg["bot"][1], gp[0] + 0.5, gp[3])
    cw, cl = um(S["xcpp"]["w"]), um(S["xcpp"]["l"])
    cm_x = ax1 + 0.6
    xr = cm_x + cw + 1.6
    ws = um(S["xshp"]["w"])
    for p in (pp, pn):
        bus = sh["top"]
        # shunt arm: sp bar along the bus to the cmim's bottom plate and the arm resistor
        p.box("m2", min(bus[0], cm_x + 1), bus[1], xr + ws, bus[3])
        p.vias(1, min(bus[0], cm_x + 1), bus[1], xr + ws, bus[3])
        p.place("cmim", cm_x, L["y2"] + 0.6, w=S["xcpp"]["w"], l=S["xcpp"]["l"])
        p.box("m5", cm_x + 1, bus[1], cm_x + cw - 1, L["y2"] + 1.0)
        p.stack("m3", "m5", cm_x + 1, bus[1], cm_x + cw - 1, bus[3])
        a = res(p, xr, L["y2"] + 0.73, S["xshp"])
        p.vias(0, *a["bot"])
        p.box("m2", a["bot"][0], bus[1], a["bot"][2], a["bot"][3])
        # mp: metal3 bar joining the t arms, the arm resistor and the cmim's top plate
        ymp = L["ymp"]
        p.box("m3", ax1 + 2.0, ymp, xr + ws, ymp + 1.0)
        p.vias(0, *a["top"])
        xm = a["top"][0] + ws / 2
        p.box("m2", xm - 1.0, a["top"][1], xm + 1.0, ymp + 1.0)
        p.vias(1, xm - 1.0, ymp, xm + 1.0, ymp + 1.0)
        xs = cm_x + cw - 4.5
        p.stack("m3", "tm1", xs, ymp, xs + 4.0, ymp + 2.0)
        p.box("tm1", xs, L["y2"] + 0.6 + cl - 2.0, xs + 4.0, ymp + 2.0)
        # series switch and its gate resistor
        sw = series_switch(p, S["xsep"], ax1, L["ty"], name + "_xse")
        gpd = sw["gate"]
        lg = um(S["xrgp"]["l"])
        s_bot = L["ty"] - 1.5
        r = res(p, gpd[0] + 0.05, s_bot - 0.6 - lg, S["xrgp"])
        p.box("m1", r["top"][0], r["top"][1], r["top"][2], gpd[3])
        p.vias(0, *r["bot"])
        xg = (r["bot"][0] + r["bot"][2]) / 2
        gate_route(p, info["gse"], ymp - 1.0, xg, r["bot"][3])
        # t arms under the buses, bridge between them
        bx1, bx2 = sw["bot"][0], sw["bot"][2]
        xbr = min(ax1 + 1.0 + um(S["xa1p"]["w"]) + 2.8, sw["tx"] - 1.3 - um(S["xbrp"]["w"]))   # clear of the gate resistor
        for x, dev in ((ax1 + 1.0, "xa1p"), (max(bx1 + 1.0, xbr + um(S["xbrp"]["w"]) + 2.8), "xa2p")):
            t = res(p, x, L["yt"], S[dev])
            up = pad(p, t["top"], True, "tm1")
            p.box("tm1", up[0], up[1], up[2], L["ty"] + 1)
            p.vias(0, *t["bot"])
            xm = (t["bot"][0] + t["bot"][2]) / 2
            p.box("m2", xm - 0.5, ymp, xm + 0.5, t["bot"][3])
            p.vias(1, xm - 0.5, ymp, xm + 0.5, ymp + 1.0)
        b = res(p, xbr, L["yb"], S["xbrp"])
        up = pad(p, b["top"], True, "tm1")
        p.box("tm1", ax1, up[1], up[2], up[3])
        dn = pad(p, b["bot"], False, "tm1")
        p.box("tm1", dn[0], dn[1], bx2, dn[3])
        p.box("tm1", max(bx1, up[2] + 1.7), dn[1], bx2, L["ty"] + 1)
        # common-mode return beside the input bus
        head = cm_return(p, ax1 - 1.2, L["ty"], S["xcmp"], ax1)
        yield dict(p=p, inp=sw["top"], outp=sw["bot"], vss=[head, sw["vss"]], sw=sw)


def act_len(d):
    """the activ's length along the fingers of one switch, read from the kit's PCell."""
    return shapes(ly.create_cell("nmos", "SG13_dev", {"w": d["w"], "l": d["l"], "ng": str(int(d["ng"]))}), "act")[0].right


def arm_cap(p, d, x, y, strip, ys):
    """a pi cell's phase-correction cmim, its MIM's corner at (x, y): metal5 (the bottom plate) over to the
    arm's metal2 strip at height ys, stacked there; returns the top plate's topmetal1 box for the caller's
    link to the line."""
    c = um(d["w"])
    p.place("cmim", x, y, w=d["w"], l=d["l"])
    p.box("m5", min(x - 0.6, strip[0]), ys, max(x + c + 0.6, strip[1]), ys + 1.5)
    p.stack("m2", "m5", strip[0], ys, strip[1], ys + 1.5)
    return (x + 0.11, y + 0.11, x + c - 0.11, y + um(d["l"]) - 0.11)


def output(cx, ty):
    """the output half: pi4, then pi2 on pi4's output bus (one bus, m4), the fine bits' switches under pi2's
    output bus, which is the output pin. axis, left to right: pi4's driver and input shunt switch; under pi4's
    series switch its output shunt switch and pi2's input shunt switch, each below its arm, and the 2 dB cell's
    common-mode return; under pi2's output bus sh1 and sh05 (mirrored, one tie column between them); pi2's
    output shunt switch; then the drivers of pi2, sh1 and sh05, whose gate runs cross over on metal3."""
    S4, S, F1, F2 = CELLS["pi4"], CELLS["pi2"], CELLS["sh1"], CELLS["sh05"]
    pp, pn = pens(cx)
    info4 = place_driver(pp, "drv", "b3")
    x0i4 = info4["width"] + 3.2
    shi4 = axis_switch(pp, S4["xshi"], x0i4, "x4_xshi")
    ax4 = x0i4 + shi4["xa"] + 3.0                                    # tap7's bus
    A = ax4 + HB + 2 * GS + um(S4["xsep"]["w"]) / int(S4["xsep"]["ng"])   # m4's bus: pi4's output, pi2's input
    x14, ws4 = ax4 + 1.0, um(S4["xrsp"]["w"])                       # pi4's series resistor, its right end R4
    R4 = x14 + ws4
    wf = um(S["xsep"]["w"]) / int(S["xsep"]["ng"])
    bx2 = A + 2 * HB + 2 * GS + wf
    col = (bx2 - 4.5, bx2 - 1.5)     # the fine bits' column, 3 um of topmetal1 up into the output bus
    # the two shunt switches on m4 below pi4's series resistor: their arms hang from its output head's pad
    arm4 = x14 + 0.2
    sho4 = axis_switch(pp, S4["xsho"], arm4 + um(S4["xpop"]["w"]) / 2 - act_len(S4["xsho"]) / 2, "x4_xsho")
    arm2 = R4 - 0.1 - um(S["xpip"]["w"])
    shi2 = axis_switch(pp, S["xshi"], arm2 + um(S["xpip"]["w"]) / 2 - act_len(S["xshi"]) / 2, "x2_xshi")
    xcm = shi2["vss"][2] + 0.14 + 2.0 + 1.0                          # pi2's common-mode return, past shi2's gate resistor
    # fine bits under the output bus
    xa1, xa2 = act_len(F1["xsh"]), act_len(F2["xsh"])
    x0 = (col[0] + col[1] - xa1 - xa2 - 2.02) / 2
    x5 = x0 + xa1 + xa2 + 2.02       # sh05's tie column falls on sh1's
    f1 = axis_switch(pp, F1["xsh"], x0, "x1_xsh")
    f2 = axis_switch(pp, F2["xsh"], x5, "x05_xsh", flip=True)
    x0o = max(bx2 + 2.6, x5 + 4.8)
    sho = axis_switch(pp, S["xsho"], x0o, "x2_xsho")
    # drivers at the right end: pi2's, then the fine bits'
    xd = [x0o + sho["xa"] + 4.0]
    xd += [xd[0] + DRV[1]["width"] + 0.6, xd[0] + DRV[1]["width"] + DRVF[1]["width"] + 1.2]
    drv = [place_driver(Pen(top, pp.t * pya.DCplxTrans(1, 0, False, x, 0)), k, b)
           for x, k, b in zip(xd, ("drv", "drvf", "drvf"), ("b2", "b1", "b0"))]
    # gate resistors of the pi cells' shunt switches, upright across the axis, right of each switch but
    # pi4's input one; each cell's heads on a metal3 bar at yh from its driver
    rl = um(S["xrgi"]["l"])
    yh = rl / 2 + 0.28
    for sws, xdrv, i in (((shi4, sho4), 0.0, info4), ((shi2, sho), xd[0], drv[0])):
        heads = []
        for k, sh in enumerate(sws):
            x = info4["width"] + 0.6 if sh is shi4 else sh["vss"][2] + 0.74
            r = res(pp, x, -rl / 2, S["xrgi"])
            pp.vias(0, *r["top"])
            heads.append((r["top"][0] + r["top"][2]) / 2)
            gp = sh["gate"]
            pp.box("m1", min(r["bot"][0], gp[0]), r["bot"][1], max(r["bot"][2], gp[0] + 0.5), r["bot"][3])
            pp.box("m1", gp[0], r["bot"][1], gp[0] + 0.5, gp[3])
        gx = xdrv + i["gsh"]
        pp.box("m2", gx - 0.13, 0, gx + 0.13, yh + 0.2)
        pp.vias(1, gx - 0.145, yh - 0.2, gx + 0.145, yh + 0.2)
        pp.box("m3", min(heads + [gx]) - 0.145, yh - 0.2, max(heads + [gx]) + 0.145, yh + 0.2)
        for x in heads:
            pp.vias(1, x - 0.145, yh - 0.2, x + 0.145, yh + 0.2)
            pp.box("m2", x - 0.145, yh - 0.3, x + 0.145, yh + 0.2)
    # fine bits' gate resistors beside their switches, fed from their drivers on metal3 at 21 and 22.4 um
    for sw, d, xr, flip, x, info, y_run in ((f1, F1, x0 - 2.6, False, xd[1], drv[1], 21.0),
                                            (f2, F2, x5 + 2.1, True, xd[2], drv[2], 22.4)):
        r = res(pp, xr, -um(d["xrg"]["l"]) / 2, d["xrg"])
        pp.vias(0, *r["top"])
        gate_route(pp, x + info["gsh"], y_run, (r["top"][0] + r["top"][2]) / 2, r["top"][1])
        gp = sw["gate"]
        xm = r["bot"][0] - 0.8 if flip else r["bot"][2] + 0.3
        pp.box("m1", min(r["bot"][0], xm), r["bot"][1], max(r["bot"][2], xm + 0.5), r["bot"][3])
        pp.box("m1", xm, r["bot"][1], xm + 0.5, gp[3])
        pp.box("m1", min(xm, gp[0]), gp[1], max(xm + 0.5, gp[2]), gp[3])
    h4, h2 = [], []
    for p in (pp, pn):
        # series switches: pi4's output bus is pi2's input bus
        sw4 = series_switch(p, S4["xsep"], ax4, ty, "x4_xse")
        sw = series_switch(p, S["xsep"], A, ty, "x2_xse", shared_in=True)
        yg = []
        for s_, SS, xdrv, info in ((sw4, S4, 0.0, info4), (sw, S, xd[0], drv[0])):
            gpd = s_["gate"]
            r = res(p, gpd[0] + 0.05, ty - 1.5 - 0.6 - um(SS["xrgp"]["l"]), SS["xrgp"])
            p.box("m1", r["top"][0], r["top"][1], r["top"][2], gpd[3])
            p.vias(0, *r["bot"])
            yg.append(r["bot"][1] - 1.0)
            gate_route(p, xdrv + info["gse"], yg[-1], (r["bot"][0] + r["bot"][2]) / 2, r["bot"][3])
        # pi4's series resistor: input head up-left to tap7's bus, output head down, its topmetal1 along to
        # a column up m4's bus (0.08 ohm, 18 um x 2.1 um); the column also takes pi2's common-mode return
        yb4 = yg[0] - 1.0 - 2.2 - 0.43 - um(S4["xrsp"]["l"]) - 0.43
        rs = res(p, x14, yb4, S4["xrsp"])
        up = pad(p, rs["top"], True, "tm1")
        p.box("tm1", up[0], up[1], up[0] + 2.0, ty + 1)
        dn = pad(p, rs["bot"], False, "tm1")
        p.box("tm1", dn[0], dn[1], A + 2.1, dn[3])
        c = res(p, xcm, dn[1] - 1.0 - 0.43 - um(S["xcmp"]["l"]), S["xcmp"])
        p.vias(0, *c["top"])
        p.box("m2", A, c["top"][1], max(A + 2.1, c["top"][2]), c["top"][3] + 0.2)
        p.stack("m2", "tm1", A, c["top"][3] - 1.5, A + 2.1, c["top"][3] + 0.2)
        p.box("tm1", A, c["top"][3] - 1.5, A + 2.1, ty + 2.0)
        p.vias(0, *c["bot"])
        p.box("m2", xcm + 0.05, -0.3, xcm + 0.45, c["bot"][3])
        p.stack("m2", "m4", xcm - 0.05, -0.3, xcm + 0.55, 0.3)
        # shunt arms on m4 below that pad, metal2 down to their axis switches
        for xa_, sh, d in ((arm4, sho4, S4["xpop"]), (arm2, shi2, S["xpip"])):
            a = res(p, xa_, dn[1] - 0.7 - 0.43 - um(d["l"]), d)
            p.vias(0, *a["top"])
            p.box("m2", a["top"][0], a["top"][1], a["top"][2], dn[1] + 0.3)
            p.vias(0, *a["bot"])
            xm = xa_ + um(d["w"]) / 2
            p.box("m2", xm - 0.5, sh["top"][1], xm + 0.5, a["bot"][3])
        # the arm caps of pi4's output arm and pi2's input arm, side by side under the pad of m4's bus, each
        # bottom plate stacked on its arm's metal2 strip, each top plate up on topmetal1 into that pad
        for xa_, r, d, xc, yc in ((arm4, S4["xpop"], S4["xcop"], arm4 + 1.64, 15.5), (arm2, S["xpip"], S["xcip"], arm2 - 0.46, 15.5)):
            xm = xa_ + um(r["w"]) / 2
            t = arm_cap(p, d, xc, yc, (xm - 0.5, xm + 0.5), yc + 0.5)
            p.box("tm1", t[0] + 0.4, t[3] - 1.0, t[0] + 2.4, dn[1] + 0.6)
        # pi2's series resistor below: its input head up to m4's column (topmetal1 kept 1.7 um off the fine
        # bits' column), its output head on that column. column estimate: 16 um of topmetal1, 3 um wide,
        # 0.1 ohm from the output head to the bus, on a 13 ohm arm.
        x1 = A + 1.0
        yb = yg[1] - 1.0 - 2.2 - 0.43 - um(S["xrsp"]["l"]) - 0.43
        rs = res(p, x1, yb, S["xrsp"])
        up = pad(p, rs["top"], True)
        p.stack("m2", "tm1", up[0], up[1], min(up[2], col[0] - 1.7), up[3])
        p.box("tm1", up[0], up[1], up[0] + 2.0, ty + 1)
        dn2 = pad(p, rs["bot"], False)
        p.stack("m2", "tm1", A + 2.1 + 1.7, dn2[1], dn2[2], dn2[3])
        # the fine bits' top buses joined on metal2 and one column up to the output bus
        b1, b2 = f1["top"], f2["top"]
        p.box("m2", min(b1[0], b2[0]), b1[1], max(b1[2], b2[2]), b1[3])
        p.stack("m2", "tm1", col[0], b1[1], col[1], b1[3])
        p.box("tm1", col[0], b1[1], col[1], ty + 1.0)
        # the input shunt arm of pi4 beside tap7's bus, the output one of pi2 beside the output bus
        for xa_, sh, d, bus_x in ((x0i4 + shi4["xa"] / 2 - 1.0, shi4, S4["xpip"], ax4 + 0.5),
                                  (x0o + sho["xa"] / 2 - 1.0, sho, S["xpop"], bx2 - 0.5)):
            a = res(p, xa_, ty - 0.6 - um(d["l"]), d)
            p.vias(0, *a["top"])
            p.box("m2", min(a["top"][0], bus_x), a["top"][1], max(a["top"][2], bus_x), ty + 0.5)
            p.vias(0, *a["bot"])
            xm = xa_ + um(d["w"]) / 2
            p.box("m2", xm - 0.5, sh["top"][1], xm + 0.5, a["bot"][3])
        # their arm caps: pi4's left of its arm's strip, its top plate across on topmetal1 to tap7's column;
        # pi2's right of the fine bits' column (outp), bottom plate along metal5 to its arm's strip
        xm = x0i4 + shi4["xa"] / 2 - 1.0 + um(S4["xpip"]["w"]) / 2
        c4 = um(S4["xcip"]["w"])
        t = arm_cap(p, S4["xcip"], xm - 0.5 - c4 - 0.6 - 0.2, ty - 8.0, (xm - 0.5, xm + 0.5), ty - 7.0)
        p.box("tm1", t[0], t[1] + 0.5, x14 + 1.0, t[1] + 2.5)
        xm = x0o + sho["xa"] / 2 - 1.0 + um(S["xpop"]["w"]) / 2
        t = arm_cap(p, S["xcop"], col[1] + 1.95, 14.0, (xm - 0.5, xm + 0.5), 14.5)
        p.box("tm1", col[1] - 1.0, t[1] + 0.3, t[0] + 1.9, t[1] + 2.3)
        # common-mode returns above the line: pi4's beside tap7's bus, the fine bits' beside the output bus
        head4 = cm_return(p, ax4 - 1.2, ty, S4["xcmp"], ax4)
        heads = [cm_return(p, bx2 + 0.8, ty, F1["xcmp"], bx2 - 1.0), cm_return(p, bx2 + 2.8, ty, F2["xcmp"], bx2 - 1.0)]
        # the output pin on the output bus itself, topmetal2 over it
        p.vias(5, *sw["bot"])
        h4.append(dict(p=p, inp=sw4["top"], outp=sw4["bot"], vss=[head4, sw4["vss"]], sw=sw4))
        h2.append(dict(p=p, inp=sw["top"], outp=sw["bot"], vss=heads + [sw["vss"]], sw=sw))
    nets = [(n, cx + x, i) for n, x, i in zip(("x4", "x2", "x1", "x05"), [0.0] + xd, (DRV[1], DRV[1], DRVF[1], DRVF[1]))]
    return h4, h2, nets, xd[2] + DRVF[1]["width"]


# ---- the row of cells, msb first, the line pins at the core's edge
L = bt8_levels()
TY = L["ty"]
ports, nets, vss_heads, cx, XA = [], [], [], 0.0, 0.0
taps = iter(range(1, 8))
for name, bit in (("x16a", "b5"), ("x16b", "b5"), ("x8", "b4")):
    halves = list(bt8(cx, name, bit, L))
    for h in halves:
        vss_heads += [(h["p"], b) for b in h["vss"]]
        XA = max(XA, h["sw"]["xa"])
    k = next(taps)
    ports += [(f"tap{k}", halves, "inp"), (f"tap{k + 1}", halves, "outp")]
    next(taps)
    nets += [(name, cx, DRV[1])]
    cx += DRV[1]["width"] + 2.0 + 0.6 + um(CELLS["bt8"]["xcpp"]["w"]) + 1.6 + um(CELLS["bt8"]["xshp"]["w"]) + 3.0
h4, h2, out_nets, width = output(cx, TY)
for h in h4 + h2:
    vss_heads += [(h["p"], b) for b in h["vss"]]
    XA = max(XA, h["sw"]["xa"])
ports.append(("tap7", h4, "inp"))
nets += out_nets
cx += width

# ring of vss: substrate tie and metal1 round the core, metal1 up from every tie bar and return head
XL, XR = -4.0, cx + 2.0
YR = max(TY + 0.6 + um(CELLS["bt8"]["xcmp"]["l"]) + 0.43, TY + XA + 1.26) + 1.5   # over the longest series switch
pp, pn = pens(0)
for p in (pp, pn):
    p.place("ptap1", XL, YR + 0.6, w=f"{g(XR - XL)}u", l="0.78u")
    p.box("m1", XL, YR, XR, YR + 2.0)
    p.place("ptap1", XL + 0.6, 0.3, w="0.78u", l=f"{g(YR - 0.3)}u")
    p.place("ptap1", XR - 1.38, 0.3, w="0.78u", l=f"{g(YR - 0.3)}u")
pp.box("m1", XL, -YR - 2.0, XL + 2.0, YR + 2.0)
pp.box("m1", XR - 2.0, -YR - 2.0, XR, YR + 2.0)
for x in (XL, XR - 2.0):
    pp.stack("m1", "m4", x + 0.2, -0.3, x + 1.8, 0.3)
for p, b in vss_heads:
    p.box("m1", b[0], b[1], b[2], YR + 0.5)

# bundle: bits and supplies on metal4 along the axis, pins at the left edge
for net, y in TRACK.items():
    pp.box("m4", XL - 3.0, y - 0.3, XR - 0.4, y + 0.3)
    pp.label("m4", net, XL - 2.8, y)

# line pins: each tap a top-metal stub through the ring to the core's edge.
# line estimate (topmetal1 0.018, topmetal2 0.011 ohm/sq, 0.0068 together): each bt8 tap stub 6 x 12.8 um
# on both, 0.015 (six), tap7's 6 x 5.7 um 0.006; each bus fed along its length, 0.02 (nine; m4's bus is
# pi4's and pi2's); the output pin on the 2 dB cell's output bus, no run: about 0.28 ohm a line.
EDGE = YR + 3.0
for net, halves, key in ports:
    for h, side in zip(halves, "pn"):
        p, bus = h["p"], h[key]
        p.box("tm1", bus[0], bus[1], bus[2], EDGE)
        p.vias(5, bus[0], bus[3], bus[2], EDGE)
        p.label("tm1", net + side, (bus[0] + bus[2]) / 2, EDGE - 1.0)
# the output pin is the 2 dB cell's output bus
for h, side in zip(h2, "pn"):
    bus = h["outp"]
    h["p"].label("tm1", "out" + side, (bus[0] + bus[2]) / 2, (bus[1] + bus[3]) / 2)
# gate nets probed by the benches, labelled on their driver columns
for name, x, info in nets:
    pp.label("m2", f"{name}_gsh", x + info["gsh"], 0)
    if info.get("gse"):
        pp.label("m2", f"{name}_gse", x + info["gse"], 0)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"core {XR - XL:.1f} x {2 * EDGE:.1f} um")
