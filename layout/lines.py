# giastep lines: the compensation inductors L1..L5 drawn as the kit's inductor2 (TopMetal2, one turn) on
# both lines, in the core's own coordinates, so that build/gds/core.gds and build/gds/lines.gds placed
# at the same origin join. Every size is read from circuits/lines.sp; every tap from core.gds's labels.
# run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lines.py
#
# Floorplan of the p half (the n half is its mirror image in the axis y = 0):
#   L1 left of the core and L5 right of it, pins down: their outer leads run to the block's edges on
#   the axis track, 5 um over their n twins (L5's doubled on TopMetal1 at the port end, for the
#   capacitance across the port); their inner leads rise beside the core to the taps.
#   L3 over the core, its pins just above a channel of two tracks along the core's top edge: track 1
#   carries L1's lead to tap1, track 2 the pairs of L2 and L4. L2 sits on L1 and L4 on L5, pins facing
#   the lanes beside the core, down which their pairs run to track 2.
# The taps lie within 190 um of each other and every spiral with its keep-out is 190 to 290 um wide,
# so only L3 sits over its taps; the leads' inductance is counted in each spiral's size (the table
# printed at the end, which fails the run when a size no longer gives its inductance).
import math
import os
import re
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from inductance import thick_strips_loop  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = os.path.join(ROOT, "build", "gds", "core.gds")
OUT = os.path.join(ROOT, "build", "gds", "lines.gds")
LEADS = os.path.join(ROOT, "build", "gds", "lines_leads.gds")     # the same without the spirals, for Magic
LEAD_TABLE = os.path.join(ROOT, "build", "gds", "lines_leads.csv")  # each lead's net, spiral pin, length and L estimate


# ---- inductance an um of each kind of lead (pH/um): layout/inductance.py
W = 10.0            # lead width, the spirals' own
S = 2.1             # gap of a spiral's own two leads inside its keep-out, the PCell's s
G = 5.0             # gap of a spiral's lead pair outside it: TM2.bR, 5 um beside a line over 5 um wide
                    # over a run over 50 um
H = (W + G) / 2     # a lead's offset from its pair's centre line; each lead steps 1.45 um out from its
                    # pin and overlaps the PCell's lead end by 8.55 um
C = 3.0             # space between metal of different nets (TM2.b 2.0 um); no such run is over 50 um
AXIS_GAP = 5.0      # p lead to n lead across the axis, as a pair (TM2.bR as G)
RF_TM1 = 60.0       # L5's rfout lead: its last 60 um along the axis doubled on TopMetal1, which reaches
TM1_GAP = 1.64      # TM1_GAP from its twin (TM1.b; TopMetal1 has no wide-line rule), tied by TopVia2
                    # pairs: the differential capacitance across the port that the output half is tuned
                    # with (Magic: 4.7 fF with TopMetal2 alone, 10.3 fF so)
T = 3.0             # TopMetal2's thickness: above 1 GHz its skin depth is under it, so the current
                    # of two close leads runs on their facing walls (make em-leads)
K_SINGLE = 0.94     # one line's lead far from its twin: the em-segment record (doc/design-notes.md, E6),
                    # 198 um of the core's pair 87 um apart, a bound from above
K_PAIR = thick_strips_loop(W, G, T)             # a spiral's two leads side by side: 0.50 pH/um for the loop
K_AXIS = thick_strips_loop(W, AXIS_GAP, T) / 2  # a lead over its twin across the axis: 0.25 pH/um a line

# ---- the sizes: the inductor2 instances of circuits/lines.sp


def um(text):
    text = text.strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def targets():
    """{l1: pH} the lumped values each spiral and its leads are sized to: lines.sp's 'sized to' line."""
    for line in open(os.path.join(ROOT, "circuits", "lines.sp")):
        if line.startswith("* sized to:"):
            return {k: um(v) * 1e6 for k, v in (w.split("=") for w in line.split(":", 1)[1].split())}
    raise SystemExit("lines.sp: no 'sized to' line")


TARGET_PH = targets()


