# the kit's inductor2 PCell alone, once for each size that make em solves (scripts/inductor_sizes.py
# EM_SIZES), and the P and N pair of the coupling run. Each cell is flattened and written as
# build/em/inductor/NAME.gds with marker layer 201 (gds2palace's port layer, not a kit layer): the
# in-plane port across the s-wide gap between the coil's two TopMetal2 leads at the PCell's pins
# (y = -1..1 um), so that the one-port is the voltage across the coil.
# The pair (pair.gds): the P coil and its mirror image the N coil, centres PAIR_PITCH apart in x, the
# axis between them as the core's axis lies between its P and N lines; ports on layers 201 and 202.
# run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/inductor_em.py
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import inductor_sizes  # noqa: E402

OUT = os.path.join(ROOT, "build", "em", "inductor")
PIN = 1.0            # um, the PCell's pin boxes span y = -1..1


def inductor(ly, size):
    w, s, d, n = size
    c = ly.create_cell("inductor2", "SG13_dev", {"w": f"{w:g}u", "s": f"{s:g}u", "d": f"{d:g}u", "nr_r": n})
    if c is None:
        raise SystemExit("inductor_em: no inductor2 PCell in SG13_dev (KLAYOUT_PATH not set to the kit?)")
    return c


def new_layout(name):
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    return ly, ly.create_cell(name)


def single(size):
    ly, top = new_layout(inductor_sizes.name(size))
    top.insert(pya.CellInstArray(inductor(ly, size).cell_index(), pya.Trans()))
    top.flatten(True)
    s = size[1]
    top.shapes(ly.layer(201, 0)).insert(pya.DBox(-s / 2, -PIN, s / 2, PIN))
    path = os.path.join(OUT, inductor_sizes.name(size) + ".gds")
    ly.write(path)
    bbox = top.dbbox_per_layer(ly.layer(134, 0))
    print(f"inductor_em: {path}: TopMetal2 {bbox.width():.2f} x {bbox.height():.2f} um")


def pair(size, pitch):
    ly, top = new_layout("pair")
    c = inductor(ly, size).cell_index()
    # P coil at x = -pitch/2 as the PCell draws it, N coil its mirror image about x = 0
    top.insert(pya.DCellInstArray(c, pya.DCplxTrans(1, 0, False, -pitch / 2, 0)))
    top.insert(pya.DCellInstArray(c, pya.DCplxTrans(1, 180, True, pitch / 2, 0)))
    top.flatten(True)
    s = size[1]
    for layer, x in ((201, -pitch / 2), (202, pitch / 2)):
        top.shapes(ly.layer(layer, 0)).insert(pya.DBox(x - s / 2, -PIN, x + s / 2, PIN))
    path = os.path.join(OUT, "pair.gds")
    ly.write(path)
    print(f"inductor_em: {path}: {inductor_sizes.name(size)} twice, centres {pitch:g} um apart")


os.makedirs(OUT, exist_ok=True)
for size in inductor_sizes.EM_SIZES:
    single(size)
pair(inductor_sizes.PAIR, inductor_sizes.PAIR_PITCH)
