import sys

import mixedmode
import rf


def measure(folder):
    frequency, sdd11, sdd21, sdd22 = mixedmode.read_states(folder)
    return mixedmode.steps_figures(frequency, sdd21)


if __name__ == "__main__":
    sys.exit(rf.run_post(measure, "steps_post"))
