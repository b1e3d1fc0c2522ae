# one straight segment of the core's RF line pair for the EM run (make em-segment): the p line and
# its mirror image the n line, each TopMetal1 with TopMetal2 over it on a TopVia2 array, 6 um wide
# (the core's bus width HB), their inner edges at y = +-40.64 um as layout/core.py draws the join and
# the output run (TY), so 87.28 um centre to centre. No ground is drawn: the core has no plane under
# its lines, its substrate is tied to vss by ptap rows far from them, and the benches drive the pair
# differentially, so the return of each line is its twin. Marker layers 201 and 202 are the two
# in-plane ports across the gap at the ends (gds2palace's port layers, not kit layers).
# run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/segment.py
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "em", "segment.gds")

LENGTH = 200.0    # um, the segment; its ports sit at its two ends
WIDTH = 6.0       # um, HB in core.py
INNER = 40.64     # um, the line's inner edge from the axis (TY in core.py)
PORT = 2.0        # um, each port's extent along the line

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("segment")
L = {name: ly.layer(n, 0) for name, n in {"tm1": 126, "tv2": 133, "tm2": 134, "p1": 201, "p2": 202}.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(x1, y1, x2, y2))


# TopVia2 array as core.py's Pen.vias draws it: 0.9 um vias at 1.06 um space, 0.5 um enclosure
SIZE, SPACE, ENC = 0.9, 1.06, 0.5
nx = int((LENGTH - 2 * ENC + SPACE) / (SIZE + SPACE))
ny = int((WIDTH - 2 * ENC + SPACE) / (SIZE + SPACE))
pitch = SIZE + SPACE
for y1 in (INNER, -INNER - WIDTH):
    box("tm1", 0, y1, LENGTH, y1 + WIDTH)
    box("tm2", 0, y1, LENGTH, y1 + WIDTH)
    x0 = (LENGTH - (nx - 1) * pitch - SIZE) / 2
    v0 = y1 + (WIDTH - (ny - 1) * pitch - SIZE) / 2
    for a in range(nx):
        for b in range(ny):
            box("tv2", x0 + a * pitch, v0 + b * pitch, x0 + a * pitch + SIZE, v0 + b * pitch + SIZE)
# ports: across the gap from the n line's inner edge to the p line's, one at each end
box("p1", 0, -INNER, PORT, INNER)
box("p2", LENGTH - PORT, -INNER, LENGTH, INNER)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"segment {LENGTH:.0f} x {WIDTH:.0f} um a line, {2 * INNER:.2f} um gap, {nx * ny} TopVia2 a line")
