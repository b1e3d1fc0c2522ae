"""ngspice decks of the model's cells and of the transistor chain, their runs and their outputs."""

import re
import subprocess
from pathlib import Path

import numpy as np
import skrf

from . import ROOT
from .chain import STAGES, STATES, Z0, cells, inductors
from rf import MeasurementError

SWEEP = (100, 0.1e9, 10e9)
DRIVERS = ("drv", "drvf")
CHAIN_DECK = "chain.sp"
STEPS_DECK = ROOT / "benches" / "steps.sp"
PORTS = (1, 2, 3, 4)
VECTORS = [f"s_{i}_{j}" for i in PORTS for j in PORTS]


def subckts(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def read_subckts(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    return subckts(path.read_text(errors="replace"))


def block_names(stages=STAGES):
    """The model's blocks: each cell type, then each inductor section."""
    return [subckt for subckt, _ in cells(stages)] + [inductor.name for inductor in inductors(stages)]


def data_files(name, stages=STAGES):
    if name in dict(cells(stages)):
        return [f"{name}_{state}.dat" for state in STATES]
    return [f"{name}.dat"]


def block_deck(name, header, netlist, defined, stages=STAGES):
    """One block between four 50 ohm ports (in p, in n, out p, out n); a cell in both of its states.

    Each block has a deck of its own: ngspice 45 never finished some sp analyses of ten or more ports,
    a ten-port resistor network among them.
    The cells are the schematic circuits/*.sp even where the chain's core is extracted: the netlist
    defines them only when the core is simulated as its schematic, and then from the same files.
    """
    kinds = dict(cells(stages))
    sections = {inductor.name: inductor for inductor in inductors(stages)}
    if name not in kinds and name not in sections:
        raise MeasurementError(f"{name} is no block of the model")
    lines = [f"giastep model: {name} between four 50 ohm ports", f".include {header}", f".include {netlist}"]
    nodes = ["inp", "inn", "outp", "outn"]
    if name in kinds:
        for subckt in (name, *DRIVERS):
            if subckt not in defined:
                lines.append(f".include {ROOT / 'circuits' / (subckt + '.sp')}")
        lines += ["", "vdd vdd 0 {vdd}", "vk k 0 0", "xk b k vdd 0 sg13g2_buf_1", "xref vdd vgh 0 ronref"]
        if kinds[name]:
            # a shunt across the pair: each line's in and out ports share its node
            nodes = ["p", "n", "p", "n"]
            lines.append(f"xdut p n b vdd vgh 0 {name}")
        else:
            lines.append(f"xdut inp inn outp outn b vdd vgh 0 {name}")
    else:
        section = sections[name]
        lines.append("")
        for line, start, end in (("p", "inp", "outp"), ("n", "inn", "outn")):
            lines.append(f"l{line} {start} {line}r {section.henry:.9g}")
            lines.append(f"r{line} {line}r {end} {section.ohm:.9g}")
    for port, node in zip(PORTS, nodes):
        lines.append(f"v{port} {node} 0 dc 0 ac {1 if port == 1 else 0} portnum {port} z0 {Z0:g}")

    points, start, stop = SWEEP
    sweep = f"sp lin {points} {start:g} {stop:g}"
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    if name in kinds:
        lines += ["op", "setplot const", "let high = op1.vdd"]
        for state, output in zip(STATES, data_files(name, stages)):
            lines += [f"let level = {state}*high", "alter vk dc = $&level", sweep,
                      f"wrdata {output} {' '.join(VECTORS)}", "setplot const", "destroy all"]
    else:
        lines += [sweep, f"wrdata {data_files(name, stages)[0]} {' '.join(VECTORS)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def inline(path, defined, seen=None):
    """A deck's text with its includes expanded, less the subcircuits that the netlist defines."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        raise MeasurementError(f"{path}: included twice")
    seen.add(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    out, skip = [], False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include":
            out += inline(path.parent / words[1].strip("'\""), defined, seen)
        elif keyword == ".subckt" and len(words) > 1 and words[1].lower() in defined:
            skip = True
        elif skip:
            skip = keyword != ".ends"
        else:
            out.append(line)
    return out


def chain_deck(header, netlist, defined):
    """The steps bench's deck on the corner's netlist; the header alone sets vdd."""
    body = inline(STEPS_DECK, defined)[1:]
    body = [line for line in body if not re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    return "\n".join(["giastep model: the transistor chain in all 64 states at 6 GHz, as the steps bench",
                      f".include {header}", f".include {netlist}", *body, ".end", ""])


def run(deck, folder, log):
    """ngspice in batch mode; any error in its log voids the run."""
    with open(folder / log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit {result.returncode}"
        raise MeasurementError(f"{folder / log}: {first}")


def read_wrdata(path, names):
    """Frequency and complex columns of a wrdata file (wr_singlescale, wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header = lines[0].split()
    if header[:1] != ["frequency"] or header[1::2] != list(names) or header[2::2] != list(names):
        raise MeasurementError(f"{path}: unexpected columns {' '.join(header[:5])}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.ndim != 2 or len(table) < 1 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: short or garbled table")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: frequencies not rising")
    return table[:, 0], {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(names)}


def four_port(path, name):
    frequency, columns = read_wrdata(path, VECTORS)
    s = np.empty((len(frequency), 4, 4), dtype=complex)
    for row, i in enumerate(PORTS):
        for col, j in enumerate(PORTS):
            s[:, row, col] = columns[f"s_{i}_{j}"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0, name=name)


def read_blocks(folder, stages=STAGES):
    """The model's blocks from the simulator's files: each cell by (subckt, state), each inductor by name."""
    kinds = dict(cells(stages))
    result = {}
    for name in block_names(stages):
        if name in kinds:
            for state, output in zip(STATES, data_files(name, stages)):
                result[name, state] = four_port(Path(folder) / output, f"{name} b={state}")
        else:
            result[name] = four_port(Path(folder) / data_files(name, stages)[0], name)
    grids = [network.f for network in result.values()]
    if any(grid.shape != grids[0].shape or np.any(grid != grids[0]) for grid in grids):
        raise MeasurementError("the blocks were simulated at other frequencies")
    return result


def simulate_blocks(folder, header, netlist, defined):
    folder = Path(folder)
    for name in block_names():
        deck = f"{name}.sp"
        (folder / deck).write_text(block_deck(name, header, netlist, defined))
        run(deck, folder, f"{name}.log")
    return read_blocks(folder)


def simulate_chain(folder, header, netlist, defined):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / CHAIN_DECK).write_text(chain_deck(header, netlist, defined))
    run(CHAIN_DECK, folder, "chain.log")
