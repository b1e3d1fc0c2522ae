import sys

import mixedmode


def measure(folder):
    frequency, sdd11, sdd21, sdd22 = mixedmode.read_states(folder)
    if frequency.shape != (1,) or abs(frequency[0] - 6e9) > 1:
        raise mixedmode.MeasurementError(f"steps are taken at 6 GHz alone, not at {frequency}")
    return mixedmode.steps(sdd21)


if __name__ == "__main__":
    sys.exit(mixedmode.main(measure))
