"""Model figures for a user, from the block simulations of one run of the model bench."""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

import mixedmode
from rf import MeasurementError

from . import chain, spice
from .bench import CORNER_FILE

LABEL = "model figure: cascade of the core sections' and inductors' simulations"


def load(run):
    run = Path(run)
    corner_file = run / CORNER_FILE
    if not corner_file.is_file():
        raise MeasurementError(f"{corner_file}: missing")
    try:
        corner = json.loads(corner_file.read_text())
        name, kelvin = str(corner["corner"]), float(corner["temp"]) + 273.15
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{corner_file}: garbled ({error})") from None
    return name, kelvin, chain.states(spice.read_blocks(run))


def write_csv(path, header, rows, comment):
    with open(path, "w", newline="") as stream:
        stream.write(f"# {comment}\n")
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def products(run, out):
    corner, kelvin, states = load(run)
    out.mkdir(parents=True, exist_ok=True)
    label = f"{LABEL} at {corner}"
    for code, network in enumerate(states):
        network.comments = f"{label}; code {code}; 100 ohm differential ports (Sdd)"
        network.write_touchstone(str(out / f"state_{code:02d}"), form="ri")

    frequency = states[0].f
    loss, phase = chain.attenuation_db(states), chain.phase_deg(states)
    write_csv(out / "attenuation_phase.csv", ["code", "frequency_hz", "attenuation_db", "phase_deg"],
              [(code, f"{f:.6g}", f"{a:.5f}", f"{p:.4f}")
               for code in range(chain.CODES) for f, a, p in zip(frequency, loss[code], phase[code])], label)

    figure = np.array([chain.noise_figure_db(network, kelvin) for network in states])
    write_csv(out / "noise_figure.csv", ["code", "frequency_hz", "noise_figure_db"],
              [(code, f"{f:.6g}", f"{nf:.5f}") for code in range(chain.CODES) for f, nf in zip(frequency, figure[code])],
              f"{label}; a passive network at {kelvin:.2f} K: F = 1 + (1/G - 1) T / 290 K, G the available gain")


def linearity(states):
    """Per frequency: the steps bench's figures and the RMS phase error over the 64 states."""
    frequency = states[0].f
    phase = chain.phase_deg(states)
    rms_phase = np.sqrt(np.mean((phase - phase[0]) ** 2, axis=0))
    rows = []
    for index, f in enumerate(frequency):
        figures = chain.steps_at(states, f)
        rows.append((f, figures["rms_amp_6g_db"], rms_phase[index], figures["step_min_db"], figures["step_max_db"]))
    return rows


def worst(rows, column, largest=True):
    """The row with the largest (or smallest) value in column."""
    if not rows:
        raise MeasurementError("no rows")
    values = [row[column] for row in rows]
    return rows[int(np.argmax(values) if largest else np.argmin(values))]


def records(run, out):
    corner, _, states = load(run)
    out.mkdir(parents=True, exist_ok=True)
    label = f"{LABEL} at {corner}"
    rows = linearity(states)
    write_csv(out / "linearity.csv", ["frequency_hz", "rms_amp_db", "rms_phase_deg", "step_min_db", "step_max_db"],
              [(f"{r[0]:.6g}", *(f"{v:.5f}" for v in r[1:])) for r in rows], label)

    step = np.diff(chain.attenuation_db(states), axis=0) - mixedmode.LSB_DB
    write_csv(out / "step_error.csv", ["step", "frequency_hz", "step_error_db"],
              [(f"{code}-{code + 1}", f"{f:.6g}", f"{e:.5f}")
               for code in range(chain.CODES - 1) for f, e in zip(states[0].f, step[code])], label)

    summary = [("rms_amp_db", worst(rows, 1)), ("rms_phase_deg", worst(rows, 2)),
               ("step_min_db", worst(rows, 3, largest=False)), ("step_max_db", worst(rows, 4))]
    columns = {"rms_amp_db": 1, "rms_phase_deg": 2, "step_min_db": 3, "step_max_db": 4}
    lines = [f"# {label}; worst over 0.1 to 10 GHz"]
    lines += [f"{name} = {row[columns[name]]:.4f} at {row[0] / 1e9:.2f} GHz" for name, row in summary]
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.report")
    parser.add_argument("what", choices=["products", "records"])
    parser.add_argument("run", type=Path, help="a run folder of the model bench")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        (products if args.what == "products" else records)(args.run, args.out)
    except (MeasurementError, OSError) as error:
        print(f"model.report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
