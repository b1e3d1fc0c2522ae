"""Palace model of one inductor2 GDS from layout/inductor_em.py with gds2palace, for make em.

Writes OUT/config.json and the gmsh mesh; Palace runs it and writes OUT/output/NAME/port-S.csv,
which scripts/inductor_fit.py reads. Each port (layer 201; 202 too for the pair) is in-plane in
TopMetal2, across the gap between a coil's two leads at the PCell's pins: the voltage across the
coil, referenced to 100 ohm. No ground is drawn: the stack's silicon (2 S/m bulk, 5 S/m EPI) is the
only path under the coil. The chip's layers reach 50 um beyond the metal (--margin) and air as far
again to absorbing boundaries, 100 um from the coil, as in make em-segment. Conductors are meshed as volumes with thin layers
at their faces (gds2palace's 'solve_inside_skin'): its default surface-impedance model is documented
to put the peak Q of top-metal coils 18-30 % high.
Run in the EM venv (build/em-venv), which has gds2palace and gmsh.
"""
import argparse
import json
import os

from gds2palace import gds_reader, simulation_setup, stackup_reader, utilities

STACKUP = "SG13G2_FEM_200um.xml"   # the SG13G2 stack that gds2palace ships: 7 metals, 200 um of chip
ADAPTIVE_TOL = 2e-3                # the adaptive sweep's reduced model (gds2palace writes 2e-2; the fit is held to 0.2 dB)
Z0 = 100.0                         # port reference, ohm


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("gds")
    ap.add_argument("out", help="model folder")
    ap.add_argument("--name", default="inductor", help="model base name (output/NAME/port-S.csv)")
    ap.add_argument("--ports", type=int, default=1, choices=(1, 2))
    ap.add_argument("--cell", type=float, default=4.0, help="mesh size at the metal edges, um")
    ap.add_argument("--margin", type=float, default=50.0, help="the chip's layers beyond the metal, um (and as much air beyond them)")
    ap.add_argument("--conductor", default="solve_inside_skin", choices=("surface", "solve_inside", "solve_inside_skin"))
    ap.add_argument("--fstart", type=float, default=0.1e9)
    ap.add_argument("--fstop", type=float, default=20e9)
    ap.add_argument("--fstep", type=float, default=0.1e9)
    a = ap.parse_args()

    ports = simulation_setup.all_simulation_ports()
    for n in range(1, a.ports + 1):
        ports.add_port(simulation_setup.simulation_port(portnumber=n, voltage=1, port_Z0=Z0, source_layernum=200 + n,
                                                        target_layername="TopMetal2", direction="x"))
    materials, dielectrics, metals = stackup_reader.read_substrate(utilities.get_stackup_path(STACKUP))
    layers = metals.getlayernumbers()
    layers.extend(ports.portlayers)
    polygons = gds_reader.read_gds(a.gds, layers, purposelist=[0], metals_list=metals, merge_polygon_size=1.1)

    os.makedirs(a.out, exist_ok=True)
    settings = {
        "unit": 1e-6, "margin": a.margin, "fstart": a.fstart, "fstop": a.fstop, "fstep": a.fstep,
        "refined_cellsize": a.cell, "cells_per_wavelength": 10, "meshsize_max": 70, "order": 2,
        "conductor_model": a.conductor,
        "fill_factor_correction": True, "no_gui": True, "no_preview": True,
        "simulation_ports": ports, "materials_list": materials, "dielectrics_list": dielectrics,
        "metals_list": metals, "layernumbers": layers, "allpolygons": polygons,
        "sim_path": os.path.abspath(a.out), "model_basename": a.name,
    }
    config, data = simulation_setup.create_palace(ports.all_active_excitations(), settings)
    with open(config) as f:
        model = json.load(f)
    model["Solver"]["Driven"]["AdaptiveTol"] = ADAPTIVE_TOL
    with open(config, "w") as f:
        json.dump(model, f, indent=2)
    print(f"em_inductor: {STACKUP}, {a.conductor}, mesh {a.cell:g} um at the edges, margin {a.margin:g} um, "
          f"{a.fstart / 1e9:g}-{a.fstop / 1e9:g} GHz, adaptive sweep to {ADAPTIVE_TOL:g}: {config}")


if __name__ == "__main__":
    main()
