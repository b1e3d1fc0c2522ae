import sys

import numpy as np

import rf

BAND_DB = 0.2
MIN_DEPTH_DB = 25.0
MIN_AFTER = 100e-9
# code 0 is taken over the last whole cycles of this span before pd rises
REFERENCE_SPAN = 3e-9


def pd_edges(time, pd):
    swing = pd.max() - pd.min()
    if swing < 0.1:
        raise rf.MeasurementError("pd never switches")
    level = pd.min() + swing / 2
    rises = rf.crossings(time, pd, level, rising=True)
    falls = rf.crossings(time, pd, level, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise rf.MeasurementError(f"expected one pd pulse, found {len(rises)} rises, {len(falls)} falls")
    return rises[0], falls[0]


def settle_time(stamps, deviation, band):
    """First time after which abs(deviation) stays within band; None if it never does."""
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if len(outside) == 0:
        return stamps[0]
    last = outside[-1]
    if last == len(stamps) - 1:
        return None
    d0, d1 = abs(deviation[last]), abs(deviation[last + 1])
    return stamps[last] + (d0 - band) / (d0 - d1) * (stamps[last + 1] - stamps[last])


def wake_time(time, output, pd, frequency):
    rise, fall = pd_edges(time, pd)
    cycles = rf.cycles_in(0.0, REFERENCE_SPAN, frequency)
    reference = abs(rf.tone(time, output, frequency, rise - cycles / frequency, rise))
    if time[-1] - fall < MIN_AFTER:
        raise rf.MeasurementError(f"run ends {(time[-1] - fall) * 1e9:.1f} ns after pd falls")

    stamps, magnitude = rf.envelope(time, output, frequency, fall, time[-1])
    deviation = rf.db20(magnitude) - rf.db20(reference)
    if deviation[0] > -MIN_DEPTH_DB:
        raise rf.MeasurementError(f"output only {-deviation[0]:.1f} dB down when pd falls")
    settled = settle_time(stamps, deviation, BAND_DB)
    if settled is None:
        raise rf.MeasurementError("output not within the band at the end of the run")
    return settled - fall


def measure(folder):
    log = folder / "run.log"
    frequency = rf.log_number(log, "tone")
    waves = rf.log_records(log, "wave")
    if not waves or any(len(fields) != 1 for fields in waves):
        raise rf.MeasurementError("no wave records")

    figures = []
    for (name,) in waves:
        table = rf.read_table(folder / name)
        time = rf.column(table, "time")
        output = rf.column(table, "v(loadp)") - rf.column(table, "v(loadn)")
        seconds = wake_time(time, output, rf.column(table, "v(pd)"), frequency)
        figures.append((f"{name.rsplit('.', 1)[0]}_ns", seconds * 1e9))
    return figures + [("wake_ns", max(value for _, value in figures))]


if __name__ == "__main__":
    sys.exit(rf.run_post(measure, "wake_post"))
