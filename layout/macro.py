# giastep macro: the core and the lines at their common origin, the routed sequencer above the lines,
# ronref below them, the wires between them, the supplies and the pins on the macro's edge.
# run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/macro.py
# writes build/gds/giastep.gds (top cell giastep), build/gds/giastep_noind.gds (the same with the lines'
# leads alone, no spiral: the view that Magic extracts, make extracted) and build/macro/giastep.lef.
#
# Floorplan (the axis y = 0 between the p and n lines, as in the core and the lines):
#   the core's bundle (b5..b0, vdd, vss, vgh on metal4) ends at its left edge, inside the lines' leads.
#   Two corridors leave it: north, 3 um wide between L2's lane and L3's keep-out, the six bits on metal1
#   under vss (metal2) and vdd (metal3) to the sequencer over L3; south, its mirror, vgh (metal1), vss and
#   vdd to ronref under L3. Each corridor crosses the lines' tracks 1 and 2 at right angles, the bits
#   and vgh on metal1.
#   The sequencer's supply rings take the vdd and vss pins on the top edge; a vss arm on topmetal2
#   runs from each ring (top and bottom) round the lines to the left and right edges, where its end is the
#   ground pin beside each RF pair (ground, signal, signal, ground).
#   The control pins are the sequencer's own inputs carried on metal2 to the top edge.
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")
OUT = os.path.join(GDS, "giastep.gds")
NOIND = os.path.join(GDS, "giastep_noind.gds")
LEF = os.path.join(ROOT, "build", "macro", "giastep.lef")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
NUM = {"m1": 8, "v1": 19, "m2": 10, "v2": 29, "m3": 30, "v3": 49, "m4": 50, "v4": 66, "m5": 67,
       "tv1": 125, "tm1": 126, "tv2": 133, "tm2": 134}
LAYER = {k: ly.layer(n, 0) for k, n in NUM.items()}
TEXT = {k: ly.layer(n, 25) for k, n in NUM.items() if k[0] != "v" and k[:2] != "tv"}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
LEF_NAME = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5",
            "tm1": "TopMetal1", "tm2": "TopMetal2"}
# via above METALS[i]: name, size, space, enclosure (both metals, every side)
VIAS = [("v1", 0.19, 0.29, 0.05), ("v2", 0.19, 0.29, 0.05), ("v3", 0.19, 0.29, 0.05), ("v4", 0.19, 0.29, 0.05),
        ("tv1", 0.42, 0.42, 0.42), ("tv2", 0.9, 1.06, 0.5)]
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64, "tm2": 2.0}


def g(v):
    return round(v / 0.005) * 0.005


# ---- the blocks, each file read into this layout (a name met twice is renamed, never merged)
def load(name):
    opt = pya.LoadLayoutOptions()
    opt.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
    path = os.path.join(GDS, name + ".gds")
    if not os.path.exists(path):
        raise SystemExit(f"macro: {path} is missing")
    before = {c.cell_index() for c in ly.each_cell()}
    ly.read(path, opt)
    tops = [c for c in ly.top_cells() if c.cell_index() not in before]
    if len(tops) != 1:
        raise SystemExit(f"macro: {name}.gds has {len(tops)} top cells")
    return tops[0]


def labels(cell):
    """{text: [(layer name, point)]} of a block's own top-cell labels"""
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        kind = next((k for k, n in NUM.items() if n == info.layer), None)
        for s in cell.shapes(li).each():
            if s.is_text() and kind:
                out.setdefault(s.text_string, []).append((kind, pya.DPoint(s.text_dpos.x, s.text_dpos.y)))
    return out


CORE, LINES, LEADS = load("core"), load("lines"), load("lines_leads")
SEQ, REF = load("giastep_seq"), load("ronref")
CB = CORE.dbbox()
LB = LINES.dbbox()
CL = CB.left                                  # the core's left edge, where its bundle ends
TRACK = {t: p.y for t, ((_, p), *_) in labels(CORE).items() if t in ("b5", "b4", "b3", "b2", "b1", "b0", "vdd", "vss", "vgh")}
if len(TRACK) != 9:
    raise SystemExit(f"macro: the core's bundle labels are {sorted(TRACK)}")
