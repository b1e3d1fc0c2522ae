# one drawn inductor with its leads as layout/lines.py draws them, for the EM check of the leads'
# inductance estimates (make em-leads): L2 or L4 on the p line, whose two leads end on adjacent taps
# (tap2 and tap3, tap7 and tap6, 13 um apart) at the core's edge, so that one in-plane port (marker
# layer 201, gds2palace's port layer, not a kit layer) between its two lead ends reads the spiral and
# both leads in series. Each has a pair of about 300 um down its lane and leads apart to their taps:
# both kinds of lead that the estimates use most. The TopMetal2 piece is taken from build/gds/lines.gds
# as the merged shape that reaches the first tap, which holds the spiral, both leads and the two tap
# ends; nothing else of the block touches it. Writes build/em/leads/NAMEp.gds.
# run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd name=l2 -r layout/lead_em.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LINES = os.path.join(ROOT, "build", "gds", "lines.gds")
TAPS = {"l2": ("tap2p", "tap3p"), "l4": ("tap6p", "tap7p")}   # left and right lead end
NAME = globals().get("name", "l2")
if NAME not in TAPS:
    raise SystemExit(f"lead_em: name={NAME}, not one of {', '.join(TAPS)}")
LEFT, RIGHT = TAPS[NAME]
OUT = os.path.join(ROOT, "build", "em", "leads", f"{NAME}p.gds")
TM2, TM2_TEXT = (134, 0), (134, 25)
STUB = 6.0    # um, the tap ends' width (layout/lines.py)

src = pya.Layout()
src.read(LINES)
top = src.top_cell()
top.flatten(True)
tm2 = src.layer(*TM2)
labels = {}
for s in top.shapes(src.layer(*TM2_TEXT)).each():
    if s.is_text():
        labels[s.text_string] = s.text_dpos
missing = [k for k in (LEFT, RIGHT) if k not in labels]
if missing:
    raise SystemExit(f"lead_em: {LINES} has no label {', '.join(missing)}")
region = pya.Region(top.shapes(tm2)).merged()
probe = pya.Region(pya.DBox(labels[LEFT].x - 0.1, labels[LEFT].y - 0.1,
                            labels[LEFT].x + 0.1, labels[LEFT].y + 0.1).to_itype(src.dbu))
piece = region.interacting(probe)
if piece.count() != 1:
    raise SystemExit(f"lead_em: {piece.count()} TopMetal2 shapes reach {LEFT}, not one")
end = pya.Region(pya.DBox(labels[RIGHT].x - 0.1, labels[RIGHT].y - 0.1,
                          labels[RIGHT].x + 0.1, labels[RIGHT].y + 0.1).to_itype(src.dbu))
if piece.interacting(end).is_empty():
    raise SystemExit(f"lead_em: the shape that reaches {LEFT} does not reach {RIGHT}: no inductor joins them")

ly = pya.Layout()
ly.dbu = src.dbu
cell = ly.create_cell(f"{NAME}p")
cell.shapes(ly.layer(*TM2)).insert(piece)
# the port: across the gap between the two tap ends, as tall as they are (2 um, E - 2 to E)
y = labels[LEFT].y
x1, x2 = labels[LEFT].x + STUB / 2, labels[RIGHT].x - STUB / 2
cell.shapes(ly.layer(201, 0)).insert(pya.DBox(x1, y - 1, x2, y + 1))
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
bb = cell.dbbox()
print(f"lead_em: {OUT}: {NAME}p with its leads, {bb.width():.1f} x {bb.height():.1f} um, port {x2 - x1:.1f} um wide")
