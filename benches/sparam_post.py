import sys

import mixedmode


def measure(folder):
    return mixedmode.figures(*mixedmode.read_states(folder))


if __name__ == "__main__":
    sys.exit(mixedmode.main(measure))
