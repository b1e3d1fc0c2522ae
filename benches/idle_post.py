import sys
from pathlib import Path

import numpy as np

import rf

# cell instance, its bit, and whether the cell has a series-switch gate
CELLS = [("x16a", 5, True), ("x16b", 5, True), ("x8", 4, True), ("x4", 3, True), ("x2", 2, True), ("x1", 1, False), ("x05", 0, False)]
STATES = 64
SETTLED = 12e-9
END_GAP = 2e-9


def logged(text, name):
    values = [line.split("=", 1)[1].split()[0] for line in text.splitlines() if line.split("=", 1)[0].strip() == name]
    if len(values) != 1:
        raise rf.MeasurementError(f"run.log holds {len(values)} values of {name}")
    return rf.to_number(values[0])


def gate_column(table, cell, gate):
    """A gate's waveform: v(xcore.x16a.gsh) on the schematic core, v(xcore.x16a_gsh) on the
    extracted one, whose nets signoff names flat; exactly one of the two must be there."""
    names = [f"v(xcore.{cell}.{gate})", f"v(xcore.{cell}_{gate})"]
    found = [name for name in names if name in table]
    if len(found) != 1:
        raise rf.MeasurementError(f"idle.dat holds {len(found)} of the columns {' and '.join(names)}")
    return rf.column(table, found[0])


def expected(state):
    """The bits the sequencer must give: the counted code, then 63 in power-down."""
    return state if state < STATES else 2**6 - 1


def measure(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise rf.MeasurementError(f"{log}: missing")
    text = log.read_text(errors="replace")
    start, period, vdd = (logged(text, name) for name in ("idle_t0", "idle_tstate", "idle_vdd"))
    table = rf.read_table(Path(folder) / "idle.dat")
    time, current = table["time"], -rf.column(table, "i(vsup)")
    if time[-1] < start + (STATES + 1) * period - END_GAP:
        raise rf.MeasurementError("the run ends before the power-down state")

    worst, mismatches = -np.inf, []
    for state in range(STATES + 1):
        end = start + (state + 1) * period - END_GAP
        window = (time >= end - SETTLED) & (time <= end)
        if np.count_nonzero(window) < 2:
            raise rf.MeasurementError(f"state {state} has no samples in its window")
        average = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
        worst = max(worst, average)
        code = expected(state)
        for cell, bit, series in CELLS:
            want = (code >> bit) & 1
            gates = [("gsh", want)] + [("gse", 1 - want)] * series
            for gate, level in gates:
                high = np.interp(end, time, gate_column(table, cell, gate)) > vdd / 2
                if high != bool(level):
                    mismatches.append(f"state {state}: {cell}.{gate} is {'high' if high else 'low'}")
    if mismatches:
        # a wrong bit map gives no current figure: the count alone is reported
        print("idle_post: gate levels disagree with the code: " + "; ".join(mismatches[:8]), file=sys.stderr)
        return [("gate_mismatches", len(mismatches))]
    return [("gate_mismatches", 0), ("idd_max_ua", worst * 1e6)]


if __name__ == "__main__":
    sys.exit(rf.run_post(measure, "idle_post"))
