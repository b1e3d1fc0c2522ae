import sys

import mixedmode
import rf


def measure(folder):
    return mixedmode.figures(*mixedmode.read_states(folder))


if __name__ == "__main__":
    sys.exit(rf.run_post(measure, "sparam_post"))
