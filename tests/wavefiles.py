import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

LOG_NOISE = """
Note: No compatibility mode selected!
Circuit: * run at tt, 1.2 v, 27 c
No. of Data Rows : 12345
"""


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " ".join(f"{name:<18}" for name in names)
    np.savetxt(path, data, fmt="% .10e", header=header, comments=" ")


def write_log(folder, records):
    text = LOG_NOISE + "".join(f"bench {record}\n" for record in records)
    (Path(folder) / "run.log").write_text(text + "Note: Simulation executed from .control section\n")


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures, result


def sample_times(stop, frequency, points=40):
    """A non-uniform time grid, about points samples a period, like a simulator's."""
    rng = np.random.default_rng(7)
    count = int(stop * frequency * points)
    steps = rng.uniform(0.6, 1.4, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


def edge(time, at, low, high, rise=100e-12):
    """A ramp from low to high starting at 'at'; 50% point at at + rise/2."""
    return low + (high - low) * np.clip((time - at) / rise, 0.0, 1.0)