KEEP = [i.dbbox() for i in LINES.each_inst() if i.cell.name.startswith("inductor2")]
if len(KEEP) != 10:
    raise SystemExit(f"macro: the lines hold {len(KEEP)} spirals, not 10")
# L3: the spiral over the core (its keep-out starts at the core's left edge)
L3 = min((k for k in KEEP if k.center().y > 0), key=lambda k: abs(k.center().x - CB.center().x))
RISE_OUT = max(k.right for k in KEEP if k.right < CL)        # L1's and L2's keep-outs end here
FALL_OUT = min(k.left for k in KEEP if k.left > CB.right)     # L4's and L5's begin here
for k in KEEP:
    if k.left < CL - 0.01 < k.right:
        raise SystemExit("macro: a spiral's keep-out over the corridor")

top = ly.create_cell("giastep")
top.insert(pya.DCellInstArray(CORE.cell_index(), pya.DTrans()))
SHAPES = []          # (layer, DBox, net) of every shape drawn here, for the abstract


def box(layer, x1, y1, x2, y2, net):
    b = pya.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2)))
    top.shapes(LAYER[layer]).insert(b)
    if layer in METALS:
        SHAPES.append((layer, b, net))
    return b


def vias(i, x1, y1, x2, y2, net):
    """the via above METALS[i] as an array filling the box, metal on both sides"""
    name, size, space, enc = VIAS[i]
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    nx = int((x2 - x1 - 2 * enc + space) / (size + space) + 1e-6)
    ny = int((y2 - y1 - 2 * enc + space) / (size + space) + 1e-6)
    if nx < 1 or ny < 1:
        raise SystemExit(f"macro: no room for {name} in {x1:g},{y1:g},{x2:g},{y2:g}")
    pitch = size + space
    x0 = g((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = g((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for a in range(nx):
        for c in range(ny):
            box(name, x0 + a * pitch, y0 + c * pitch, x0 + a * pitch + size, y0 + c * pitch + size, net)
    box(METALS[i], x1, y1, x2, y2, net)
    box(METALS[i + 1], x1, y1, x2, y2, net)


def stack(lo, hi, x1, y1, x2, y2, net):
    a, b = sorted((METALS.index(lo), METALS.index(hi)))
    for i in range(a, b):
        vias(i, x1, y1, x2, y2, net)


PINS = []            # (name, layer, DBox, direction, use)


def pin(name, layer, x1, y1, x2, y2, direction, use):
    b = box(layer, x1, y1, x2, y2, name)
    top.shapes(TEXT[layer]).insert(pya.DText(name, b.center().x, b.center().y))
    PINS.append((name, layer, b, direction, use))


# ---- the sequencer: its pins and supply rings, read from its routed GDS
seq_labels = labels(SEQ)
SEQ_BOX = SEQ.dbbox()
BITS = ["b5", "b4", "b3", "b2", "b1", "b0"]
INPUTS = ["clk", "rst_n", "le", "pd", "code5", "code4", "code3", "code2", "code1", "code0"]


def seq_pin(name):
    """the sequencer's port: (layer, DBox of its pin shape) in the sequencer's own frame"""
    own = {"vdd": "VDD", "vss": "VSS"}.get(name) or (name[:-1] + f"[{name[-1]}]" if name[-1].isdigit() else name)
    found = seq_labels.get(own)
    if not found:
        raise SystemExit(f"macro: the sequencer has no label {own}")
    layer, p = found[0]
    for s in SEQ.shapes(LAYER[layer]).each_overlapping(pya.DBox(p, p)):
        return layer, s.dbbox()
    raise SystemExit(f"macro: the sequencer's label {own} is on no {layer} shape")


# ---- north corridor: the bits from the bundle up to the sequencer on metal1 (b0 westmost, b5 turns
# lowest: no two cross), under vss (metal2) and vdd (metal3)
SEQ_W, SEQ_H = SEQ_BOX.width(), SEQ_BOX.height()
XB = {b: g(CL - 2.75 + 0.45 * k) for k, b in enumerate(reversed(BITS))}
Y_TURN = {b: g(L3.top + 1.5 + 0.6 * k) for k, b in enumerate(BITS)}
SX = g(CL + 14.0)                                 # the sequencer's die, lower left
SY = g(max(Y_TURN.values()) + 4.0)
ST = pya.DCplxTrans(1, 0, False, g(SX - SEQ_BOX.left), g(SY - SEQ_BOX.bottom))
top.insert(pya.DCellInstArray(SEQ.cell_index(), ST))


def via_pads(x, y, lo, hi, net):
    """a single via of each level from metal lo to metal hi at (x, y), the smallest legal pads"""
    half = {"m1": (0.15, 0.16), "m2": (0.2, 0.2), "m3": (0.2, 0.2), "m4": (0.2, 0.2)}
    a, b = METALS.index(lo), METALS.index(hi)
    for i in range(a, b + 1):
        hx, hy = half[METALS[i]]
        box(METALS[i], x - hx, y - hy, x + hx, y + hy, net)
        if i < b:
            box(VIAS[i][0], x - 0.095, y - 0.095, x + 0.095, y + 0.095, net)


for b in BITS:
    yb, x, yt = TRACK[b], XB[b], Y_TURN[b]
    box("m4", x - 0.25, yb - 0.3, CL + 0.3, yb + 0.3, b)               # its track carried west to its strap
    via_pads(x, yb, "m1", "m4", b)
    box("m1", x - 0.1, yb, x + 0.1, yt + 0.1, b)                         # up the corridor
    layer, p = seq_pin(b)
    if layer != "m2" or abs(p.bottom - SEQ_BOX.bottom) > 0.01:
        raise SystemExit(f"macro: the sequencer's {b} is not a metal2 pin on its south edge")
    p = ST * p
    xp = g((p.left + p.right) / 2)
    box("m1", x - 0.1, yt - 0.1, xp + 0.1, yt + 0.1, b)                  # east, under the sequencer
    via_pads(xp, yt, "m1", "m3", b)
    box("m3", xp - 0.1, yt, xp + 0.1, SY - 1.3, b)                        # north to its pin
    via_pads(xp, SY - 1.3, "m2", "m3", b)
    box("m2", xp - 0.1, SY - 1.3, xp + 0.1, p.top, b)

# the supplies' strips by the core's left edge: vdd on metal3 and vss on metal2 over the whole height,
# each tied to its track; vgh on metal1 from its track down (its track lies between b3 and b2), 0.4 um
# wide and 0.25 um clear of the core's metal1 tie column at CL + 3 (M1.e: 0.22 um beside metal1 over
# 0.3 um wide along a run over 1 um)
X_VDD, X_VSS, X_VGH = (CL + 0.1, CL + 0.95), (CL + 1.25, CL + 2.05), (CL + 2.35, CL + 2.75)
box("m3", X_VDD[0], CB.bottom + 0.5, X_VDD[1], CB.top - 0.5, "vdd")
box("v3", sum(X_VDD) / 2 - 0.095, TRACK["vdd"] - 0.095, sum(X_VDD) / 2 + 0.095, TRACK["vdd"] + 0.095, "vdd")
box("m2", X_VSS[0], CB.bottom + 0.5, X_VSS[1], CB.top - 0.5, "vss")
via_pads(sum(X_VSS) / 2, TRACK["vss"], "m2", "m4", "vss")
box("m3", X_VSS[0], TRACK["vss"] - 0.3, X_VSS[1], TRACK["vss"] + 0.3, "vss")
xg = sum(X_VGH) / 2
via_pads(xg, TRACK["vgh"], "m1", "m4", "vgh")
box("m1", X_VGH[0], CB.bottom + 0.5, X_VGH[1], TRACK["vgh"], "vgh")

# over and under the core, in the 3 um between its edge and the lines' track 1, the strips turn into
# the corridors: 2.8 um wide from there on
XC = (CL - 2.9, CL - 0.1)
for sgn in (1, -1):
    y0 = sgn * (CB.top + 0.5) if sgn > 0 else CB.bottom - 0.5
    y1 = y0 + sgn * 2.0
    box("m3", XC[0], y0 - sgn * 1.0, X_VDD[1], y1, "vdd")
    box("m2", XC[0], y0 - sgn * 1.0, X_VSS[1], y1, "vss")
box("m1", XC[0] + 0.5, CB.bottom - 2.5, X_VGH[1], CB.bottom + 0.5, "vgh")

# north: vss and vdd up the corridor past the bits' turns and L2's lane (its pair turns west at most
# 11.05 um over L3's top), then apart: vss on to a stack up to topmetal2, vdd 3.2 um west and up to
# topmetal1; each crosses to its ring of the sequencer (vdd outer, topmetal1 on the sides; vss inner)
Y_SPLIT = g(max(Y_TURN.values()) + 12.0)
Y_VSS = g(SY + 0.42 * SEQ_H)          # between the sequencer's topmetal2 stripes
Y_VDD = g(SY + 0.60 * SEQ_H)
box("m2", XC[0], CB.top + 0.5, XC[1], Y_VSS + 5.0, "vss")
box("m3", XC[0], CB.top + 0.5, XC[1], Y_SPLIT + 1.5, "vdd")
XV = (CL - 6.1, CL - 3.3)
box("m3", XV[0], Y_SPLIT - 1.5, XC[1], Y_SPLIT + 1.5, "vdd")
box("m3", XV[0], Y_SPLIT - 1.5, XV[1], Y_VDD + 4.0, "vdd")
stack("m2", "tm2", XC[0], Y_VSS, XC[1], Y_VSS + 5.0, "vss")
stack("m3", "tm1", XV[0], Y_VDD, XV[1], Y_VDD + 4.0, "vdd")


def rings():
    """the sequencer's supply rings' west and east segments on topmetal1, outer first: [(west, east)]"""
    r = pya.Region(SEQ.begin_shapes_rec(LAYER["tm1"])).merged()
    sides = sorted((ST * p.bbox().to_dtype(ly.dbu) for p in r.each()), key=lambda b: b.left)
    tall = [b for b in sides if b.height() > 0.8 * SEQ_H]
    if len(tall) < 4:
        raise SystemExit("macro: the sequencer's rings are not where the flow draws them")
    return [(tall[0], tall[-1]), (tall[1], tall[-2])]


(VDD_W, VDD_E), (VSS_W, VSS_E) = rings()
for name, side in (("VDD", VDD_W), ("VSS", VSS_W)):     # the flow's own labels on the rings' sides
    if not any(layer == "tm1" and side.contains(ST * pt) for layer, pt in seq_labels.get(name, [])):
        raise SystemExit(f"macro: the sequencer's {name} ring is not where its label says")
# vdd: topmetal1 east onto the outer ring's west side
box("tm1", XV[0], Y_VDD, VDD_W.right, Y_VDD + 4.0, "vdd")
# vss: topmetal2 over the outer ring onto the inner ring's west side, and from its east side out east
box("tm2", XC[0], Y_VSS, VSS_W.right, Y_VSS + 5.0, "vss")
seq_tm = {k: pya.Region(SEQ.begin_shapes_rec(LAYER[k])).merged().transformed(ST.to_itrans(ly.dbu)) for k in ("tm1", "tm2")}
for layer, b, own in (("tm1", pya.DBox(XV[0], Y_VDD, VDD_W.right, Y_VDD + 4.0), VDD_W),
                      ("tm2", pya.DBox(XC[0], Y_VSS, SX + SEQ_W, Y_VSS + 5.0), None)):
    near = seq_tm[layer].interacting(pya.Region(b.enlarged(SPACE[layer], SPACE[layer]).to_itype(ly.dbu)))
    if own:
        near -= pya.Region(own.to_itype(ly.dbu))
    if not near.is_empty():
        raise SystemExit(f"macro: the {layer} strap to the sequencer's ring meets its other {layer}")
vias(5, VSS_W.left, Y_VSS, VSS_W.right, Y_VSS + 5.0, "vss")
vias(5, VSS_E.left, Y_VSS, VSS_E.right, Y_VSS + 5.0, "vss")

# ---- the macro's outline: the lines' box with a 13 um band outside for the vss arms and the pins
ARM = 10.0                       # the arms' width on topmetal2
XL_M, XR_M = g(LB.left - ARM - 3.0), g(LB.right + ARM + 3.0)
YT = g(max(LB.top, SY + SEQ_H) + 3.0)
TOP = g(YT + ARM + 3.0)
AXW = min(abs(p.y) for t, ps in labels(LINES).items() if t.startswith("rfin") for _, p in ps)   # lead centre
LEAD_H = 5.0                     # half the leads' width (layout/lines.py, W)
G_LOW = g(AXW + LEAD_H + 3.0)    # the ground pins' inner edge, 3 um off the signal's
X_ARM_L = (g(RISE_OUT + 3.0), g(RISE_OUT + 3.0 + ARM))
X_ARM_R = (g(FALL_OUT - 3.0 - ARM), g(FALL_OUT - 3.0))

# north arms: the left from the vss stack west and up to the top edge (the vss pin), along the top band
# to the left band and down it; the right from the inner ring's east side along to the right band
box("tm2", X_ARM_L[0], Y_VSS, XC[1], Y_VSS + 5.0, "vss")
box("tm2", X_ARM_L[0], Y_VSS, X_ARM_L[1], TOP, "vss")
box("tm2", XL_M, YT, X_ARM_L[1], YT + ARM, "vss")
box("tm2", XL_M, G_LOW, XL_M + ARM, YT + ARM, "vss")
box("tm2", VSS_E.left, Y_VSS, X_ARM_R[1], Y_VSS + 5.0, "vss")
box("tm2", X_ARM_R[0], Y_VSS, X_ARM_R[1], YT + ARM, "vss")
box("tm2", X_ARM_R[0], YT, XR_M, YT + ARM, "vss")
box("tm2", XR_M - ARM, G_LOW, XR_M, YT + ARM, "vss")

# ---- pins on the top edge: the control inputs on metal2 straight up from the sequencer's own, vdd on
# topmetal2 from the outer ring's top side, vss at the left arm's end
for name in INPUTS:
    layer, p = seq_pin(name)
    if layer != "m2" or abs(p.top - SEQ_BOX.top) > 0.01:
        raise SystemExit(f"macro: the sequencer's {name} is not a metal2 pin on its north edge")
    p = ST * p
    xp = g((p.left + p.right) / 2)
    box("m2", xp - 0.1, p.bottom, xp + 0.1, TOP, name)
    pin(name, "m2", xp - 0.1, TOP - 1.0, xp + 0.1, TOP, "INPUT", "SIGNAL")
r = pya.Region(SEQ.begin_shapes_rec(LAYER["tm2"])).merged()
ring_top = max((ST * q.bbox().to_dtype(ly.dbu) for q in r.each() if q.bbox().width() > 0.8 * SEQ_W * 1000),
               key=lambda b: b.top)
X_PVDD = (g(SX + 0.22 * SEQ_W), g(SX + 0.22 * SEQ_W + ARM))
box("tm2", X_PVDD[0], ring_top.bottom, X_PVDD[1], TOP, "vdd")
pin("vdd", "tm2", X_PVDD[0], TOP - 3.0, X_PVDD[1], TOP, "INOUT", "POWER")
pin("vss", "tm2", X_ARM_L[0], TOP - 3.0, X_ARM_L[1], TOP, "INOUT", "GROUND")

# ---- ronref under the lines' L3: four lanes of metal4 round it (inner to outer: vgh with drive, set with
# setgate, vdd, vss), each of its port labels carried out to its lane on metal3; the south corridor's
# strips drop onto their lanes from above, the vss arms leave the outer lane west and east
L3N = min((k for k in KEEP if k.center().y < 0), key=lambda k: abs(k.center().x - CB.center().x))
RB = REF.dbbox()
LANES = {"vgh": (2.0, 1.0), "set": (4.0, 1.0), "vdd": (6.0, 3.0), "vss": (10.0, 3.0)}   # offset, width
LANE_OF = {"vgh": "vgh", "drive": "vgh", "set": "set", "setgate": "set", "vdd": "vdd", "vss": "vss"}
OUTER = 13.0
Y_JOG = g(L3N.bottom - 3.0)                  # the strips' turn east, under L3's keep-out
RX = g(CL - 3.0 + OUTER - RB.left)
RY = g(Y_JOG - 3.0 - OUTER - RB.top)
RT = pya.DCplxTrans(1, 0, False, RX, RY)
top.insert(pya.DCellInstArray(REF.cell_index(), RT))
RB = RT * RB


def lane_box(net):
    off, w = LANES[net]
    return RB.enlarged(off + w, off + w), RB.enlarged(off, off)


for net in LANES:
    outer, inner = lane_box(net)
    box("m4", outer.left, outer.bottom, outer.right, inner.bottom, net)
    box("m4", outer.left, inner.top, outer.right, outer.top, net)
    box("m4", outer.left, outer.bottom, inner.left, outer.top, net)
    box("m4", inner.right, outer.bottom, outer.right, outer.top, net)



def ref_metal(layer):
    return pya.Region(REF.begin_shapes_rec(LAYER[layer])).merged().transformed(RT.to_itrans(ly.dbu))


STUB_X = []          # where a port's stub leaves ronref's top edge
for text, found in sorted(labels(REF).items()):
    if text not in LANE_OF:
        continue
    net = LANE_OF[text]
    for layer, p in ((k, RT * q) for k, q in found):
        d = {"w": p.x - RB.left, "e": RB.right - p.x, "s": p.y - RB.bottom, "n": RB.top - p.y}
        side = min(d, key=d.get)
        if d[side] > 3.0:
            raise SystemExit(f"macro: ronref's {text} label is {d[side]:.1f} um inside its box; its ports must lie at an edge")
        off, w = LANES[net]
        half = 0.25
        out = {"w": (-1, 0), "e": (1, 0), "s": (0, -1), "n": (0, 1)}[side]
        edge = {"w": RB.left, "e": RB.right, "s": RB.bottom, "n": RB.top}[side]
        if out[0]:
            stub = pya.DBox(p.x, p.y - 0.2, edge + out[0] * 1.0, p.y + 0.2)
            end = pya.DPoint(edge + out[0] * 1.0, p.y)
            lane = pya.DPoint(edge + out[0] * (off + w / 2), p.y)
            run = pya.DBox(end.x, p.y - half, lane.x, p.y + half)
        else:
            stub = pya.DBox(p.x - 0.2, p.y, p.x + 0.2, edge + out[1] * 1.0)
            end = pya.DPoint(p.x, edge + out[1] * 1.0)
            lane = pya.DPoint(p.x, edge + out[1] * (off + w / 2))
            run = pya.DBox(p.x - half, end.y, p.x + half, lane.y)
            if side == "n":
                STUB_X.append(p.x)
        metal = ref_metal(layer)
        own = metal.interacting(pya.Region(pya.DBox(p, p).enlarged(0.001, 0.001).to_itype(ly.dbu)))
        if not (pya.Region(stub.to_itype(ly.dbu)) & (metal - own)).is_empty():
            raise SystemExit(f"macro: the stub from ronref's {text} label would cross its other {layer}")
        box(layer, stub.left, stub.bottom, stub.right, stub.top, net)
        stack(layer, "m3", end.x - 0.3, end.y - 0.3, end.x + 0.3, end.y + 0.3, net) if layer != "m3" else None
        box("m3", run.left, run.bottom, run.right, run.top, net)
        via_pads(lane.x, lane.y, "m3", "m4", net)

# the south corridor's strips, from under the core to Y_JOG, then east and down onto their lanes, clear of
# the ports' stubs on ronref's top edge
box("m3", XC[0], Y_JOG - 1.0, XC[1], CB.bottom - 0.5, "vdd")
box("m2", XC[0], Y_JOG - 1.0, XC[1], CB.bottom - 0.5, "vss")
box("m1", XC[0] + 0.5, Y_JOG - 1.0, XC[0] + 1.5, CB.bottom - 0.5, "vgh")
drops, x = {}, RB.left + 1.5
for net in ("vss", "vdd", "vgh"):
    while any(abs(x - s) < 3.0 for s in STUB_X):
        x += 0.5
    drops[net] = g(x)
    x += 4.0
if x > RB.right:
    raise SystemExit("macro: no room on ronref's top edge for the strips' drops")
for net, layer, half in (("vss", "m2", 1.0), ("vdd", "m3", 1.0), ("vgh", "m1", 0.25)):
    xd = drops[net]
    box(layer, XC[0] + (0.5 if layer == "m1" else 0), Y_JOG - 1.0, xd + half, Y_JOG + 1.0, net)
    outer, inner = lane_box(LANE_OF[net])
    box(layer, xd - half, inner.top, xd + half, Y_JOG, net)
    if layer == "m3":
        via_pads(xd, (inner.top + outer.top) / 2, "m3", "m4", net)
    else:
        stack(layer, "m4", xd - half, inner.top, xd + half, outer.top, net)

# south arms: from the outer lane's sides west and east, along the bottom band, up the side bands
outer, inner = lane_box("vss")
YB = g(min(LB.bottom, outer.bottom) - 3.0)
BOT = g(YB - ARM)
ya = g(RB.center().y)
stack("m4", "tm2", outer.left, ya - 2.5, inner.left, ya + 2.5, "vss")
stack("m4", "tm2", inner.right, ya - 2.5, outer.right, ya + 2.5, "vss")
box("tm2", X_ARM_L[0], ya - 2.5, inner.left, ya + 2.5, "vss")
box("tm2", X_ARM_L[0], YB, X_ARM_L[1], ya + 2.5, "vss")
box("tm2", inner.right, ya - 2.5, X_ARM_R[1], ya + 2.5, "vss")
box("tm2", X_ARM_R[0], YB, X_ARM_R[1], ya + 2.5, "vss")
box("tm2", XL_M, BOT, XR_M, YB, "vss")
box("tm2", XL_M, BOT, XL_M + ARM, -G_LOW, "vss")
box("tm2", XR_M - ARM, BOT, XR_M, -G_LOW, "vss")

# ---- the RF pins: the lines' outer leads carried to the edges, a ground pin of each arm beside them
for name, x0, x1, y in (("rfin_p", XL_M, LB.left + 1.0, AXW), ("rfin_n", XL_M, LB.left + 1.0, -AXW),
                        ("rfout_p", LB.right - 1.0, XR_M, AXW), ("rfout_n", LB.right - 1.0, XR_M, -AXW)):
    box("tm2", x0, y - LEAD_H, x1, y + LEAD_H, name)
    xp = XL_M if x0 == XL_M else XR_M - ARM
    pin(name, "tm2", xp, y - LEAD_H, xp + ARM, y + LEAD_H, "INOUT", "SIGNAL")
for xp in (XL_M, XR_M - ARM):
    for sgn in (1, -1):
        y0, y1 = sorted((sgn * G_LOW, sgn * (G_LOW + ARM)))
        pin("vss", "tm2", xp, y0, xp + ARM, y1, "INOUT", "GROUND")

top.insert(pya.DCellInstArray(LINES.cell_index(), pya.DTrans()))

# ---- the macro's lower left corner to the origin
SHIFT = pya.DTrans(-XL_M, -BOT)
top.transform(SHIFT)
BOX = top.dbbox()
W, H = g(XR_M - XL_M), g(TOP - BOT)
if abs(BOX.left) > 0.01 or abs(BOX.bottom) > 0.01 or BOX.right > W + 0.01 or BOX.top > H + 0.01:
    raise SystemExit(f"macro: the drawing {BOX} leaves the outline 0,0 {W:g},{H:g}")

# ---- the view without spirals: the lines' leads in place of the lines, each line's net labelled
noind = ly.create_cell("giastep_noind")
for li in ly.layer_indexes():
    noind.shapes(li).insert(top.shapes(li))
for inst in top.each_inst():
    if inst.cell_index != LINES.cell_index():
        noind.insert(inst.cell_inst)
noind.insert(pya.DCellInstArray(LEADS.cell_index(), pya.DTrans(SHIFT)))
for text, found in labels(LINES).items():
    if text.startswith(("tap", "out")):
        for layer, p in found:
            q = SHIFT * p
            noind.shapes(TEXT[layer]).insert(pya.DText(text, q.x, q.y))


# ---- the abstract: each pin's shapes, and on every metal an obstruction over all that is drawn
# (grown 1 um and merged, a spiral's inside filled), kept off the pins by the layer's spacing
def f(v):
    return f"{v:.3f}".rstrip("0").rstrip(".")


PORT_ORDER = ["rfin_p", "rfin_n", "rfout_p", "rfout_n"] + INPUTS + ["vdd", "vss"]
out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO giastep", "  CLASS BLOCK ;",
       "  ORIGIN 0 0 ;", "  FOREIGN giastep 0 0 ;", f"  SIZE {f(W)} BY {f(H)} ;", "  SYMMETRY X Y ;"]
for name in PORT_ORDER:
    mine = [(layer, SHIFT * b, d, u) for n, layer, b, d, u in PINS if n == name]
    if not mine:
        raise SystemExit(f"macro: no pin drawn for {name}")
    out += [f"  PIN {name}", f"    DIRECTION {mine[0][2]} ;", f"    USE {mine[0][3]} ;", "    PORT"]
    for layer in METALS:
        rects = [b for lay, b, *_ in mine if lay == layer]
        if rects:
            out.append(f"      LAYER {LEF_NAME[layer]} ;")
            out += [f"        RECT {f(b.left)} {f(b.bottom)} {f(b.right)} {f(b.top)} ;" for b in rects]
    out += ["    END", f"  END {name}"]
out.append("  OBS")
for layer in METALS:
    drawn = pya.Region(top.begin_shapes_rec(LAYER[layer])).merged()
    grown = pya.Region([pya.Polygon(list(p.each_point_hull())) for p in drawn.sized(1000).merged().each()]).merged()
    keep_off = pya.Region([(SHIFT * b).enlarged(SPACE[layer], SPACE[layer]).to_itype(ly.dbu)
                           for n, lay, b, *_ in PINS if lay == layer])
    obs = (grown - keep_off).merged()
    if obs.is_empty():
        continue
    out.append(f"    LAYER {LEF_NAME[layer]} ;")
    for p in obs.each():
        p = p.to_simple_polygon().to_dtype(ly.dbu)
        if p.is_box():
            b = p.bbox()
            out.append(f"      RECT {f(b.left)} {f(b.bottom)} {f(b.right)} {f(b.top)} ;")
        else:
            out.append("      POLYGON " + " ".join(f"{f(q.x)} {f(q.y)}" for q in p.each_point()) + " ;")
out += ["  END", "END giastep", "", "END LIBRARY", ""]

os.makedirs(os.path.dirname(LEF), exist_ok=True)
with open(LEF, "w") as fh:
    fh.write("\n".join(out))
for cell, path in ((top, OUT), (noind, NOIND)):
    opt = pya.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(path, opt)
print(f"giastep {W:.1f} x {H:.1f} um, {W * H / 1e6:.3f} mm2")
for n, layer, b, d, u in PINS:
    b = SHIFT * b
    print(f"pin {n:8} {LEF_NAME[layer]:9} {b.center().x:8.2f} {b.center().y:8.2f}")