def sizes():
    """{l1: {w, s, d, nr_r, p, m}} from the p line's instances (XL1P ...), the n twin checked equal."""
    found = {}
    for line in open(os.path.join(ROOT, "circuits", "lines.sp")):
        words = line.split("$")[0].split()
        if words and re.fullmatch(r"[xX][lL]\d[pPnN]", words[0]):
            params = {k.lower(): v for k, v in (w.split("=") for w in words if "=" in w)}
            if words[4].lower() != "inductor2" or params.get("nr_r") != "1":
                raise SystemExit(f"lines.sp: {words[0]} is not a one-turn inductor2")
            found[words[0].lower()] = dict(w=um(params["w"]), s=um(params["s"]), d=um(params["d"]),
                                           p=words[1].lower(), m=words[2].lower())
    out = {}
    for k in TARGET_PH:
        p, n = found.get(f"x{k}p"), found.get(f"x{k}n")
        if not p or not n or [p[x] for x in "wsd"] != [n[x] for x in "wsd"]:
            raise SystemExit(f"lines.sp: {k} needs a p and an n instance of equal size")
        if abs(p["w"] - W) > 1e-9 or abs(p["s"] - S) > 1e-9:
            raise SystemExit(f"lines.sp: {k} must be w={W}u s={S}u, the leads' width and the EM runs' gap")
        # the PCell's own floor (utility_functions.inductor_minD, one turn), on its 5 nm grid
        dmin = 2 * 0.005 * math.floor(((p["s"] + 2 * p["w"]) * (1 + math.sqrt(2)) / 2 + 0.02) / 0.005 + 1e-9)
        if p["d"] < dmin - 1e-6:
            raise SystemExit(f"lines.sp: {k} d={p['d']}u is under the PCell's smallest, {dmin:.2f}u, "
                             "which it would draw in its place")
        out[k] = p
    return out


SIZE = sizes()

# ---- the core's pins, from its labels

core = pya.Layout()
core.read(CORE)
ctop = core.top_cell()
CB = ctop.dbbox()
PIN = {}
for li in core.layer_indexes():
    for s in ctop.shapes(li).each():
        if s.is_text():
            PIN[s.text_string] = (s.text_dpos.x, s.text_dpos.y)
E, XL, XR = CB.top, CB.left, CB.right
STUB = 6.0          # the core's tap stubs and output bus are 6 um wide (layout/core.py, HB)

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("lines")
TM2, TM2T = ly.layer(134, 0), ly.layer(134, 25)
TM1, TV2 = ly.layer(126, 0), ly.layer(133, 0)
M1T = ly.layer(8, 25)
IND = ly.layer(27, 0)


def g(v):
    return round(v / 0.005) * 0.005


def lead(t, pts):
    """one lead W wide along a Manhattan centre line, its ends flush with the first and last points;
    returns its length along the centre line."""
    n = 0.0
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"lead not Manhattan: {pts}")
        b = pya.DBox(g(min(x1, x2) - (W / 2 if x1 == x2 else 0)), g(min(y1, y2) - (W / 2 if y1 == y2 else 0)),
                     g(max(x1, x2) + (W / 2 if x1 == x2 else 0)), g(max(y1, y2) + (W / 2 if y1 == y2 else 0)))
        top.shapes(TM2).insert(t * b)
        n += abs(x2 - x1) + abs(y2 - y1)
    for x, y in pts[1:-1]:
        top.shapes(TM2).insert(t * pya.DBox(g(x - W / 2), g(y - W / 2), g(x + W / 2), g(y + W / 2)))
    return n


def offset(pts, o):
    """the Manhattan line o to the left of pts (left of the direction of travel)."""
    def left(a, b):
        dx, dy = b[0] - a[0], b[1] - a[1]
        n = math.hypot(dx, dy)
        return -dy / n, dx / n
    out = []
    for i, p in enumerate(pts):
        ns = [left(pts[j], pts[j + 1]) for j in (i - 1, i) if 0 <= j < len(pts) - 1]
        nx, ny = (ns[0] if len(ns) == 1 else (ns[0][0] + ns[1][0], ns[0][1] + ns[1][1]))
        out.append((p[0] + o * nx, p[1] + o * ny))
    return out


def length(pts):
    return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(pts, pts[1:]))


