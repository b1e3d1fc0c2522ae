"""The model bench: the model's blocks and the transistor chain at the corner, and their RMS amplitude errors."""

import json
import os
import sys
from pathlib import Path

import mixedmode
from rf import MeasurementError

from . import chain, spice

FREQUENCY = 6e9
CORNER_FILE = "corner.json"


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def transistor_rms_amp_db(folder):
    frequency, _, sdd21, _ = mixedmode.read_states(folder)
    return dict(mixedmode.steps(sdd21[:, [mixedmode.column_at(frequency, FREQUENCY)]]))["rms_amp_6g_db"]


def measure():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    defined = spice.read_subckts(netlist)
    (folder / CORNER_FILE).write_text(json.dumps({"corner": env["SIGNOFF_CORNER"],
                                                  "temp": float(env["SIGNOFF_TEMP"])}) + "\n")

    blocks = spice.simulate_blocks(folder, header, netlist)
    model = chain.rms_amp_db(chain.states(blocks), FREQUENCY)

    spice.simulate_chain(folder / "chain", header, netlist, defined)
    transistors = transistor_rms_amp_db(folder / "chain")

    return [("rms_amp_model_db", model), ("rms_amp_tran_db", transistors),
            ("rms_amp_delta_db", model - transistors)]


def main():
    try:
        figures = measure()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
