import math
import sys

import numpy as np

import rf

# available power of the differential source (open-circuit emf, 100 ohm) and power into the
# 100 ohm differential load, both from peak amplitudes
SOURCE_OHMS = 100.0
LOAD_OHMS = 100.0
SETTLE = 1e-9
COMPRESSION_DB = 1.0
MIN_SPAN_DB = 10.0


def step_point(table, frequency):
    """Available input power (dBm) and transducer gain (dB) of one power step."""
    time = rf.column(table, "time")
    emf = rf.column(table, "v(srcp)") - rf.column(table, "v(srcn)")
    output = rf.column(table, "v(loadp)") - rf.column(table, "v(loadn)")
    start = time[0] + SETTLE
    source = abs(rf.tone(time, emf, frequency, start, time[-1]))
    load = abs(rf.tone(time, output, frequency, start, time[-1]))
    if source <= 0 or load <= 0:
        raise rf.MeasurementError("zero amplitude")
    available = source**2 / (8 * SOURCE_OHMS)
    delivered = load**2 / (2 * LOAD_OHMS)
    return 10 * math.log10(available / 1e-3), 10 * math.log10(delivered / available)


def compression_point(power_dbm, gain_db):
    """Input power where the gain first falls COMPRESSION_DB below the lowest step's gain."""
    order = np.argsort(power_dbm)
    power = np.asarray(power_dbm, dtype=float)[order]
    gain = np.asarray(gain_db, dtype=float)[order]
    if len(power) < 3 or power[-1] - power[0] < MIN_SPAN_DB:
        raise rf.MeasurementError("sweep too short to set the small-signal gain")
    compression = gain[0] - gain
    beyond = np.nonzero(compression >= COMPRESSION_DB)[0]
    if len(beyond) == 0:
        return None
    index = beyond[0]
    c0, c1 = compression[index - 1], compression[index]
    return power[index - 1] + (COMPRESSION_DB - c0) / (c1 - c0) * (power[index] - power[index - 1])


def measure(folder):
    log = folder / "run.log"
    frequency = rf.log_number(log, "tone")
    waves = rf.log_records(log, "wave")
    if any(len(fields) != 1 for fields in waves):
        raise rf.MeasurementError("garbled wave record")

    points = [step_point(rf.read_table(folder / name), frequency) for (name,) in waves]
    power = [point[0] for point in points]
    gain = [point[1] for point in points]
    p1db = compression_point(power, gain)
    if p1db is None:
        deepest = gain[int(np.argmin(power))] - min(gain)
        raise rf.MeasurementError(
            f"no {COMPRESSION_DB:g} dB compression up to {max(power):.1f} dBm available "
            f"(at most {deepest:.2f} dB)")
    return [("gain_ss_db", gain[int(np.argmin(power))]), ("p1db_dbm", p1db)]


if __name__ == "__main__":
    sys.exit(rf.run_post(measure, "p1db_post"))
