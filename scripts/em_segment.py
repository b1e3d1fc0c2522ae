"""Palace model of the RF line segment (layout/segment.py) with gds2palace, for make em-segment.

Writes build/em/segment/config.json and the gmsh mesh; Palace runs it and writes
build/em/segment/output/segment/port-S.csv, which scripts/line_lr.py turns into L and R an um.
Run in the EM venv (build/em-venv), which has gds2palace and gmsh.
"""
import argparse
import os

from gds2palace import gds_reader, simulation_setup, stackup_reader, utilities

STACKUP = "SG13G2_FEM_200um.xml"   # the SG13G2 stack that gds2palace ships: 7 metals, 200 um of chip
Z0 = 100.0                         # each port spans the pair: the differential 100 ohm of the macro


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("gds")
    ap.add_argument("out", help="model folder")
    ap.add_argument("--cell", type=float, default=2.0, help="mesh size at the metal edges, um")
    ap.add_argument("--fstart", type=float, default=0.1e9)
    ap.add_argument("--fstop", type=float, default=20e9)
    ap.add_argument("--fstep", type=float, default=0.1e9)
    a = ap.parse_args()

    ports = simulation_setup.all_simulation_ports()
    for n in (1, 2):   # in-plane, across the gap in y, in the plane of the TopMetal1 bottom
        ports.add_port(simulation_setup.simulation_port(portnumber=n, voltage=1, port_Z0=Z0, source_layernum=200 + n,
                                                        target_layername="TopMetal1", direction="y"))
    materials, dielectrics, metals = stackup_reader.read_substrate(utilities.get_stackup_path(STACKUP))
    layers = metals.getlayernumbers()
    layers.extend(ports.portlayers)
    # the TopVia2 array of each line merged into one block (1.06 um space), its conductivity scaled by fill
    polygons = gds_reader.read_gds(a.gds, layers, purposelist=[0], metals_list=metals, merge_polygon_size=1.1)

    os.makedirs(a.out, exist_ok=True)
    settings = {
        "unit": 1e-6, "margin": 50, "fstart": a.fstart, "fstop": a.fstop, "fstep": a.fstep,
        "refined_cellsize": a.cell, "cells_per_wavelength": 10, "meshsize_max": 70, "order": 2,
        "fill_factor_correction": True, "no_gui": True, "no_preview": True,
        "simulation_ports": ports, "materials_list": materials, "dielectrics_list": dielectrics,
        "metals_list": metals, "layernumbers": layers, "allpolygons": polygons,
        "sim_path": os.path.abspath(a.out), "model_basename": "segment",
    }
    config, data = simulation_setup.create_palace(ports.all_active_excitations(), settings)
    print(f"em_segment: {STACKUP}, mesh {a.cell} um at the edges, {a.fstart / 1e9:g}-{a.fstop / 1e9:g} GHz: {config}")


if __name__ == "__main__":
    main()