def spiral(t, name, x, y, rot):
    """inductor2 at (x, y), its pins' centre, rotated rot degrees; returns its keep-out box and where
    the drawn leads start at its pins, {LA: point, LB: point} in the p frame, H off the centre."""
    s = SIZE[name]
    c = ly.create_cell("inductor2", "SG13_dev", {"w": f"{s['w']}u", "s": f"{s['s']}u", "d": f"{s['d']}u",
                                                  "nr_r": 1})
    tr = pya.DCplxTrans(1, rot, False, g(x), g(y))
    top.insert(pya.DCellInstArray(c.cell_index(), t * tr))
    keep = tr * pya.Region(c.begin_shapes_rec(IND)).bbox().to_dtype(ly.dbu)
    return keep, {"la": tr * pya.DPoint(-H, 0), "lb": tr * pya.DPoint(H, 0)}


def box_of(name):
    s = SIZE[name]
    return g(s["d"] + 2 * s["w"] + 60.02)   # the PCell's keep-out: the ring and 30 um round it


# ---- the channel along the core's top edge, the lanes beside it, the axis track
T1 = E + C + W / 2                      # track 1: L1's lead to tap1
T2 = T1 + W / 2 + C + H + W / 2         # track 2: centre of L2's and L4's pairs
T2_TOP = T2 + H + W / 2
AX = AXIS_GAP / 2 + W / 2               # axis track: the outer leads and L1's and L5's inner ones
LANE_L, RISE_L = XL - C - H - W / 2, XL - C - W / 2     # L2's pair down the left lane; L1's lead up it
LANE_R, RISE_R = XR + C + H + W / 2, XR + C + W / 2
KX_L, KX_R = LANE_L - H - W / 2 - C, LANE_R + H + W / 2 + C   # keep-outs clear of the lanes
LOW = max(AX + W / 2 + C + 1, 125.5)    # lowest pins' height; spiral centres at least 125 um off the axis

