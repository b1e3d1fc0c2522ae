"""The datasheet's plots, from the model's files and the sign-off's run folders.

    python3 scripts/datasheet.py --model build/model --signoff build/signoff/giastep --out doc

Reads, and fails when any is missing or garbled:
- build/model/CORNER/attenuation_phase.csv, linearity.csv and state_NN.s2p (make model-records
  CORNER=...), model figures: the cascade of the blocks' simulations at that corner;
- the wake bench's run folder at tt in build/signoff/giastep (signoff run): its first run's
  waveform and its wake time as wake_post measures it, transistor figures.
Writes doc/plot_attenuation.png, plot_error.png, plot_match.png, plot_steps.png, plot_wake.png.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rf  # noqa: E402

CODES = 64
LSB_DB = 0.5
STEP_FREQUENCY = 6e9
CORNERS = ("tt", "ss_hot", "ff_cold")


class DataError(Exception):
    pass


def read_csv(path, columns):
    """The named columns of a CSV that may open with '#' comment lines, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise DataError(f"{path}: no rows")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in columns}
    except (KeyError, TypeError, ValueError) as error:
        raise DataError(f"{path}: garbled ({error})") from None


def states_grid(table):
    """attenuation_phase.csv as (frequency, attenuation[code, f], phase[code, f])."""
    codes = table["code"].astype(int)
    if sorted(set(codes)) != list(range(CODES)):
        raise DataError(f"the model's table holds codes {sorted(set(codes))[:4]}..., not 0 to {CODES - 1}")
    frequency = np.unique(table["frequency_hz"])
    if len(codes) != CODES * len(frequency):
        raise DataError("the model's table is not one row for every code and frequency")
    order = np.lexsort((table["frequency_hz"], codes))
    shape = (CODES, len(frequency))
    return frequency, table["attenuation_db"][order].reshape(shape), table["phase_deg"][order].reshape(shape)


def steps_at(frequency, attenuation, at=STEP_FREQUENCY):
    """The 63 steps A(i+1) - A(i) at one frequency, interpolated linearly between grid points."""
    if not frequency[0] <= at <= frequency[-1]:
        raise DataError(f"{at / 1e9} GHz is outside the model's 0.1 to 10 GHz grid")
    loss = np.array([np.interp(at, frequency, row) for row in attenuation])
    return np.diff(loss)


def worst_match_db(networks):
    """Per frequency, the largest |Sdd11| and |Sdd22| over the states, in dB."""
    if not networks:
        raise DataError("no Touchstone files")
    s11 = np.max([20 * np.log10(np.abs(n.s[:, 0, 0])) for n in networks], axis=0)
    s22 = np.max([20 * np.log10(np.abs(n.s[:, 1, 1])) for n in networks], axis=0)
    return s11, s22


def read_states(folder):
    import skrf

    files = [Path(folder) / f"state_{code:02d}.s2p" for code in range(CODES)]
    missing = [f.name for f in files if not f.is_file()]
    if missing:
        raise DataError(f"{folder}: {len(missing)} Touchstone files missing ({missing[0]} first)")
    return [skrf.Network(str(f)) for f in files]


def signoff_value(values, row, where):
    """One figure of the sign-off's spec/values.csv."""
    hits = [line for line in values if line["row"] == row and line["where"] == where]
    if len(hits) != 1:
        raise DataError(f"values.csv holds {len(hits)} values of {row} at {where}")
    return float(hits[0]["value"])


def wake_wave(folder):
    """The wake bench's first run at one corner: time (ns from pd's fall), envelope (dB), pd."""
    table = rf.read_table(Path(folder) / "wake_removal.txt")
    time = rf.column(table, "time")
    output = rf.column(table, "v(loadp)") - rf.column(table, "v(loadn)")
    pd = rf.column(table, "v(pd)")
    falls = rf.crossings(time, pd, pd.max() / 2, rising=False)
    if len(falls) == 0:
        raise DataError("pd never falls in the wake run")
    frequency = rf.log_number(Path(folder) / "run.log", "tone")
    start = max(time[0] + 1.0 / frequency, falls[-1] - 60e-9)
    centres, level = rf.envelope(time, output, frequency, start, time[-1])
    return (centres - falls[-1]) * 1e9, rf.db20(level)


