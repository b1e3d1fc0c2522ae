"""The attenuator as a cascade of its core's sections' and its inductors' four-ports.

A four-port here has the ports (in p, in n, out p, out n), each 50 ohm single-ended, the order
in which skrf cascades two-line networks and pairs them into mixed-mode ports.
"""

from dataclasses import dataclass

import numpy as np
from skrf.network import cascade_list

import mixedmode
from rf import MeasurementError

BITS = 6
CODES = 2**BITS
Z0 = 50.0
T0 = 290.0


@dataclass(frozen=True)
class Inductor:
    """One of L1..L5 of the lines block (circuits/lines.sp) between two of its pin pairs, simulated from
    the corner's netlist (the drawn inductors with their leads) as the core's sections are."""

    name: str
    start: str
    end: str


@dataclass(frozen=True)
class Section:
    """The drawn core between two of its pin pairs, set by its bits (most significant first).

    The core's netlist holds it: the schematic's cells, or the extracted layout with their wiring.
    """

    name: str
    start: str
    end: str
    bits: tuple

    @property
    def states(self):
        return range(2 ** len(self.bits))

    def state(self, code):
        """The section's bits of the code as a number, the first bit most significant."""
        value = 0
        for position in self.bits:
            value = 2 * value + bit(code, position)
        return value

    def levels(self, state):
        """(bit position, level) of each of the section's bits in one of its states."""
        count = len(self.bits)
        return [(position, (state >> (count - 1 - k)) & 1) for k, position in enumerate(self.bits)]


# input to output; the blocks' ends are written here, not read from circuits/chain.sp, so that a slip
# there is not shared. The sections are the core's: x16a, x16b and x8 are one bt8 cell each; the tail
# holds pi4 and pi2 in series and sh1 and sh05 across the output, one block because the node between
# pi4 and pi2 is no pin of the core. The inductors are the lines block's, between its pin pairs (rfin_p,
# tap1p, ..., outp, rfout_p and their n twins).
STAGES = (
    Inductor("l1", "rfin_", "tap1"),
    Section("x16a", "tap1", "tap2", (5,)),
    Inductor("l2", "tap2", "tap3"),
    Section("x16b", "tap3", "tap4", (5,)),
    Inductor("l3", "tap4", "tap5"),
    Section("x8", "tap5", "tap6", (4,)),
    Inductor("l4", "tap6", "tap7"),
    Section("tail", "tap7", "out", (3, 2, 1, 0)),
    Inductor("l5", "out", "rfout_"),
)


def sections(stages=STAGES):
    return [stage for stage in stages if isinstance(stage, Section)]


def inductors(stages=STAGES):
    return [stage for stage in stages if isinstance(stage, Inductor)]


def bit(code, position):
    return (code >> position) & 1


def stage_network(stage, blocks, code):
    """blocks holds each inductor by name and each section by (name, state)."""
    key = stage.name if isinstance(stage, Inductor) else (stage.name, stage.state(code))
    try:
        return blocks[key]
    except KeyError:
        raise MeasurementError(f"no network for {key}") from None


def single_ended(blocks, code, stages=STAGES):
    return cascade_list([stage_network(stage, blocks, code) for stage in stages])


def differential(network):
    """Sdd of a four-port, 100 ohm a port."""
    mixed = network.copy()
    mixed.se2gmm(p=2)
    return mixed.subnetwork([0, 1])


def states(blocks, stages=STAGES):
    return [differential(single_ended(blocks, code, stages)) for code in range(CODES)]


def sdd21(networks):
    """[code, frequency] array of the states' Sdd21."""
    return np.array([network.s[:, 1, 0] for network in networks])


def attenuation_db(networks):
    return mixedmode.attenuation_db(sdd21(networks))


def phase_deg(networks):
    return np.degrees(np.unwrap(np.angle(sdd21(networks)), axis=1))


def available_gain(network):
    """Available gain from a matched 100 ohm source: |S21|^2 / (1 - |S22|^2)."""
    s = network.s
    return np.abs(s[:, 1, 0]) ** 2 / (1 - np.abs(s[:, 1, 1]) ** 2)


def noise_figure_db(network, kelvin):
    """A passive network at one temperature: F = 1 + (1/G - 1) T / 290 K."""
    gain = available_gain(network)
    if np.any(gain <= 0) or np.any(gain > 1 + 1e-9):
        raise MeasurementError("available gain outside (0, 1]: not a passive network")
    return 10 * np.log10(1 + (1 / gain - 1) * kelvin / T0)


def frequency_index(frequency, target, tolerance=1e3):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > tolerance:
        raise MeasurementError(f"{target:g} Hz is not on the model's grid")
    return index


def steps_at(networks, target):
    """The steps bench's figures at one frequency: step_min_db, step_max_db, rms_amp_6g_db."""
    index = frequency_index(networks[0].f, target)
    return dict(mixedmode.steps(sdd21(networks)[:, [index]]))


def rms_amp_db(networks, target):
    return steps_at(networks, target)["rms_amp_6g_db"]
