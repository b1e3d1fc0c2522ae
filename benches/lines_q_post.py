"""lines_q's figures: each inductor's quality factor at 10 GHz and the worst of them.

The deck prints z_NAME_re and z_NAME_im, the impedance at an inductor's near end with its far end
grounded, for each of the ten instances (l1p .. l5n). Q = Im Z / Re Z. Every instance must be there
once, with a positive resistance; an inductor past its self-resonance reads a negative Q, which the
row then refuses.
"""

import sys
from pathlib import Path

import rf

INSTANCES = [f"l{k}{side}" for k in range(1, 6) for side in "pn"]


def logged(text, name):
    values = [line.split("=", 1)[1].split()[0] for line in text.splitlines()
              if "=" in line and line.split("=", 1)[0].strip() == name]
    if len(values) != 1:
        raise rf.MeasurementError(f"run.log holds {len(values)} values of {name}")
    return rf.to_number(values[0])


def quality(text):
    """[(instance, Q)] in INSTANCES' order."""
    out = []
    for name in INSTANCES:
        re, im = logged(text, f"z_{name}_re"), logged(text, f"z_{name}_im")
        if re <= 0:
            raise rf.MeasurementError(f"{name}: resistance {re} ohm is not positive")
        out.append((name, im / re))
    return out


def measure(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise rf.MeasurementError(f"{log}: missing")
    qs = quality(log.read_text(errors="replace"))
    return [(f"q_{name}", q) for name, q in qs] + [("q_min", min(q for _, q in qs))]


if __name__ == "__main__":
    sys.exit(rf.run_post(measure, "lines_q_post"))