def plots(model, signoff, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grids = {c: states_grid(read_csv(Path(model) / c / "attenuation_phase.csv",
                                     ["code", "frequency_hz", "attenuation_db", "phase_deg"])) for c in CORNERS}
    lin = {c: read_csv(Path(model) / c / "linearity.csv", ["frequency_hz", "rms_amp_db", "rms_phase_deg"])
           for c in CORNERS}
    import wake_post

    wake_folder = Path(signoff) / "spec" / "wake" / "tt"
    wake_ns = dict(wake_post.measure(wake_folder))["wake_removal_ns"]
    small = dict(figsize=(6.0, 3.4), dpi=90)
    out = Path(out)

    frequency, attenuation, _ = grids["tt"]
    fig, ax = plt.subplots(**small)
    for code in range(CODES):
        ax.plot(frequency / 1e9, -attenuation[code], lw=0.7)
    ax.set(xlabel="frequency (GHz)", ylabel="Sdd21 (dB)", title="Every state at tt (model)")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "plot_attenuation.png")

    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=90)
    for c in CORNERS:
        a1.plot(lin[c]["frequency_hz"] / 1e9, lin[c]["rms_amp_db"], label=c)
        a2.plot(lin[c]["frequency_hz"] / 1e9, lin[c]["rms_phase_deg"], label=c)
    a1.axhline(1.2, color="k", ls="--", lw=0.8)
    a2.axhline(15, color="k", ls="--", lw=0.8)
    a1.set(xlabel="frequency (GHz)", ylabel="RMS amplitude error (dB)")
    a2.set(xlabel="frequency (GHz)", ylabel="RMS phase error (deg)")
    for a in (a1, a2):
        a.grid(alpha=0.3)
        a.legend(fontsize=7)
    fig.suptitle("RMS errors over the 64 states (model)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out / "plot_error.png")

    s11, s22 = worst_match_db(read_states(Path(model) / "tt"))
    fig, ax = plt.subplots(**small)
    ax.plot(frequency / 1e9, s11, label="worst Sdd11")
    ax.plot(frequency / 1e9, s22, label="worst Sdd22")
    ax.axhline(-9, color="k", ls="--", lw=0.8)
    ax.set(xlabel="frequency (GHz)", ylabel="dB", title="Worst match over the 64 states at tt (model)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "plot_match.png")

    fig, ax = plt.subplots(**small)
    for c in CORNERS:
        f, a, _ = grids[c]
        ax.plot(np.arange(1, CODES), steps_at(f, a), marker=".", lw=0.6, label=c)
    ax.axhline(0.15, color="k", ls="--", lw=0.8)
    ax.axhline(0.85, color="k", ls="--", lw=0.8)
    ax.set(xlabel="code (step from code - 1)", ylabel="step at 6 GHz (dB)", title="Steps at 6 GHz (model)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "plot_steps.png")

    t, level = wake_wave(Path(signoff) / "spec" / "wake" / "tt")
    fig, ax = plt.subplots(**small)
    ax.plot(t, level - level[-1])
    ax.axvline(0, color="k", lw=0.8)
    ax.axvline(wake_ns, color="r", ls="--", lw=0.8, label=f"within 0.2 dB after {wake_ns:.1f} ns")
    ax.set(xlabel="time from pd falling (ns)", ylabel="output envelope (dB, re settled)",
           title="Wake from power-down at tt (transistors, extracted core)")
    ax.set_ylim(-40, 3)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "plot_wake.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots")
    parser.add_argument("--model", default="build/model")
    parser.add_argument("--signoff", default="build/signoff/giastep")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        plots(args.model, args.signoff, args.out)
    except (DataError, rf.MeasurementError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
