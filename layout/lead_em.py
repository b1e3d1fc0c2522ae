# one drawn inductor with its leads as layout/lines.py draws them, for the EM check of the leads'
# inductance estimates (make em-leads): L2 on the p line, whose two leads end 31 um apart on tap2 and
# tap3 at the core's edge, so that one in-plane port (marker layer 201, gds2palace's port layer, not a
# kit layer) between its two lead ends reads the spiral and both leads in series. Its pair runs 287 um
# down the left lane and its leads 85 um apart to their taps: both kinds of lead that the estimates use
# most. The TopMetal2 piece is taken from build/gds/lines.gds as the merged shape that reaches tap2p,
# which holds the spiral, both leads and the two tap ends; nothing else of the block touches it.
# Writes build/em/leads/l2p.gds.
# run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lead_em.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LINES = os.path.join(ROOT, "build", "gds", "lines.gds")
OUT = os.path.join(ROOT, "build", "em", "leads", "l2p.gds")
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
missing = [k for k in ("tap2p", "tap3p") if k not in labels]
if missing:
    raise SystemExit(f"lead_em: {LINES} has no label {', '.join(missing)}")
region = pya.Region(top.shapes(tm2)).merged()
probe = pya.Region(pya.DBox(labels["tap2p"].x - 0.1, labels["tap2p"].y - 0.1,
                            labels["tap2p"].x + 0.1, labels["tap2p"].y + 0.1).to_itype(src.dbu))
piece = region.interacting(probe)
if piece.count() != 1:
    raise SystemExit(f"lead_em: {piece.count()} TopMetal2 shapes reach tap2p, not one")
end = pya.Region(pya.DBox(labels["tap3p"].x - 0.1, labels["tap3p"].y - 0.1,
                          labels["tap3p"].x + 0.1, labels["tap3p"].y + 0.1).to_itype(src.dbu))
if piece.interacting(end).is_empty():
    raise SystemExit("lead_em: the shape that reaches tap2p does not reach tap3p: no inductor joins them")

ly = pya.Layout()
ly.dbu = src.dbu
cell = ly.create_cell("l2p")
cell.shapes(ly.layer(*TM2)).insert(piece)
# the port: across the gap between the two tap ends, as tall as they are (2 um, E - 2 to E)
y = labels["tap2p"].y
x1, x2 = labels["tap2p"].x + STUB / 2, labels["tap3p"].x - STUB / 2
cell.shapes(ly.layer(201, 0)).insert(pya.DBox(x1, y - 1, x2, y + 1))
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
bb = cell.dbbox()
print(f"lead_em: {OUT}: L2p with its leads, {bb.width():.1f} x {bb.height():.1f} um, port {x2 - x1:.1f} um wide")
