"""Differential figures of the attenuator from four-port single-ended S-parameters.

Port order of the benches: 1 rfin_p, 2 rfout_p, 3 rfin_n, 4 rfout_n.
"""

import math
from pathlib import Path

import numpy as np

from rf import MeasurementError

CODES = 64
LSB_DB = 0.5
BAND_HZ = 10e9             # the locked rows' band, 0.1 to 10 GHz
WIDE_HZ = 13e9             # the next band, 0.1 to 13 GHz: the project's own rows
STEP_HZ = (6e9, 9e9, 12e9)  # the steps bench's sweep: 6 GHz for the locked rows, 12 GHz for the 13 GHz band
                            # (ngspice's "sp lin 2 6e9 12e9" writes 6 GHz alone; three points give both ends)
COLUMNS = ["s_1_1", "s_1_3", "s_3_1", "s_3_3", "s_2_1", "s_2_3", "s_4_1", "s_4_3", "s_2_2", "s_2_4", "s_4_2", "s_4_4"]


def read_wrdata(path, names):
    """An ngspice wrdata file of complex vectors (wr_singlescale, wr_vecnames): frequency, then each name
    twice, its real and imaginary columns; (frequency, {name: complex array}), the frequency rising."""
    path, names = Path(path), list(names)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header = lines[0].split()
    if header[:1] != ["frequency"] or header[1::2] != names or header[2::2] != names:
        raise MeasurementError(f"{path}: unexpected columns {' '.join(header[:5])}")
    rows = [line.split() for line in lines[1:]]
    if not rows or any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path}: no rows, or a row not {len(header)} columns wide")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled ({error})") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: frequencies not rising")
    return table[:, 0], {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(names)}


def differential(s):
    """Sdd11, Sdd21, Sdd22 of ports (1, 3) in and (2, 4) out."""
    sdd11 = 0.5 * (s["s_1_1"] - s["s_1_3"] - s["s_3_1"] + s["s_3_3"])
    sdd21 = 0.5 * (s["s_2_1"] - s["s_2_3"] - s["s_4_1"] + s["s_4_3"])
    sdd22 = 0.5 * (s["s_2_2"] - s["s_2_4"] - s["s_4_2"] + s["s_4_4"])
    return sdd11, sdd21, sdd22


def read_states(folder, count=CODES):
    """Frequency and arrays [code, frequency] of Sdd11, Sdd21 and Sdd22."""
    frequency, rows = None, []
    for code in range(count):
        f, s = read_wrdata(Path(folder) / f"sparam_{code}.dat", COLUMNS)
        if frequency is not None and (f.shape != frequency.shape or np.any(f != frequency)):
            raise MeasurementError(f"state {code} has other frequencies")
        frequency = f
        rows.append(differential(s))
    sdd11, sdd21, sdd22 = (np.array(part) for part in zip(*rows))
    return frequency, sdd11, sdd21, sdd22


def attenuation_db(sdd21):
    return -20 * np.log10(np.abs(sdd21))


def column_at(frequency, target):
    """The index of the swept frequency at target, within 1 Hz."""
    index = int(np.argmin(np.abs(np.asarray(frequency) - target)))
    if abs(frequency[index] - target) > 1:
        raise MeasurementError(f"no frequency at {target:g} Hz in the sweep")
    return index


def band_figures(sdd11, sdd21, sdd22, suffix=""):
    """Reference loss, RMS amplitude and phase error and the worst match over the frequencies given."""
    states = sdd21.shape[0]
    if sdd21.shape[1] < 2:
        raise MeasurementError("a sweep needs more than one frequency")
    loss = attenuation_db(sdd21)
    ideal = LSB_DB * np.arange(states)[:, None]
    amplitude_error = loss - loss[0] - ideal
    phase = np.degrees(np.unwrap(np.angle(sdd21), axis=1))
    phase_error = phase - phase[0]
    return [
        ("il_ref" + suffix + "_db", float(np.max(loss[0]))),
        ("rms_amp" + suffix + "_db", float(np.max(np.sqrt(np.mean(amplitude_error**2, axis=0))))),
        ("rms_phase" + suffix + "_deg", float(np.max(np.sqrt(np.mean(phase_error**2, axis=0))))),
        ("s11" + suffix + "_db", float(np.max(20 * np.log10(np.abs(sdd11))))),
        ("s22" + suffix + "_db", float(np.max(20 * np.log10(np.abs(sdd22))))),
    ]


def figures(frequency, sdd11, sdd21, sdd22):
    """The sparam bench's figures: the locked band's (to 10 GHz, no suffix) and the 0.1-13 GHz band's
    (suffix _13g); every worst is over frequency and, where it applies, over the states."""
    frequency = np.asarray(frequency)
    top = column_at(frequency, BAND_HZ)
    if frequency[-1] < WIDE_HZ - 1:
        raise MeasurementError(f"the sweep ends at {frequency[-1]:g} Hz, short of {WIDE_HZ:g} Hz")
    wide = frequency <= WIDE_HZ + 1
    return (band_figures(sdd11[:, :top + 1], sdd21[:, :top + 1], sdd22[:, :top + 1])
            + band_figures(sdd11[:, wide], sdd21[:, wide], sdd22[:, wide], "_13g"))


def steps(sdd21):
    """Steps between adjacent codes at one frequency, and the RMS amplitude error there."""
    loss = attenuation_db(sdd21[:, 0])
    step = np.diff(loss)
    error = loss - loss[0] - LSB_DB * np.arange(len(loss))
    return [("step_min_db", float(np.min(step))), ("step_max_db", float(np.max(step))),
            ("rms_amp_6g_db", float(math.sqrt(np.mean(error**2))))]


def steps_figures(frequency, sdd21):
    """The steps bench's figures: the locked ones at 6 GHz, and the smallest and largest step at 12 GHz."""
    if len(frequency) != len(STEP_HZ):
        raise MeasurementError(f"steps are taken at {STEP_HZ} Hz alone, not at {list(frequency)}")
    at6, _, at12 = (column_at(frequency, target) for target in STEP_HZ)
    wide = dict(steps(sdd21[:, [at12]]))
    return steps(sdd21[:, [at6]]) + [("step_min_12g_db", wide["step_min_db"]),
                                      ("step_max_12g_db", wide["step_max_db"])]
