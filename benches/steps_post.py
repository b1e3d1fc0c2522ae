import sys

import mixedmode
import rf


def measure(folder):
    frequency, sdd11, sdd21, sdd22 = mixedmode.read_states(folder)
    if frequency.shape != (1,) or abs(frequency[0] - 6e9) > 1:
        raise rf.MeasurementError(f"steps are taken at 6 GHz alone, not at {frequency}")
    return mixedmode.steps(sdd21)


if __name__ == "__main__":
    sys.exit(rf.run_post(measure, "steps_post"))
