"""seq_tb: the sequencer's self-checking bench in Icarus.

Compiles benches/seq_tb.sv with the sequencer's RTL, runs it in $SIGNOFF_DIR (or --dir), writes
seq_tb.log there and prints the bench's three figures as "name = number". Exits non-zero when the
compile or the run fails, or a figure is missing, garbled or printed twice.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "seq_tb.sv"
RTL = ROOT / "rtl" / "giastep_seq.sv"
FIGURES = ("failures", "checked_cycles", "reset_unknowns")
# a run takes about a second; this only stops a hung simulator
TIME_LIMIT_S = 300


class BenchError(Exception):
    pass


def figures(text):
    """The bench's figures from its output; every one once, as a whole number."""
    found = {}
    for line in text.splitlines():
        first = re.match(r"\s*(\w+)(.*)$", line)
        if not first or first.group(1) not in FIGURES:
            continue
        name = first.group(1)
        value = re.fullmatch(r"\s*=\s*(\d+)\s*", first.group(2))
        if value is None:
            raise BenchError(f"garbled figure line: {line.strip()!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(value.group(1))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("no figure line for " + ", ".join(missing))
    return found


def step(command, log, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{what}: {error}") from error
    with open(log, "a") as out:
        out.write(f"$ {' '.join(str(part) for part in command)}\n{result.stdout}{result.stderr}")
        out.write(f"exit {result.returncode}\n")
    if result.returncode != 0:
        raise BenchError(f"{what} failed (exit {result.returncode}), see {log}")
    return result.stdout


def run(folder, rtl):
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such folder")
    log = folder / "seq_tb.log"
    log.write_text("")
    program = folder / "seq_tb.vvp"
    step(["iverilog", "-g2012", "-o", program, BENCH, rtl], log, "compile")
    return figures(step(["vvp", "-n", program], log, "simulation"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", default=str(RTL), help="the sequencer's RTL")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="where to build, run and log")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise BenchError("no folder: set SIGNOFF_DIR or give --dir")
        values = run(args.dir, args.rtl)
    except BenchError as error:
        print(f"seq_tb: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