tap = {k: PIN[k + "p"][0] for k in ("tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "tap7")}
OUTX, OUTY = PIN["outp"]

HALF = {"p": pya.DCplxTrans(), "n": pya.DCplxTrans(1, 0, True, 0, 0)}   # n: mirrored in the axis
table, ends, rows = [], {}, []


def norm(net):
    """a p-line net of lines.sp as the layout names its end: rfin_p -> rfin, tap1p -> tap1, outp -> out."""
    return net[:-2] if net.endswith("_p") else net[:-1]


for side, t in HALF.items():
    est = {}
    # L1: left of the core, pins down
    b1 = box_of("l1")
    y1 = max(LOW - b1 / 2, AX + W / 2 + C + 1)
    c1 = KX_L - b1 / 2
    keep1, pins1 = spiral(t, "l1", c1, y1, 0)
    # L2: on L1, pins facing right into the left lane
    b2 = box_of("l2")
    c2y = keep1.top + 2 + b2 / 2
    keep2, pins2 = spiral(t, "l2", KX_L - 1, c2y, 90)
    # L5: right of the core, pins down
    b5 = box_of("l5")
    y5 = max(LOW - b5 / 2, AX + W / 2 + C + 1)
    c5 = KX_R + b5 / 2
    keep5, pins5 = spiral(t, "l5", c5, y5, 0)
    # L4: on L5, pins facing left into the right lane
    b4 = box_of("l4")
    c4y = keep5.top + 2 + b4 / 2
    keep4, pins4 = spiral(t, "l4", KX_R + 1, c4y, 270)
    # L3: over the core, centred on its taps as far as the lanes allow
    b3 = box_of("l3")
    c3 = min(max((tap["tap4"] + tap["tap5"]) / 2, LANE_L + H + W / 2 + C + b3 / 2), LANE_R - H - W / 2 - C - b3 / 2)
    keep3, pins3 = spiral(t, "l3", c3, T2_TOP + C + 1, 0)
    XMIN, XMAX = min(keep1.left, keep2.left), max(keep5.right, keep4.right)

    # L1 (rfin -> tap1). Both leads drop side by side to the axis track (a pair); the outer
    # one runs on it to the block's left edge, the inner one to the left lane, up it and along track 1.
    la, lb = pins1["la"], pins1["lb"]
    drop = la.y - AX
    n_out = lead(t, [(la.x, la.y), (la.x, AX), (XMIN, AX)])
    n_in = lead(t, [(lb.x, lb.y), (lb.x, AX), (RISE_L, AX), (RISE_L, T1), (tap["tap1"], T1), (tap["tap1"], E)])
    ax_out, ax_in = la.x - XMIN, RISE_L - lb.x
    single = n_in - drop - ax_in
    # as drawn: both drop 28.0 um as a pair (0.503 pH/um, 14 pH); rfin lead 116.5 um, 88.5 of them on
    # the axis (0.251 pH/um, 22 pH); tap1 lead 242.4 um, 105.5 on the axis (27 pH) and 108.9 up the lane
    # and along track 1 (0.94 pH/um, its twin over 130 um away, 102 pH): 165 pH, 43 % of L1, counted
    est["l1"] = dict(pair=drop, axis=ax_out + ax_in, single=single,
                     leads=[("rfin", n_out, drop * K_PAIR / 2 + ax_out * K_AXIS),
                            ("tap1", n_in, drop * K_PAIR / 2 + ax_in * K_AXIS + single * K_SINGLE)])
    ends["l1"] = {"la": "rfin", "lb": "tap1"}

    # L2 (tap2 -> tap3): pair from its pins right into the lane, down it to track 2, along it; the lower
    # lead drops to tap2, the upper one runs on to tap3 and drops.
    start = (KX_L - 1, c2y)
    centre = [start, (LANE_L, c2y), (LANE_L, T2), (tap["tap2"], T2)]
    lo, hi = offset(centre, -H), offset(centre, H)    # heading east on track 2: -H is the lower lead
    lo = lo + [(tap["tap2"], E)]
    hi = hi[:-1] + [(tap["tap3"], T2 + H), (tap["tap3"], E)]
    n_lo, n_hi = lead(t, lo), lead(t, hi)
    pair = length(centre)
    # as drawn: pair 288.5 um (0.503 pH/um, 145 pH); tap2 lead 309.5 um, tap3 lead 356.2 um, whose parts
    # apart, 88.7 um in all (the upper lead's run on to tap3 and both drops), at 0.94 pH/um (83 pH):
    # 228 pH, 50 % of L2, counted
    est["l2"] = dict(pair=pair, axis=0, single=n_lo + n_hi - 2 * pair,
                     leads=[("tap2", n_lo, pair * K_PAIR / 2 + (n_lo - pair) * K_SINGLE),
                            ("tap3", n_hi, pair * K_PAIR / 2 + (n_hi - pair) * K_SINGLE)])
    ends["l2"] = {min(pins2, key=lambda k: pins2[k].distance(pya.DPoint(*lo[0]))): "tap2",
                  min(pins2, key=lambda k: pins2[k].distance(pya.DPoint(*hi[0]))): "tap3"}

    # L3 (tap4 -> tap5): the pair drops from its pins to track 1, where the leads part to their taps.
    la, lb = pins3["la"], pins3["lb"]
    # a lead whose pin is over its tap's stub drops straight onto it (a spiral clamped right of the taps'
    # middle by the left lane puts lb over tap5, where a turn on track 1 would meet la's drop)
    def to_tap(p, x):
        if abs(p.x - x) <= STUB / 2:
            return [(p.x, p.y), (p.x, E)]
        return [(p.x, p.y), (p.x, T1), (x, T1), (x, E)]
    n_la = lead(t, to_tap(la, tap["tap4"]))
    n_lb = lead(t, to_tap(lb, tap["tap5"]))
    pair = la.y - T1
    # as drawn: pair 37.0 um (0.503 pH/um, 19 pH); tap4 lead 62.6 um, tap5 lead 45.0 um, their parts
    # apart 33.6 um (0.94 pH/um, 32 pH): 50 pH, 14 % of L3, counted
    est["l3"] = dict(pair=pair, axis=0, single=n_la + n_lb - 2 * pair,
                     leads=[("tap4", n_la, pair * K_PAIR / 2 + (n_la - pair) * K_SINGLE),
                            ("tap5", n_lb, pair * K_PAIR / 2 + (n_lb - pair) * K_SINGLE)])
    ends["l3"] = {"la": "tap4", "lb": "tap5"}

    # L4 (tap6 -> tap7): pair from its pins left into the right lane, down it to track 2, along it; the
    # lower lead drops to tap7, the upper one runs on to tap6.
    start = (KX_R + 1, c4y)
    centre = [start, (LANE_R, c4y), (LANE_R, T2), (tap["tap7"], T2)]
    lo, hi = offset(centre, H), offset(centre, -H)    # heading west on track 2: +H is the lower lead
    lo = lo + [(tap["tap7"], E)]
    hi = hi[:-1] + [(tap["tap6"], T2 + H), (tap["tap6"], E)]
    n_lo, n_hi = lead(t, lo), lead(t, hi)
    pair = length(centre)
    # as drawn: pair 319.1 um (0.503 pH/um, 161 pH); tap7 lead 340.1 um, tap6 lead 394.4 um, their parts
    # apart 96.3 um (0.94 pH/um, 91 pH): 251 pH, 47 % of L4, counted
    est["l4"] = dict(pair=pair, axis=0, single=n_lo + n_hi - 2 * pair,
                     leads=[("tap7", n_lo, pair * K_PAIR / 2 + (n_lo - pair) * K_SINGLE),
                            ("tap6", n_hi, pair * K_PAIR / 2 + (n_hi - pair) * K_SINGLE)])
    ends["l4"] = {min(pins4, key=lambda k: pins4[k].distance(pya.DPoint(*lo[0]))): "tap7",
                  min(pins4, key=lambda k: pins4[k].distance(pya.DPoint(*hi[0]))): "tap6"}

    # L5 (out -> rfout): as L1 mirrored in x; the inner lead rises in the right lane to the output bus's
    # height and runs over the core's top right corner onto the bus (out is no edge pin of the core).
    la, lb = pins5["la"], pins5["lb"]
    drop = la.y - AX
    n_in = lead(t, [(la.x, la.y), (la.x, AX), (RISE_R, AX), (RISE_R, OUTY), (OUTX - STUB / 2 + 1, OUTY)])
    n_out = lead(t, [(lb.x, lb.y), (lb.x, AX), (XMAX, AX)])
    # the rfout lead's last RF_TM1 um on TopMetal1 too, from TM1_GAP / 2 off the axis to the lead's outer
    # edge, a TopVia2 pair across the lead every 10 um or less (TV2.a 0.9 um, 0.6 um inside both metals)
    via, inset = 0.9, 0.6
    x0 = XMAX - RF_TM1
    top.shapes(TM1).insert(t * pya.DBox(g(x0), g(TM1_GAP / 2), g(XMAX), g(AX + W / 2)))
    span = RF_TM1 - 2 * inset - via      # first via's left edge to the last one's
    nv = math.ceil(span / 10.0) + 1
    for i in range(nv):
        xv = x0 + inset + i * span / (nv - 1)
        for yv in (AX - W / 2 + inset, AX + W / 2 - inset - via):
            top.shapes(TV2).insert(t * pya.DBox(g(xv), g(yv), g(xv + via), g(yv + via)))
    ax_in, ax_out = la.x - RISE_R, XMAX - lb.x
    single = n_in - drop - ax_in
    # as drawn: both drop 51.3 um as a pair (0.503 pH/um, 26 pH); out lead 238.3 um, 82.2 on the axis
    # (0.251 pH/um, 21 pH) and 104.8 up the lane and over the core to the bus (0.94 pH/um, 99 pH); rfout
    # lead 188.1 um, 136.8 on the axis (34 pH; its TopMetal2 alone, where TopMetal1 doubles it a bound
    # from above): 179 pH, 61 % of L5, counted
    est["l5"] = dict(pair=drop, axis=ax_out + ax_in, single=single,
                     leads=[("out", n_in, drop * K_PAIR / 2 + ax_in * K_AXIS + single * K_SINGLE),
                            ("rfout", n_out, drop * K_PAIR / 2 + ax_out * K_AXIS)])
    ends["l5"] = {"la": "out", "lb": "rfout"}

    # each tap's end: a stub-wide piece 2 um into the core's own stub, labelled where the core labels it
    for k in ("tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "tap7"):
        x = tap[k]
        top.shapes(TM2).insert(t * pya.DBox(g(x - STUB / 2), g(E - 2), g(x + STUB / 2), g(E)))
        top.shapes(TM2T).insert(pya.DText(k + side, t * pya.DVector(x, E - 1)))
    top.shapes(TM2T).insert(pya.DText("out" + side, t * pya.DVector(OUTX, OUTY)))
    top.shapes(TM2T).insert(pya.DText("rfin_" + side, t * pya.DVector(XMIN + 1, AX)))
    top.shapes(TM2T).insert(pya.DText("rfout_" + side, t * pya.DVector(XMAX - 1, AX)))

    # each lead's length and inductance estimate, for the series R and L of the project's extracted view
    for name, e in est.items():
        lead_of = {end: (n, lph) for end, n, lph in e["leads"]}
        for pin in ("la", "lb"):
            end = ends[name][pin]
            rows.append((f"x{name}{side}", "p" if pin == "la" else "m", end, *lead_of[end]))
    if side == "p":
        keeps = {"l1": keep1, "l2": keep2, "l3": keep3, "l4": keep4, "l5": keep5}
        for name, e in est.items():
            table.append((name, SIZE[name]["d"], e, keeps[name]))

# ---- the substrate: one ptap1 across the axis left of the core, clear of every keep-out
tie = ly.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "20u"})
top.insert(pya.DCellInstArray(tie.cell_index(), pya.DCplxTrans(1, 0, False, g(KX_L - 20), -10)))
top.shapes(M1T).insert(pya.DText("vss", pya.DVector(g(KX_L - 20 + 0.39), 0)))

# ---- checks: keep-outs apart and clear of the core, spirals of one inductor 250 um apart, the
# connections as lines.sp has them. The spirals' own inductance is the inductor2 model's, so the sum of
# spiral and leads against lines.sp's 'sized to' values is held by tests/test_lines_sizes.py.
fail = []
boxes = [k for *_, k in table]
for i, a in enumerate(boxes):
    if a.overlaps(CB.enlarged(C, C)):
        fail.append(f"{table[i][0]}'s keep-out overlaps the core")
    for b in boxes[i + 1:]:
        if a.overlaps(b):
            fail.append(f"keep-outs of {table[i][0]} and another spiral overlap")
    if 2 * a.center().y < 250:
        fail.append(f"{table[i][0]}: p and n spirals {2 * a.center().y:.0f} um apart")
for name, pins in ends.items():
    got = {"la": norm(SIZE[name]["p"]), "lb": norm(SIZE[name]["m"])}
    if got != pins:
        fail.append(f"{name}: lines.sp joins la to {got['la']} and lb to {got['lb']}, the layout to {pins['la']} "
                    f"and {pins['lb']}")

print(f"lead estimates: pair {K_PAIR:.3f} pH/um (coplanar strips {W:g}/{G:g} um, {T:g} um thick, loop), "
      f"axis {K_AXIS:.3f} pH/um a line (across the axis, {AXIS_GAP:g} um), single {K_SINGLE} pH/um (em-segment)")
print(f"{'':4} {'d um':>7} {'pair':>6} {'axis':>6} {'single':>6} {'leads pH':>8}  each lead: um, pH")
for name, d, e, keep in table:
    print(f"{name:4} {d:7.2f} {e['pair']:6.1f} {e['axis']:6.1f} {e['single']:6.1f} {sum(x[2] for x in e['leads']):8.1f}  "
          + ", ".join(f"{k} {n:.1f} um {lph:.1f} pH" for k, n, lph in e["leads"]))
# the leads alone, for Magic's capacitance (Magic cannot extract a spiral): every shape of the top cell
# and the substrate tie, no inductor2
leads = ly.create_cell("lines_leads")
for li in ly.layer_indexes():
    leads.shapes(li).insert(top.shapes(li))
leads.insert(pya.DCellInstArray(tie.cell_index(), pya.DCplxTrans(1, 0, False, g(KX_L - 20), -10)))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
for cell, path in ((top, OUT), (leads, LEADS)):
    opt = pya.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(path, opt)
with open(LEAD_TABLE, "w") as f:
    f.write("instance,terminal,end,length_um,l_ph\n")
    for r in rows:
        f.write("%s,%s,%s,%.2f,%.1f\n" % r)
bb = top.dbbox()
print(f"lines {bb.width():.1f} x {bb.height():.1f} um")
if fail:
    print("FAIL: " + "; ".join(fail))
    raise SystemExit(1)
