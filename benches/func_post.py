import re
import sys

import rf

# pd forces every bit, so its state is the full range whatever is latched
FULL_RANGE_DB = 31.5
LSB_DB = 0.5
REFERENCE = "code0"
STATES = ("code21", "code42", "code63", "pd21", "wake21")


def ideal_db(state):
    match = re.fullmatch(r"(code|pd|wake)(\d+)", state)
    if not match:
        raise rf.MeasurementError(f"unknown state {state}")
    if match.group(1) == "pd":
        return FULL_RANGE_DB
    return LSB_DB * int(match.group(2))


def windows(log):
    found = {}
    for fields in rf.log_records(log, "window"):
        if len(fields) != 3:
            raise rf.MeasurementError(f"garbled window record {fields}")
        state = fields[0]
        if state in found:
            raise rf.MeasurementError(f"window {state} recorded twice")
        start, stop = rf.to_number(fields[1]), rf.to_number(fields[2])
        if stop <= start:
            raise rf.MeasurementError(f"window {state} ends before it starts")
        found[state] = (start, stop)
    for state in (REFERENCE,) + STATES:
        if state not in found:
            raise rf.MeasurementError(f"no window for {state}")
    return found


def attenuations(time, output, frequency, spans):
    amplitude = {state: abs(rf.tone(time, output, frequency, *span)) for state, span in spans.items()}
    reference = float(rf.db20(amplitude[REFERENCE]))
    return {state: reference - float(rf.db20(amplitude[state])) for state in STATES}


def measure(folder):
    log = folder / "run.log"
    frequency = rf.log_number(log, "tone")
    spans = windows(log)
    waves = rf.log_records(log, "wave")
    if len(waves) != 1 or len(waves[0]) != 1:
        raise rf.MeasurementError(f"expected one wave record, found {len(waves)}")
    table = rf.read_table(folder / waves[0][0])
    time = rf.column(table, "time")
    output = rf.column(table, "v(loadp)") - rf.column(table, "v(loadn)")

    measured = attenuations(time, output, frequency, spans)
    errors = [abs(measured[state] - ideal_db(state)) for state in STATES]
    figures = [(f"atten_{state}_db", measured[state]) for state in STATES]
    return figures + [("code_err_db", max(errors))]


if __name__ == "__main__":
    sys.exit(rf.run_post(measure, "func_post"))
